"""Waveforms that a deck wrote with wrdata (wr_singlescale and wr_vecnames set)."""

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """{vector name: values}, with 'time' as the scale."""
    try:
        with open(path) as stream:
            names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
                     for name in stream.readline().split()]
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: can't be read: {error}") from None
    if not names or names[0] != "time" or rows.shape[1] != len(names) or len(rows) < 2:
        raise WaveError(f"{path}: not a wrdata table of time and {len(names) - 1} vectors")
    return {name: rows[:, column] for column, name in enumerate(names)}


def at(wave, name, times):
    if name not in wave:
        raise WaveError(f"the waveforms hold no vector {name}; they hold {', '.join(wave)}")
    time = wave["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise WaveError(f"{name} is wanted from {times.min():.4g} to {times.max():.4g} s, "
                        f"but the run covers {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(times, time, wave[name])
