# ==========================================================================
# waves.py
# Waveform files for the measurement tests
# ==========================================================================

import numpy as np


def uneven_time(stop, step):
    """Time points from 0 to stop with uneven steps, as ngspice gives them."""
    time = np.arange(0, stop, step)
    time[1:-1] += 0.2 * step * np.sin(np.arange(len(time) - 2))
    return np.append(time, stop)


def write(path, columns):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
