"""Ideal stage equations of the 1-1 MASH, for reference bitstreams."""

import numpy as np


def modulate(x, a1=0.5, a2=0.25, c=1.0, v1=0.0, v2=0.0):
    """Bitstreams y1, y2 (values +1 and -1) for input samples x in full scale."""
    x = np.asarray(x, dtype=float)
    y1 = np.empty(len(x))
    y2 = np.empty(len(x))
    for n, sample in enumerate(x):
        y1[n] = 1.0 if v1 >= 0 else -1.0
        y2[n] = 1.0 if v2 >= 0 else -1.0
        u2 = c * (v1 / a1 - y1[n])
        v1 += a1 * (sample - y1[n])
        v2 += a2 * (u2 - y2[n])
    return y1, y2
