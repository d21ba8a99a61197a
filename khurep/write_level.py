"""Low bitline level, failed writes and half-selected flips from the write_level bench."""

import os
import sys
from pathlib import Path

import numpy as np

from khurep.macro_check import rising_crossings
from khurep.snm import SnmError, read_table

CELL = "v(xcolumn{}.xcell0.{})"
COLUMNS = (
    "time", "v(vdd)", "v(wl)",
    *(name for column in range(4)
      for name in (f"v(bl{column})", f"v(blb{column})", CELL.format(column, "q"), CELL.format(column, "qb"))),
    "v(wl_slow)", "v(bl_slow)", "v(blb_slow)", CELL.format("_slow", "q"), CELL.format("_slow", "qb"),
)
# On the extracted column, signoff names a cell's node xcolumn0.xcell0_q.
EXTRACTED = {name.replace(".xcell0.", ".xcell0_"): name for name in COLUMNS}
WRITES = (0, 1)                         # values written into column 0, in order
HELD = {1: 0, 2: 1, 3: 0}               # half-selected column and the value its row-0 cell holds
SLOW_VALUE = 0                          # value written by the slow write
RAMP_START = 0.01                       # the slow window opens once wl_slow passes 1% of vdd


class WriteLevelError(Exception):
    pass


def read_waveforms(path):
    try:
        header = ()
        if Path(path).is_file():
            with open(path) as handle:
                header = tuple(handle.readline().split())
        if header == tuple(EXTRACTED):
            return {EXTRACTED.get(name, name): wave for name, wave in read_table(path, header).items()}
        return read_table(path, COLUMNS)
    except SnmError as error:
        raise WriteLevelError(str(error)) from None


def wordline_windows(time, wordline, vdd, count):
    """(rise, fall) times of each wordline pulse through vdd/2."""
    rises = list(rising_crossings(time, wordline, vdd / 2))
    falls = list(rising_crossings(time, -wordline, -vdd / 2))
    if len(rises) != count or len(falls) != count:
        raise WriteLevelError(f"{len(rises)} wordline rises and {len(falls)} falls where {count} writes were expected")
    windows = list(zip(rises, falls))
    for rise, fall in windows:
        if not fall > rise:
            raise WriteLevelError(f"the wordline falls at {fall:.4g} s before it rises at {rise:.4g} s")
    return windows


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def stored(time, q, qb, when, vdd):
    """The value a cell holds at a time, or None unless its nodes are at least vdd/2 apart."""
    difference = value_at(time, q, when) - value_at(time, qb, when)
    if abs(difference) < vdd / 2:
        return None
    return 1 if difference > 0 else 0


def flip_time(time, q, qb, value, start, stop):
    """First time in [start, stop] at which q - qb crosses zero toward the written value."""
    difference = (q - qb) if value else (qb - q)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) == 0:
        return None
    for i in inside:
        if difference[i] > 0:
            if i == 0:
                return float(time[0])
            share = -difference[i - 1] / (difference[i] - difference[i - 1])
            return float(time[i - 1] + share * (time[i] - time[i - 1]))
    return None


def highest(time, wave, start, stop):
    """Highest level of wave over [start, stop], the ends interpolated."""
    inside = wave[(time >= start) & (time <= stop)]
    ends = [value_at(time, wave, start), value_at(time, wave, stop)]
    return float(max(np.max(inside, initial=-np.inf), *ends))


def lowest(time, wave, start, stop):
    inside = wave[(time >= start) & (time <= stop)]
    ends = [value_at(time, wave, start), value_at(time, wave, stop)]
    return float(min(np.min(inside, initial=np.inf), *ends))


def judge(table):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if not vdd > 0:
        raise WriteLevelError("the supply is not positive")
    windows = wordline_windows(time, table["v(wl)"], vdd, len(WRITES))
    # A cell is judged when the next write's wordline rises, or at the end of the run.
    checks = [rise for rise, _ in windows[1:]] + [float(time[-1])]
    figures = {"unflipped": 0, "half_flips": 0}

    # WRITES TIMED AS IN THE MACRO
    q, qb = table[CELL.format(0, "q")], table[CELL.format(0, "qb")]
    flip_levels = []
    for value, (rise, fall), check in zip(WRITES, windows, checks):
        if stored(time, q, qb, check, vdd) != value:
            figures["unflipped"] += 1
            continue
        low = table["v(bl0)"] if value == 0 else table["v(blb0)"]
        flip = flip_time(time, q, qb, value, rise, fall)
        if flip is not None:
            flip_levels.append(value_at(time, low, flip))
    if flip_levels:
        figures["flip_level_mv"] = max(flip_levels) * 1e3

    # HALF-SELECTED COLUMNS
    dips = []
    for column, value in HELD.items():
        cell_q, cell_qb = table[CELL.format(column, "q")], table[CELL.format(column, "qb")]
        if stored(time, cell_q, cell_qb, float(time[0]), vdd) != value:
            raise WriteLevelError(f"the half-selected cell of column {column} does not start at {value}")
        if any(stored(time, cell_q, cell_qb, check, vdd) != value for check in checks):
            figures["half_flips"] += 1
        for rise, fall in windows:
            for line in (f"v(bl{column})", f"v(blb{column})"):
                dips.append(vdd - lowest(time, table[line], rise, fall))
    figures["half_dip_mv"] = max(dips) * 1e3

    # SLOW WRITE
    ramp = rising_crossings(time, table["v(wl_slow)"], RAMP_START * vdd)
    if len(ramp) != 1:
        raise WriteLevelError(f"the slow wordline passes {RAMP_START:.0%} of vdd {len(ramp)} times where once was expected")
    slow_q, slow_qb = table[CELL.format("_slow", "q")], table[CELL.format("_slow", "qb")]
    flip = flip_time(time, slow_q, slow_qb, SLOW_VALUE, ramp[0], float(time[-1]))
    if stored(time, slow_q, slow_qb, float(time[-1]), vdd) != SLOW_VALUE or flip is None:
        figures["unflipped"] += 1
        flip = None
    stop = flip if flip is not None else float(time[-1])
    low, high = ("v(bl_slow)", "v(blb_slow)") if SLOW_VALUE == 0 else ("v(blb_slow)", "v(bl_slow)")
    figures["low_bl_mv"] = highest(time, table[low], ramp[0], stop) * 1e3
    if flip is not None:
        figures["high_bl_mv"] = value_at(time, table[high], flip) * 1e3
        figures["path_margin_mv"] = (vdd - value_at(time, table["v(wl_slow)"], flip)) * 1e3

    figures["errors"] = figures["unflipped"] + figures["half_flips"]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("write_level: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = judge(read_waveforms(Path(folder) / "write_level.txt"))
    except WriteLevelError as error:
        print(f"write_level: {error}", file=sys.stderr)
        return 1
    for name in ("errors", "unflipped", "half_flips"):
        print(f"{name} = {figures[name]}")
    for name in ("low_bl_mv", "high_bl_mv", "path_margin_mv", "flip_level_mv", "half_dip_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
