"""Figures of the quoin-pulse benches, printed as 'name = number' for signoff.

Run as a bench's post script: python -m quoin_pulse BENCH [options]. The waveform
files are read from the run folder ($SIGNOFF_DIR, or --dir), and psd reads the
model's record named by --record.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import ports, pulses, settle, spectrum
from .waves import MeasurementError, crossings, read_train, read_wrdata

PRBS_PERIOD = 127


def _margin_figures(time, waves, train, frames):
    margins = [(trail, lead) for index, trail, lead in pulses.flip_margins(time, waves, train) if index in frames]
    figures = [("flip_trail_ns", 1e9 * trail) for trail, _ in margins]
    figures += [("flip_lead_ns", 1e9 * lead) for _, lead in margins]
    return figures + [("flip_margin_ns", 1e9 * min(trail, lead)) for trail, lead in margins]


def _symmetry_figures(train, frames):
    step_01, step_10, step_first = pulses.flip_steps(train, frames)
    return [("correlation", pulses.correlation(train, frames)),
            ("flip_step_01_db", step_01), ("flip_step_10_db", step_10), ("flip_step_first_db", step_first),
            ("gap_floor_pct", 100 * pulses.gap_floor(train, frames))]


def _frame_figures(time, waves, train, frames):
    """Amplitude, width, residual LO, common mode and flip margins of the given frames."""
    figures = [("vpp_min_mv", 1e3 * train.pp[frames].min())]
    figures += [("width_ns", 1e9 * width) for width in pulses.widths(train, frames)]
    residual = train.residual_db[frames]
    if np.any(np.isnan(residual)):
        raise MeasurementError("a gap between IF pulses could not be found")
    figures.append(("residual_lo_db", residual.min()))
    if "cm" in waves:
        figures.append(("cm_gap_mv", 1e3 * pulses.gap_swing(time, waves["cm"], train, frames)))
    return figures + _margin_figures(time, waves, train, frames)


def tx_prbs(folder, lead):
    time, waves = read_train(folder / "tx_prbs.dat", ["cm", "loa", "lob", "vdd", "idd"])
    train = pulses.analyse(time, waves, lead)
    data = np.nonzero(~train.prbs)[0]
    prbs = np.nonzero(train.prbs)[0]
    if len(prbs) < PRBS_PERIOD:
        raise MeasurementError(f"only {len(prbs)} PRBS pulses in the record, not a whole period of {PRBS_PERIOD}")
    if not len(data) or data[-1] > prbs[0]:
        raise MeasurementError("the record needs the DATA pulses ahead of the PRBS period")
    prbs = prbs[:PRBS_PERIOD]
    measured = np.concatenate([data, prbs])
    failed = ~(train.absolute_ok & train.chain_ok)

    figures = [("errors", int(np.count_nonzero(failed[prbs]))),
               ("data_errors", int(np.count_nonzero(failed[data]))),
               ("first_mv", 1e3 * train.pp[data[0]]),
               ("last_mv", 1e3 * train.pp[prbs[-1]])]
    figures += _frame_figures(time, waves, train, measured)
    figures += _symmetry_figures(train, measured)
    figures += [("rise_lag_ns", 1e9 * train.lag[0]), ("fall_lag_ns", 1e9 * train.lag[1])]
    start = train.rises[prbs[0]]
    figures.append(("power_mw", 1e3 * pulses.power(time, waves["vdd"], waves["idd"], start, start + PRBS_PERIOD * train.period)))
    return figures


def tx_flip(folder, lead):
    time, waves = read_train(folder / "tx_flip.dat", ["loa", "lob"])
    # one frame ahead of the lead, so that the first flip after reset has its margins too
    period = pulses.analyse(time, waves, lead).period
    train = pulses.analyse(time, waves, lead - period)
    frames = np.nonzero((train.rises >= lead) & (train.rises + 2 * train.period <= time[-1]))[0]
    failed = ~(train.absolute_ok & train.chain_ok)
    figures = [("errors", int(np.count_nonzero(failed[frames]))), ("vpp_min_mv", 1e3 * train.pp[frames].min())]
    return figures + _symmetry_figures(train, frames) + _margin_figures(time, waves, train, frames)


def tx_sym(folder, lead, record="tx_sym.dat", extra=()):
    time, waves = read_train(folder / record, ["loa", "lob", *extra])
    train = pulses.analyse(time, waves, lead)
    # a frame's gap runs up to the next pulse, which the record must hold
    frames = np.nonzero(train.rises + 2 * train.period <= time[-1])[0]
    failed = ~(train.absolute_ok & train.chain_ok)
    figures = [("correlation", pulses.correlation(train)), ("errors", int(np.count_nonzero(failed)))]
    return figures + _frame_figures(time, waves, train, frames)


def tx_s11(folder, low=3.5e9, high=4.5e9):
    frequency, columns = read_wrdata(folder / "tx_s11.dat", ["zr", "zi"])
    impedance = columns["zr"] + 1j * columns["zi"]
    return [("s11_max_db", ports.worst_s11_db(frequency, impedance, low, high))]


def psd(record, plot=None):
    if record is None:
        raise MeasurementError("psd needs the model's record (--record FILE)")
    freq, density, figures = spectrum.record_spectrum(record)
    if plot:
        from .datasheet_plots import record_title, spectrum_plot
        spectrum_plot(freq, density, figures, plot, record_title(record))
    return figures


def startup(folder, runs, nodes, tolerance, tail):
    figures = []
    for run in runs:
        time, waves = read_train(folder / f"{run}.dat", ["vdd"] + nodes)
        final = waves["vdd"][-1]
        up = crossings(time, waves["vdd"], 0.9 * final, rising=True)
        if not len(up):
            raise MeasurementError(f"{run}: the supply never reaches 90%")
        threshold = waves["clk"].min() + (waves["clk"].max() - waves["clk"].min()) / 2
        rises = crossings(time, waves["clk"], threshold, rising=True)
        rises = rises[rises >= up[0]]
        seconds, slowest = settle.settle_time(time, {name: waves[name] for name in nodes}, rises, up[0], tolerance)
        print(f"{run}: slowest node {slowest}")
        figures.append(("settle_ns", 1e9 * seconds))

        # the last pulses must be there, full size and of the right polarity
        train = pulses.analyse(time, waves, time[-1] - (tail + 2) * float(np.median(np.diff(rises))))
        last = np.arange(len(train.bits))[-tail:]
        if len(last) < tail:
            raise MeasurementError(f"{run}: fewer than {tail} pulses at the end of the record")
        figures.append(("end_vpp_mv", 1e3 * train.pp[last].min()))
        figures.append(("end_errors", int(np.count_nonzero(~(train.absolute_ok & train.chain_ok)[last]))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quoin_pulse")
    parser.add_argument("bench", choices=["tx_prbs", "tx_flip", "tx_sym", "tx_s11", "startup", "core_pulse", "psd"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--lead-ns", type=float, default=60.0)
    parser.add_argument("--runs", nargs="*", default=["startup_lo", "startup_late"])
    parser.add_argument("--nodes", nargs="*", default=[])
    parser.add_argument("--tolerance-mv", type=float, default=24.0)
    parser.add_argument("--tail", type=int, default=8)
    parser.add_argument("--record")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.bench == "tx_prbs":
            figures = tx_prbs(folder, args.lead_ns * 1e-9)
        elif args.bench == "tx_flip":
            figures = tx_flip(folder, args.lead_ns * 1e-9)
        elif args.bench == "tx_sym":
            figures = tx_sym(folder, args.lead_ns * 1e-9)
        elif args.bench == "core_pulse":
            figures = tx_sym(folder, args.lead_ns * 1e-9, "core_pulse.dat", ["cm"])
        elif args.bench == "tx_s11":
            figures = tx_s11(folder)
        elif args.bench == "psd":
            figures = psd(args.record, args.plot)
        else:
            figures = startup(folder, args.runs, args.nodes, args.tolerance_mv * 1e-3, args.tail)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
