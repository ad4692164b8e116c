"""Parameters of the real-number model from the block benches of one corner, and its runs."""

import math
import subprocess
from pathlib import Path

import numpy as np

from .waves import MeasurementError, crossings, moving_mean, read_wrdata, uniform

STEP = 5e-12
LO_HZ = 4e9
LO_AMPLITUDE = 0.632
LO_PERIOD = 1 / LO_HZ
PS_BASE = 20e-12
DA_VD = (-0.8, 0.01, 161)
DA_VC = (-0.1, 0.1, 5)

# register stages between the LO source and a buffer output in the model:
# the selector's delay lines, the selector, the buffer's delay line, the buffer
LO_LATENCY = 4


def _wrap(value, period=LO_PERIOD):
    return value - period * math.floor(value / period + 0.5)


def _phase(edges, reference):
    """Mean position of edges after a reference zero crossing, within one LO period."""
    if not len(edges):
        raise MeasurementError("no LO edges in the window")
    angles = 2 * np.pi * (np.asarray(edges) - reference) / LO_PERIOD
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return (mean % (2 * np.pi)) / (2 * np.pi) * LO_PERIOD


def pulse_table(folder, step=STEP):
    """PULSE over one clock period from the clock's 50% rise, and the LO phase there."""
    time, columns = read_wrdata(Path(folder) / "pg.dat", ["clk", "pulse"])
    grid, waves = uniform(time, columns, 1e-12)
    clk = waves["clk"]
    high = clk.max()
    if high <= 0.5:
        raise MeasurementError("pg.dat: the clock never rises")
    rises = crossings(grid, clk, high / 2, rising=True)
    if len(rises) < 2:
        raise MeasurementError("pg.dat: fewer than two clock rises")
    period = float(np.median(np.diff(rises)))
    whole = rises[rises + period <= grid[-1]]
    if not len(whole):
        raise MeasurementError("pg.dat: no whole clock period after a rise")
    start = whole[-1]
    count = int(round(period / step))
    table = np.interp(start + step * np.arange(count), grid, waves["pulse"])
    return table, start, period


LO_WINDOWS = {1: (63e-9, 69.5e-9), 0: (73e-9, 79.5e-9)}

# IF staircase of the LO block bench: 2.5 ns steps from 80 ns, read over each step's second half
STAIR_STARTS = 80e-9 + 2.5e-9 * np.arange(7)
STAIR_READ = (1.25e-9, 2.5e-9)
IF_RECORD_START = 52e-9


def _lo_basis(time):
    """Columns sin, cos and one at the LO frequency, for a least-squares fit of an LO-rate wave."""
    phase = 2 * np.pi * LO_HZ * time
    return np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(time))])


def lo_amplitude(time, values, start, stop):
    """Amplitude of the LO-frequency component over a window of whole LO periods."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 20:
        raise MeasurementError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    (a, b, _), *_ = np.linalg.lstsq(_lo_basis(time[window]), values[window], rcond=None)
    return math.hypot(a, b)


def stair(time, out):
    """Output amplitude at 4 GHz on each IF step."""
    return np.array([lo_amplitude(time, out, start + STAIR_READ[0], start + STAIR_READ[1]) for start in STAIR_STARTS])


def lo_timing(time, waves, vdd):
    """Buffer edge phases in each selector state, duty cycles, LOA's rise time and the flip.

    The record runs with DATA high from 60 to 70 ns. Phases are those of the 50%
    rises after the LO source's rising zero crossing: LOP's at whole LO periods
    from t = 0, LON's half a period later.
    """
    half = vdd / 2
    figures = {}
    edges_of = {}
    for node in ("loa", "lob"):
        rises = crossings(time, waves[node], half, rising=True)
        falls = crossings(time, waves[node], half, rising=False)
        edges_of[node] = rises
        duties = []
        for state, (start, stop) in LO_WINDOWS.items():
            edges = rises[(rises > start) & (rises < stop)]
            pin = "lop" if (node == "loa") == (state == 1) else "lon"
            reference = 0.0 if pin == "lop" else LO_PERIOD / 2
            figures[f"{node}_phase_{state}"] = _phase(edges, reference)
            high = []
            for edge in edges:
                after = falls[(falls > edge) & (falls < edge + LO_PERIOD)]
                if len(after):
                    high.append(after[0] - edge)
            if not high:
                raise MeasurementError(f"no whole {node} high phase in state {state}")
            duties.append(np.mean(high) / LO_PERIOD)
        figures[f"{node}_duty"] = float(np.mean(duties))

    # LOA rise time, 10% to 90%, in the '1' window
    start, stop = LO_WINDOWS[1]
    low_edges = crossings(time, waves["loa"], 0.1 * vdd, rising=True)
    high_edges = crossings(time, waves["loa"], 0.9 * vdd, rising=True)
    low_edges = low_edges[(low_edges > start) & (low_edges < stop)]
    rise = [high_edges[high_edges > edge][0] - edge for edge in low_edges if np.any(high_edges > edge)]
    if not rise:
        raise MeasurementError("no whole LOA rising edge")
    figures["loa_rise"] = float(np.median(rise))

    # flip: from the data's 50% rise to where OUT1 leaves the '0' state's sine for the '1' state's
    din_rises = crossings(time, waves["din"], half, rising=True)
    din_rises = din_rises[din_rises > 55e-9]
    if not len(din_rises):
        raise MeasurementError("the data never rises")
    fits = {}
    for state, (start, stop) in ((0, (52e-9, 59.5e-9)), (1, LO_WINDOWS[1])):
        window = (time > start) & (time < stop)
        fits[state], *_ = np.linalg.lstsq(_lo_basis(time[window]), waves["out1"][window], rcond=None)
    span = (time > din_rises[0] - LO_PERIOD) & (time < din_rises[0] + 4e-9)
    basis = _lo_basis(time[span])
    # error power against each state's sine over one LO period; the switch sits where they cross
    run = int(round(LO_PERIOD / (time[1] - time[0])))
    error_one = moving_mean((waves["out1"][span] - basis @ fits[1]) ** 2, run)
    error_zero = moving_mean((waves["out1"][span] - basis @ fits[0]) ** 2, run)
    switched = crossings(time[span][run:-run], (error_zero - error_one)[run:-run], 0.0, rising=True)
    if not len(switched):
        raise MeasurementError("OUT1 never takes the '1' sine after the data rises")
    figures["flip"] = float(switched[0] - din_rises[0])
    return figures


def lo_figures(folder, vdd):
    """lo_timing of the block bench, with the mixer gate drive and the LO feedthrough."""
    names = ["ifp", "din", "d", "out1", "out2", "loa", "lob", "ga", "gb", "rf", "out"]
    time, columns = read_wrdata(Path(folder) / "lo.dat", names)
    time, waves = uniform(time, columns, 1e-12)
    try:
        figures = lo_timing(time, waves, vdd)
    except MeasurementError as error:
        raise MeasurementError(f"lo.dat: {error}") from None

    # mixer gate: bias and the share of the buffer swing coupled onto it
    window = (time > LO_WINDOWS[1][0]) & (time < LO_WINDOWS[1][1])
    for gate, node in (("ga", "loa"), ("gb", "lob")):
        figures[f"{gate}_bias"] = float(waves[gate][window].mean())
        figures[f"{gate}_gain"] = float(waves[gate][window].std() / waves[node][window].std())

    # RF difference with no IF, against the buffers' difference
    drive = waves["loa"][window] - waves["lob"][window]
    figures["feedthrough"] = float(np.sqrt(np.mean(waves["rf"][window] ** 2)) / np.sqrt(np.mean(drive ** 2)))

    # the driver's output on the IF staircase, and IFP for the model to replay at its own steps
    figures["stair"] = stair(time, waves["out"])
    figures["stair_rf"] = stair(time, waves["rf"])
    ticks = np.arange(IF_RECORD_START + STEP / 2, time[-1], STEP)
    replay = np.interp(ticks, time, waves["ifp"])
    np.savetxt(Path(folder) / "lo_ifp.tab", np.concatenate([[ticks[0] * 1e12], replay]), fmt="%.7e")
    return figures


def switch_fit(folder):
    """Threshold against source voltage and triode slope of one mixer switch."""
    _, columns = read_wrdata(Path(folder) / "switch.dat", ["vgate", "vsource", "gds"], nested=True)
    gate, source, conductance = columns["vgate"], columns["vsource"], columns["gds"]
    thresholds, slopes, sources = [], [], []
    for level in np.unique(np.round(source, 6)):
        rows = np.abs(source - level) < 1e-6
        vg, g = gate[rows], conductance[rows]
        if len(vg) < 10:
            continue
        slope = np.gradient(g, vg)
        best = int(np.argmax(slope))
        if slope[best] <= 0:
            continue
        # extrapolated threshold, taken relative to the source
        thresholds.append(vg[best] - g[best] / slope[best] - level)
        slopes.append(slope[best])
        sources.append(level)
    if len(sources) < 3:
        raise MeasurementError("switch.dat: fewer than three source levels with a threshold")
    vt_slope, vt0 = np.polyfit(sources, thresholds, 1)
    return {"beta": float(np.median(slopes)), "vt0": float(vt0), "vt_slope": float(vt_slope)}


def da_table(folder):
    """Differential output current against differential and common-mode gate voltage."""
    _, columns = read_wrdata(Path(folder) / "da_dc.dat", ["vd", "vc", "ip", "in"], nested=True)
    first, step, rows = DA_VD
    vc_first, vc_step, count = DA_VC
    table = np.zeros((rows, count))
    for column in range(count):
        level = vc_first + column * vc_step
        pick = np.abs(columns["vc"] - level) < 1e-6
        vd = columns["vd"][pick]
        current = 0.5 * (columns["in"][pick] - columns["ip"][pick])
        if len(vd) != rows or abs(vd[0] - first) > 1e-6 or abs(vd[-1] - (first + (rows - 1) * step)) > 1e-6:
            raise MeasurementError(f"da_dc.dat: the sweep at a common-mode shift of {level:g} V is not whole")
        table[:, column] = current
    zero = table[rows // 2, int(round(-vc_first / vc_step))]
    return table - zero


def _at(frequency, values, target):
    return np.interp(target, frequency, values)


def da_figures(folder, table):
    """Input coupling, input capacitance, output network and high-frequency gain."""
    frequency, ac = read_wrdata(Path(folder) / "da_ac.dat", ["kr", "ki", "hr", "hi", "yr", "yi"])
    k = _at(frequency, ac["kr"], LO_HZ) + 1j * _at(frequency, ac["ki"], LO_HZ)
    h = _at(frequency, ac["hr"], LO_HZ) + 1j * _at(frequency, ac["hi"], LO_HZ)
    y = _at(frequency, ac["yr"], LO_HZ) + 1j * _at(frequency, ac["yi"], LO_HZ)

    low_frequency, low = read_wrdata(Path(folder) / "da_low.dat", ["kr", "ki"])
    magnitude = np.abs(low["kr"] + 1j * low["ki"])
    corner = crossings(low_frequency, magnitude, abs(k) / math.sqrt(2), rising=True)
    if not len(corner):
        raise MeasurementError("da_low.dat: the input coupling shows no corner")

    frequency, z = read_wrdata(Path(folder) / "da_zout.dat", ["zr", "zi"])
    impedance = z["zr"] + 1j * z["zi"]
    tank = tank_fit(frequency, impedance)

    # small-signal slope of the table at the quiescent point
    vd_first, vd_step, rows = DA_VD
    middle = rows // 2
    column = int(round(-DA_VC[0] / DA_VC[1]))
    slope = (table[middle + 1, column] - table[middle - 1, column]) / (2 * vd_step)
    z_lo = np.interp(LO_HZ, frequency, impedance.real) + 1j * np.interp(LO_HZ, frequency, impedance.imag)
    gain_hf = abs(h) / abs(slope * z_lo)
    return {"k_in": float(abs(k)), "tau_in": float(1 / (2 * math.pi * corner[0])),
            "c_rf": float(2 * y.imag / (2 * math.pi * LO_HZ)), "gain_hf": float(gain_hf), **tank}


def tank_fit(frequency, impedance, low=3e9, high=5e9):
    """The parallel RLC that best fits the differential impedance from low to high.

    The admittance of a parallel RLC is G + j(wC - 1/(wL)), so G is the mean real
    part and C and 1/L come from a linear fit of the imaginary part.
    """
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise MeasurementError("da_zout.dat: too few points between 3 and 5 GHz")
    omega = 2 * math.pi * frequency[band]
    admittance = 1 / impedance[band]
    conductance = float(np.mean(admittance.real))
    x = omega / (2 * math.pi * LO_HZ)
    (a, b), *_ = np.linalg.lstsq(np.column_stack([x, -1 / x]), admittance.imag, rcond=None)
    capacitance, inverse_l = a / (2 * math.pi * LO_HZ), b * 2 * math.pi * LO_HZ
    if conductance <= 0 or capacitance <= 0 or inverse_l <= 0:
        raise MeasurementError("da_zout.dat: the output network does not fit a parallel RLC")
    f0 = 1 / (2 * math.pi * math.sqrt(capacitance / inverse_l))
    r0 = 1 / conductance
    model = 1 / (conductance + 1j * (omega * capacitance - inverse_l / omega))
    error = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(impedance[band])))))
    return {"f0": f0, "q": r0 * math.sqrt(capacitance * inverse_l), "r0": r0, "fit_error_db": error}


def measure(folder, vdd):
    """Figures of the block records in folder, and the pulse and driver tables written beside them."""
    folder = Path(folder)
    table, clock_rise, period = pulse_table(folder)
    da = da_table(folder)
    np.savetxt(folder / "pulse.tab", table, fmt="%.7e")
    np.savetxt(folder / "da.tab", da, fmt="%.7e")
    return {"clock_rise": clock_rise, "period": period, "lo": lo_figures(folder, vdd),
            "switch": switch_fit(folder), "driver": da_figures(folder, da)}


def parameters(folder, vdd, measured, corrections=None):
    """Write qp_model_params.svh from the block figures and the corrections; returns the parameters."""
    folder = Path(folder)
    clock_rise, period = measured["clock_rise"], measured["period"]
    lo, switch, driver = measured["lo"], measured["switch"], measured["driver"]
    corrections = corrections or {}

    # selector: the '0' path gets a nominal delay, the '1' path that plus the skew
    skew = 0.5 * (_wrap(lo["loa_phase_1"] - lo["loa_phase_0"]) + _wrap(lo["lob_phase_1"] - lo["lob_phase_0"]))
    ps_zero = PS_BASE
    ps_one = PS_BASE + skew + corrections.get("skew", 0.0)

    # buffers: threshold for the duty cycle, then the delay that puts the 50% rise where the bench has it
    tau_edge = lo["loa_rise"] / math.log(9)
    params = {}
    for name, node in (("A", "loa"), ("B", "lob")):
        duty = min(max(lo[f"{node}_duty"] + corrections.get(f"duty_{name}", 0.0), 0.05), 0.95)
        threshold = LO_AMPLITUDE * math.cos(math.pi * duty)
        crossing = math.asin(threshold / LO_AMPLITUDE) / (2 * math.pi * LO_HZ)
        measured = 0.5 * (lo[f"{node}_phase_1"] - ps_one + lo[f"{node}_phase_0"] - ps_zero)
        delay = measured - LO_LATENCY * STEP - crossing - tau_edge * math.log(2) + corrections.get(f"delay_{name}", 0.0)
        params[f"BUF_{name}_DELAY"] = (delay % LO_PERIOD) * 1e12
        params[f"BUF_{name}_THRESHOLD"] = threshold

    params.update({
        "STEP": STEP * 1e12,
        "VDD": vdd,
        "CLOCK_PERIOD": round(period / STEP) * STEP * 1e12,
        "LO_ADVANCE": ((clock_rise - STEP / 2) % LO_PERIOD) * 1e12,
        "PS_FLIP": max(lo["flip"] + corrections.get("flip", 0.0), STEP) * 1e12,
        "PS_DELAY_ONE": ps_one * 1e12,
        "PS_DELAY_ZERO": ps_zero * 1e12,
        "BUF_TAU_EDGE": tau_edge * 1e12,
        "MIX_GATE_BIAS": 0.5 * (lo["ga_bias"] + lo["gb_bias"]),
        "MIX_GATE_GAIN": 0.5 * (lo["ga_gain"] + lo["gb_gain"]),
        "MIX_BETA": switch["beta"] * corrections.get("beta_scale", 1.0),
        "MIX_VT0": switch["vt0"],
        "MIX_VT_SLOPE": switch["vt_slope"],
        "MIX_SOFT": 0.04,
        "MIX_C_RF": driver["c_rf"],
        "MIX_FEEDTHROUGH": lo["feedthrough"],
        "DA_K_IN": driver["k_in"],
        "DA_TAU_IN": driver["tau_in"] * 1e12,
        "DA_GAIN_HF": driver["gain_hf"],
        "DA_GAIN_LEVEL": corrections.get("gain_level", 1.0),
        "DA_STRETCH": corrections.get("stretch", 1.0),
        "TANK_F0": driver["f0"],
        "TANK_Q": driver["q"],
        "TANK_R0": driver["r0"],
    })
    integers = {"DA_ROWS": DA_VD[2], "DA_COLUMNS": DA_VC[2]}
    steps = {"DA_VD_FIRST": DA_VD[0], "DA_VD_STEP": DA_VD[1], "DA_VC_FIRST": DA_VC[0], "DA_VC_STEP": DA_VC[1]}

    lines = ["// Written by python/quoin_pulse/model.py from the block benches in this folder"]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in params.items()]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in steps.items()]
    lines += [f"localparam int {name} = {value};" for name, value in integers.items()]
    lines += ['localparam PULSE_TABLE = "pulse.tab";', 'localparam DA_TABLE = "da.tab";']
    (folder / "qp_model_params.svh").write_text("\n".join(lines) + "\n")
    return {"params": params, "lo": lo, "driver": driver, "switch": switch}


def compile_model(folder, root):
    """Icarus build of the logic, the model and its bench against this folder's parameters."""
    root = Path(root)
    sources = [root / "rtl" / "qp_logic.sv", root / "model" / "qp_tx_model.sv", root / "model" / "qp_tx_sources.sv",
               root / "model" / "qp_tx_bench.sv"]
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(Path(folder) / "model.vvp"), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasurementError(f"iverilog failed on the model: {(result.stderr or result.stdout).strip()[:400]}")


def run_model(folder, pattern, record):
    """One run of the model bench; a fatal message or a missing record fails."""
    folder = Path(folder)
    (folder / record).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", f"+pattern={pattern}", f"+record={record}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"model_{pattern}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise MeasurementError(f"the model's {pattern} run failed; see model_{pattern}.log")
    if not (folder / record).is_file():
        raise MeasurementError(f"the model's {pattern} run wrote no {record}")
    return folder / record


def model_lo_timing(folder, vdd):
    """The model's own LO timing and staircase, from its run of the LO block bench's pattern."""
    time, columns = read_wrdata(run_model(folder, "lo", "model_lo.dat"), ["din", "out1", "loa", "lob", "rf", "out"])
    time, waves = uniform(time, columns, 1e-12)
    try:
        figures = lo_timing(time, waves, vdd)
        figures["stair"] = stair(time, waves["out"])
        figures["stair_rf"] = stair(time, waves["rf"])
    except MeasurementError as error:
        raise MeasurementError(f"model_lo.dat: {error}") from None
    return figures


def build(folder, root, vdd):
    """Parameters, then runs of the model on the LO block bench's pattern that trim it to the bench.

    The model's register stages and edge filters shift its LO edges by a few ps
    from the closed-form first guess, so the edges, duty cycles and flip of a
    first run are compared with the bench's and the differences put back. Then
    the driver's stretch is found from the IF staircase.
    """
    folder = Path(folder)
    measured = measure(folder, vdd)
    info = parameters(folder, vdd, measured)
    compile_model(folder, root)
    first = model_lo_timing(folder, vdd)
    bench = info["lo"]

    def phase_error(node):
        return 0.5 * (_wrap(bench[f"{node}_phase_1"] - first[f"{node}_phase_1"])
                      + _wrap(bench[f"{node}_phase_0"] - first[f"{node}_phase_0"]))

    def skew(figures):
        return 0.5 * (_wrap(figures["loa_phase_1"] - figures["loa_phase_0"])
                      + _wrap(figures["lob_phase_1"] - figures["lob_phase_0"]))

    corrections = {"delay_A": phase_error("loa"), "delay_B": phase_error("lob"),
                   "skew": skew(bench) - skew(first),
                   "duty_A": bench["loa_duty"] - first["loa_duty"], "duty_B": bench["lob_duty"] - first["lob_duty"],
                   "flip": bench["flip"] - first["flip"]}
    # The mixer on the IF staircase: the switch slope that brings the RF
    # difference to the bench's, by the secant method on the mean dB error.
    def run(extra):
        info = parameters(folder, vdd, measured, {**corrections, **extra})
        compile_model(folder, root)
        return model_lo_timing(folder, vdd), info

    def secant(error, guesses):
        errors = [error(guess) for guess in guesses]
        for _ in range(6):
            if abs(errors[-1]) < 0.02 or errors[-1] == errors[-2]:
                break
            guess = guesses[-1] - errors[-1] * (guesses[-1] - guesses[-2]) / (errors[-1] - errors[-2])
            guesses.append(min(max(guess, 0.2), 5.0))
            errors.append(error(guesses[-1]))
        return guesses[-1]

    def rf_error(scale):
        figures, _ = run({"beta_scale": scale})
        return float(np.mean(20 * np.log10(figures["stair_rf"] / bench["stair_rf"])))

    corrections["beta_scale"] = secant(rf_error, [1.0, 0.7])

    # The driver on the same staircase: for each stretch of the table's axis
    # the gain that best fits in dB is the mean error, and the stretch with the
    # least spread is kept. The output is linear in the gain, so one run serves both.
    def fit(stretch):
        figures, _ = run({"stretch": stretch})
        error = 20 * np.log10(figures["stair"] / bench["stair"])
        return float(np.std(error)), float(np.mean(error))

    low, high = 0.5, 2.0
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fit_a, fit_b = fit(a), fit(b)
    for _ in range(8):
        if fit_a[0] < fit_b[0]:
            high, b, fit_b = b, a, fit_a
            a = high - golden * (high - low)
            fit_a = fit(a)
        else:
            low, a, fit_a = a, b, fit_b
            b = low + golden * (high - low)
            fit_b = fit(b)
    stretch, (_, mean) = (a, fit_a) if fit_a[0] < fit_b[0] else (b, fit_b)
    corrections.update({"stretch": stretch, "gain_level": 10 ** (-mean / 20)})
    final, info = run({})
    error = 20 * np.log10(final["stair"] / bench["stair"])
    info["timing_error"] = {
        "phase_ps": 1e12 * max(abs(_wrap(bench[key] - final[key])) for key in bench if "_phase_" in key),
        "duty_pct": 100 * max(abs(bench[key] - final[key]) for key in ("loa_duty", "lob_duty")),
        "flip_ps": 1e12 * abs(bench["flip"] - final["flip"]),
        "stair_db": float(np.max(np.abs(error))),
    }
    return info


def vpp_error(model_mv, circuit_mv):
    """The model's peak-to-peak against the transistors' in dB, and its size."""
    if model_mv <= 0 or circuit_mv <= 0:
        raise MeasurementError("a least peak-to-peak of zero or less can't be compared")
    ratio = 20 * math.log10(model_mv / circuit_mv)
    return abs(ratio), ratio


def agreement(folder, root, vdd, transistors="tx_sym.dat", lead=60e-9):
    """The model's least peak-to-peak on the tx_sym pattern against the transistors'."""
    from .__main__ import tx_sym

    folder = Path(folder)
    info = build(folder, root, vdd)
    run_model(folder, "sym", "model_sym.dat")
    model = dict(tx_sym(folder, lead, record="model_sym.dat"))
    circuit = dict(tx_sym(folder, lead, record=transistors))
    if model["errors"] or circuit["errors"]:
        raise MeasurementError(f"wrong pulses on the tx_sym pattern: {model['errors']} on the model, "
                               f"{circuit['errors']} on the transistors")
    size, ratio = vpp_error(model["vpp_min_mv"], circuit["vpp_min_mv"])
    timing = info["timing_error"]
    return [("vpp_error_db", size), ("vpp_ratio_db", ratio),
            ("model_vpp_mv", model["vpp_min_mv"]), ("transistor_vpp_mv", circuit["vpp_min_mv"]),
            ("model_correlation", model["correlation"]),
            ("lo_phase_error_ps", timing["phase_ps"]), ("lo_duty_error_pct", timing["duty_pct"]),
            ("flip_error_ps", timing["flip_ps"]), ("stair_error_db", timing["stair_db"]),
            ("driver_stretch", info["params"]["DA_STRETCH"]), ("driver_gain_level", info["params"]["DA_GAIN_LEVEL"]),
            ("switch_scale", info["params"]["MIX_BETA"] / info["switch"]["beta"]), ("tank_fit_error_db", info["driver"]["fit_error_db"])]


def spectrum_run(folder, root, vdd):
    """127 x 64 PRBS-7 pulses on the model built at this corner, and their Welch spectrum."""
    from .spectrum import record_spectrum

    folder = Path(folder)
    info = build(folder, root, vdd)
    record = run_model(folder, "prbs", "model_prbs.rec")
    _, _, figures = record_spectrum(record)
    figures = dict(figures)
    timing = info["timing_error"]
    return [(name, figures[name]) for name in ("bw_10db_ghz", "f_low_ghz", "f_high_ghz", "lowband_db")] + [
        ("stair_error_db", timing["stair_db"]), ("lo_phase_error_ps", timing["phase_ps"])]


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m quoin_pulse.model")
    parser.add_argument("task", choices=["agreement", "psd", "build"])
    parser.add_argument("--dir", default=".")
    parser.add_argument("--root", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.task == "agreement":
            figures = agreement(args.dir, args.root, args.vdd)
        elif args.task == "psd":
            figures = spectrum_run(args.dir, args.root, args.vdd)
        else:
            info = build(args.dir, args.root, args.vdd)
            figures = [(f"{key}", value) for key, value in info["timing_error"].items()]
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
