import numpy as np

VDD = 1.2


def square(time, period, high_from, high_to, rise=1e-9):
    """0/VDD wave high from high_from to high_to in each period, with linear edges."""
    phase = np.mod(time, period)
    up = np.clip((phase - high_from) / rise, 0, 1)
    down = np.clip((high_to - phase) / rise, 0, 1)
    return VDD * np.minimum(up, down)


def step(time, instants, levels):
    """A level that changes to levels[k] at instants[k], from levels[0] at time zero."""
    out = np.full_like(time, levels[0], dtype=float)
    for instant, level in zip(instants, levels[1:]):
        out[time >= instant] = level
    return out


def write(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)
