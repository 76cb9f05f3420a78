import os
import re
import sys
from pathlib import Path

import numpy as np

OUTPUTS = ("sax", "sbx", "say", "sby", "nx", "ny", "pbat", "pinv", "det_run", "zcs_az",
           "zcs_en", "chg_en", "clk_req", "full")
INPUTS = ("clk", "safe", "peak", "falling", "zcs_done", "full_in", "invest3")
GRID = 5e-9
SETTLE = 20e-9          # after an edge of the clock or of any input
START = 250e-9          # the Icarus view is unknown until the reset edge at 200 ns


def read(path):
    with open(path) as file:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in file.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, column] for column, name in enumerate(names)}


def edges(time, level, half):
    """Times where a waveform crosses half the supply."""
    high = level > half
    where = np.flatnonzero(high[1:] != high[:-1])
    fraction = (half - level[where]) / (level[where + 1] - level[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def compare(waves, vdd):
    """Mismatching samples of each output and the number of sample times.

    A sample mismatches when the two levels fall on different sides of half the
    supply, or when either lies within 30% of the supply from the midpoint,
    which catches an unknown output.
    """
    half = vdd / 2
    time = waves["time"]
    grid = np.arange(START, time[-1], GRID)
    moves = np.sort(np.concatenate([edges(time, waves[name], half) for name in INPUTS]))
    last_move = np.searchsorted(moves, grid, side="right") - 1
    settled = (last_move < 0) | (grid - moves[np.maximum(last_move, 0)] >= SETTLE)
    grid = grid[settled]
    mismatches = {}
    for name in OUTPUTS:
        icarus = np.interp(grid, time, waves[f"{name}_icarus"])
        xspice = np.interp(grid, time, waves[f"{name}_xspice"])
        unknown = (np.abs(icarus - half) < 0.3 * vdd) | (np.abs(xspice - half) < 0.3 * vdd)
        mismatches[name] = int(np.sum(((icarus > half) != (xspice > half)) | unknown))
    return mismatches, len(grid)


def rising(time, level, half):
    high = level > half
    return int(np.sum(~high[:-1] & high[1:]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD_CORE", "1.2"))
    log = (folder / "run.log").read_text()
    waves = read(folder / "views.txt")
    mismatches, samples = compare(waves, vdd)
    for name, count in mismatches.items():
        if count:
            print(f"# {name}: {count} mismatching samples", file=sys.stderr)
    time = waves["time"]
    print(f"samples = {samples * len(OUTPUTS)}")
    print(f"clocks = {rising(time, waves['clk'], vdd / 2)}")
    for name in ("pbat", "pinv", "chg_en"):
        print(f"{name}_pulses = {rising(time, waves[name + '_icarus'], vdd / 2)}")
    print(f"time_reversals = {len(re.findall('time reversal', log, re.IGNORECASE))}")
    print(f"xspice_mismatches = {sum(mismatches.values())}")


if __name__ == "__main__":
    main()
