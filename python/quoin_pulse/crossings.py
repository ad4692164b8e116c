"""The crossing record: block benches at the crossings of the ranges, then the transmitter at the worst three."""

import argparse
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

from .waves import MeasurementError

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the \w+)?: (.*)$")
ERROR = re.compile(r"error|timestep too small|aborted|not found", re.I)


def read_figures(path):
    """The 'name = number' lines of a bench log, as lists by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            raise MeasurementError(f"{path}: '{line.strip()}' is not a number") from None
    return figures


def first_error(folder):
    """The first line of a run's logs that reads like a failure, or a note that there is none."""
    logs = [Path(folder) / name for name in ("post.log", "run.log", "command.log") if (Path(folder) / name).is_file()]
    if not logs:
        return "no log"
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if ERROR.search(line):
                return line.strip()[:160]
    return "no figures printed"


def run_figures(folder):
    """The figures of one run folder: the deck's own, then its post script's or its command's."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            for name, values in read_figures(folder / log).items():
                figures.setdefault(name, []).extend(values)
    return figures or None


def runs(folder, bench, corners):
    """The figures of one bench at each crossing, or None where it printed none."""
    return {corner: run_figures(folder / "spec" / bench / corner) for corner in corners}


def worst(pg, count=3):
    """The crossings with the longest IF pulse, the shortest, and the least port swing, each once.

    pg maps crossings to the figures of pg_timing; ties and repeats move on to the next in each order.
    """
    measured = {corner: figures for corner, figures in pg.items() if figures and "width_ns" in figures}
    if len(measured) < count:
        raise MeasurementError(f"pg_timing gave a width at only {len(measured)} crossings, fewer than {count}")
    if any("out_vpp_mv" not in figures for figures in measured.values()):
        raise MeasurementError("pg_timing printed no out_vpp_mv at some crossing")
    orders = [sorted(measured, key=lambda corner: -measured[corner]["width_ns"][0]),
              sorted(measured, key=lambda corner: measured[corner]["width_ns"][0]),
              sorted(measured, key=lambda corner: measured[corner]["out_vpp_mv"][0])]
    chosen = []
    while len(chosen) < count:
        for order in orders:
            pick = next((corner for corner in order if corner not in chosen), None)
            if pick and len(chosen) < count:
                chosen.append(pick)
    return chosen


def exit_status(path):
    """The exit status of signoff sim that the make target wrote after its output."""
    status = re.findall(r"^signoff sim exit status (\d+)$", Path(path).read_text(errors="replace"), re.M)
    if not status:
        raise MeasurementError(f"{path}: no exit status of signoff sim")
    return status[-1]


def row_lines(path):
    """The row verdicts that signoff sim printed, as (row, verdict, what it said of the row)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such output of signoff sim")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        match = ROW.match(line.strip())
        if match:
            rows.append((match[1], match[2], match[3].replace("|", "/")))
    return rows


def cell_text(values):
    """One figure, or the range of a figure printed more than once."""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def _bench_table(bench, results, folder):
    names = []
    for figures in results.values():
        for name in figures or {}:
            if name not in names:
                names.append(name)
    lines = [f"### {bench}", "", "| Crossing | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    failures = []
    for corner, figures in results.items():
        if figures is None:
            lines.append(f"| {corner} | " + " | ".join("failed" for _ in names) + " |")
            failures.append(f"- {corner}: {first_error(folder / 'spec' / bench / corner)}")
        else:
            lines.append(f"| {corner} | " + " | ".join(cell_text(figures[name]) if name in figures else "" for name in names) + " |")
    return lines + ([""] + failures if failures else []) + [""]


def report(out, config, blocks, benches, transmitter, commit):
    """doc/crossings.md from the runs under blocks (block benches) and transmitter (tx_sym)."""
    corners = tomllib.loads(Path(config).read_text())["corner"]
    names = [corner["name"] for corner in corners]
    lines = ["# Crossings",
             "",
             "<!-- Generated by `make crossings` (python/quoin_pulse/crossings.py); do not edit. -->",
             "",
             f"These figures come from one run of `make crossings` on {date.today().isoformat()} at commit {commit}, "
             "on the netlists that signoff/quoin_pulse.toml names (the extracted core and leaves where they are drawn). "
             "Each block bench ran once at every crossing of the specification's ranges that CI does not run, "
             "and tx_sym ran with three fixed-seed mismatch samples at the three worst crossings for the pulse. "
             "Every figure is listed, failures too. A crossing that misses a row is kept as a row of "
             "signoff/quoin_pulse.toml where the corner set allows it, or is listed in signoff/pending.",
             "",
             "| Crossing | Process | VDD (V) | Temperature (C) | Passives |",
             "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typ')} |")

    blocks, transmitter = Path(blocks), Path(transmitter)
    rows = row_lines(blocks / "signoff.out") + row_lines(transmitter / "signoff.out")
    missed = [row for row in rows if row[1] != "met"]
    lines += ["", "## Rows missed", ""]
    for part, folder in (("block benches", blocks), ("transmitter", transmitter)):
        lines.append(f"signoff sim exited with status {exit_status(folder / 'signoff.out')} for the {part} (1 where a row missed).")
    lines.append("")
    if missed:
        lines += ["| Row | Verdict | What signoff sim printed |", "|---|---|---|"]
        lines += [f"| {row[0]} | {row[1]} | {row[2]} |" for row in missed]
    else:
        lines.append(f"Every one of the {len(rows)} rows that these runs judged is met.")

    lines += ["", "## Block benches", ""]
    for bench in benches:
        lines += _bench_table(bench, runs(blocks, bench, names), blocks)
    chosen = [path.name for path in sorted((transmitter / "spec" / "tx_sym").glob("*")) if path.is_dir()]
    lines += ["## Transmitter at the worst crossings", "",
              "tx_sym at the crossings with the longest and the shortest IF pulse and the least port swing "
              "in pg_timing, one line per mismatch sample.", ""]
    lines += _bench_table("tx_sym", runs(transmitter, "tx_sym", chosen), transmitter)
    lines += ["## Row verdicts", "",
              "Each row's worst value over the crossings, as signoff sim printed it.", "",
              "| Row | Verdict | What signoff sim printed |", "|---|---|---|"]
    lines += [f"| {row[0]} | {row[1]} | {row[2]} |" for row in rows]
    Path(out).write_text("\n".join(lines) + "\n")


def commit_text():
    """The checked-out commit, as a record names the code that made it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout:
        commit += " with uncommitted changes"
    return commit or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quoin_pulse.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("worst")
    pick.add_argument("blocks")
    write = commands.add_parser("report")
    write.add_argument("out")
    write.add_argument("--config", default="benches/crossings.toml")
    write.add_argument("--blocks", required=True)
    write.add_argument("--transmitter", required=True)
    write.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "worst":
            config = tomllib.loads(Path("benches/crossings.toml").read_text())
            names = [corner["name"] for corner in config["corner"]]
            print(",".join(worst(runs(Path(args.blocks), "pg_timing", names))))
        else:
            report(args.out, args.config, args.blocks, args.benches, args.transmitter, commit_text())
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
