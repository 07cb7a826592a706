import numpy as np


def pulses(time, pairs, vdd=1.8, edge=40e-12):
    """Trapezoid pulses, each high from its rise to its fall time at mid supply."""
    points_t, points_v = [0.0], [0.0]
    for rise, fall in pairs:
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)
