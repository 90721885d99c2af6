# Pump spur at the output
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .harmonics import Window
from .rawfile import RawFileError, read_transient

# Four-term Blackman-Harris window: 92 dB sidelobes past its main lobe of 4 bins either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MIN_OFFSET_BINS = 5
POINTS_PER_CYCLE = 32
MIN_CLOCK_EDGES = 4


class SpurError(Exception):
    pass


def rising_edges(time, values):
    """Times at which values rise through the middle of their range, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    middle = 0.5 * (values.max() + values.min())
    above = values >= middle
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    before, after = values[crossings], values[crossings + 1]
    fraction = (middle - before) / (after - before)
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def clock_frequency(time, clock):
    """Mean frequency of a clock from its rising edges."""
    edges = rising_edges(time, clock)
    if len(edges) < MIN_CLOCK_EDGES:
        raise SpurError(f"the pump clock has {len(edges)} rising edges in the window; at least {MIN_CLOCK_EDGES} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tone_amplitude(grid, values, freq):
    """Peak amplitude of one tone, Blackman-Harris windowed over the whole grid."""
    phase = 2 * np.pi * np.arange(len(grid)) / len(grid)
    window = sum(((-1) ** k) * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    product = window * values * np.exp(-2j * np.pi * freq * (grid - grid[0]))
    return 2 * abs(product.sum()) / window.sum()


def measure(vectors, carrier, window):
    """Carrier, the larger pump sideband and the rail's ripple over the last window seconds."""
    time = vectors["time"]
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise SpurError(f"the run lasts {time[-1] - time[0]:.3e} s, shorter than the {window:.3e} s window")
    inside = time >= start

    # Pump frequency and resolution
    pump = clock_frequency(time[inside], vectors["clock"][inside])
    if pump * window < MIN_OFFSET_BINS:
        raise SpurError(
            f"a {window * 1e9:.1f} ns window cannot resolve the pump at {pump / 1e6:.1f} MHz "
            f"(needs at least {MIN_OFFSET_BINS / pump * 1e9:.1f} ns)"
        )

    # Tones over whole carrier cycles, on the harmonics' even grid
    span = Window(time, stop, round(window * carrier), carrier, POINTS_PER_CYCLE)
    grid, output = span.grid, span.resample(vectors["vout"])
    wanted = tone_amplitude(grid, output, carrier)
    if not wanted > 0:
        raise SpurError("no carrier at the output")
    upper = tone_amplitude(grid, output, carrier + pump)
    lower = tone_amplitude(grid, output, carrier - pump)
    rail = vectors["vcg"][inside]
    return {
        "f_pump_mhz": pump / 1e6,
        "pout_dbm": 10 * np.log10(wanted ** 2 / 2 / 100 / 1e-3),
        "spur_upper_dbc": 20 * np.log10(max(upper, 1e-30) / wanted),
        "spur_lower_dbc": 20 * np.log10(max(lower, 1e-30) / wanted),
        "spur_dbc": 20 * np.log10(max(upper, lower, 1e-30) / wanted),
        "vcg_ripple_mv": 1e3 * (rail.max() - rail.min()),
        "vcg_mean_v": float(rail.mean()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sisterpairdriver.spur",
        description="Output spur at the pump frequency's offset from the carrier, from spur.raw.",
    )
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--freq", type=float, default=2.45e9, help="carrier in Hz (default 2.45e9)")
    parser.add_argument("--window", type=float, default=40e-9, help="read window at the end of the run in s (default 40e-9)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / "spur.raw"
    print(f"spur: reading {path}", file=sys.stderr)
    try:
        vectors = read_transient(path, ["v(vout)", "v(vcg)", "v(clock)"])
        vectors = {name.removeprefix("v(").removesuffix(")"): values for name, values in vectors.items()}
        figures = measure(vectors, arguments.freq, arguments.window)
    except (RawFileError, SpurError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
