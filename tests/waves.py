# ----------------------------------------------------------------------
# waves.py  synthetic clock waveforms for the measurement tests
# ----------------------------------------------------------------------
import numpy as np


def clock(time, rises, falls, edge=20e-12, vdd=1.2):
    """Clock with linear edges centred on the given mid-rail crossings."""
    value = np.zeros_like(time)
    for rise in rises:
        value += vdd * np.clip((time - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        value -= vdd * np.clip((time - fall) / edge + 0.5, 0, 1)
    return value
