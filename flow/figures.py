"""Figures of the qp_logic flow run: worst slacks over slow and fast, and route violations."""
import json
import sys
from pathlib import Path


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = value.strip()
    return figures


def main(work):
    work = Path(work)
    corners = {corner: read_figures(work / f"timing_{corner}.txt") for corner in ("slow", "fast")}
    setup = min(float(corners[corner]["setup_slack_ns"]) for corner in corners)
    hold = min(float(corners[corner]["hold_slack_ns"]) for corner in corners)
    # the timer gives a huge slack when it finds no path at all
    for name, slack in (("setup", setup), ("hold", hold)):
        if not -10 < slack < 10:
            raise SystemExit(f"flow: {name} slack of {slack} ns, so the timer found no constrained path")

    # the detailed router's count, and the antenna check that follows it
    logs = work / "logs/ihp-sg13g2/qp_logic/base"
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if not (work / "reports/ihp-sg13g2/qp_logic/base/5_route_drc.rpt").exists():
        raise SystemExit("flow: the detailed router wrote no DRC report")
    violations = int(metrics["detailedroute__route__drc_errors"])
    violations += int(metrics["detailedroute__antenna__violating__nets"])

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1])
