"""Start-up settling of bias nodes, judged by their mean over each clock period."""

import numpy as np

from .waves import MeasurementError


def settle_time(time, nodes, rises, after, tolerance):
    """Time from after until every node's per-period mean stays within tolerance of its final mean.

    nodes maps names to samples on time, and rises are the clock rises that bound the periods.
    Returns (seconds, name of the slowest node).
    """
    if len(rises) < 3:
        raise MeasurementError("fewer than three clock periods to average over")
    if not nodes:
        raise MeasurementError("no bias node to judge")
    edges = np.searchsorted(time, rises)
    times = {}
    for name, values in nodes.items():
        means = np.array([values[a:b].mean() for a, b in zip(edges[:-1], edges[1:])])
        away = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
        settled = rises[away[-1] + 1] if len(away) else rises[0]
        times[name] = max(settled - after, 0.0)
    slowest = max(times, key=times.get)
    return times[slowest], slowest
