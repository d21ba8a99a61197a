"""Read errors, access time and held outputs of the macro pattern run."""

import os
import pathlib
import sys

import numpy as np

from khurep import pattern

SAMPLE_BEFORE_EDGE_NS = 0.2
HOLD_SWING = 0.1          # share of the supply that counts as a Q change


class CheckError(Exception):
    pass


def read_waveforms(path):
    """Time and the columns v(clk), v(q0..q3) of an ngspice wrdata file with a header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise CheckError(f"{path}: expected 6 columns and 10 rows at least, found {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: time is not increasing or values are not finite")
    return data[:, 0], data[:, 1], data[:, 2:].T


def rising_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, start, stop):
    """First time in [start, stop) at which signal crosses level either way, or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    segment_time, segment = time[inside], signal[inside]
    above = segment >= level
    change = np.nonzero(above[:-1] != above[1:])[0]
    if len(change) == 0:
        return None
    i = change[0]
    share = (level - segment[i]) / (segment[i + 1] - segment[i])
    return segment_time[i] + share * (segment_time[i + 1] - segment_time[i])


def check(time, clock, outputs, vdd, cycles):
    """Return (errors, worst access time in s or None)."""
    half = vdd / 2
    edges = rising_crossings(time, clock, half)
    if len(edges) < len(cycles):
        raise CheckError(f"{len(edges)} rising CLK edges for {len(cycles)} cycles")
    ends = list(edges[1:len(cycles)]) + [time[-1]]

    def value(bit, at):
        return np.interp(at, time, outputs[bit])

    errors = 0
    worst = None
    read_seen = False
    for cycle, start, end in zip(cycles, edges, ends):
        sample = end - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit in range(outputs.shape[0]):
            if cycle.op == "read":
                expected = cycle.data >> bit & 1
                before = value(bit, start) > half
                after = value(bit, sample) > half
                if after != bool(expected):
                    errors += 1
                elif before != after:
                    crossing = first_crossing(time, outputs[bit], half, start, end)
                    if crossing is not None:
                        worst = max(worst or 0.0, crossing - start)
            elif read_seen:
                inside = (time >= start) & (time < end)
                swing = np.ptp(outputs[bit][inside]) if inside.any() else 0.0
                if swing > HOLD_SWING * vdd:
                    errors += 1
        read_seen = read_seen or cycle.op == "read"
    return errors, worst


PATTERNS = {"macro": pattern.cycles, "clock_high": lambda: pattern.CLOCK_HIGH_CYCLES,
            "random": pattern.random_cycles}


def cycles_of(argv):
    """The pattern named by argv, and for random the seed that follows its name."""
    name = argv[0] if argv else "macro"
    if name not in PATTERNS:
        raise CheckError(f"unknown pattern {name}")
    if name == "random":
        if len(argv) != 2:
            raise CheckError("the random pattern needs its seed, as in: random 15")
        try:
            seed = int(argv[1])
        except ValueError:
            raise CheckError(f"seed {argv[1]!r} is not an integer") from None
        return PATTERNS[name](seed)
    if len(argv) > 1:
        raise CheckError(f"pattern {name} takes no further argument")
    return PATTERNS[name]()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        cycles = cycles_of(argv)
    except CheckError as error:
        print(f"macro check: {error}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, clock, outputs = read_waveforms(folder / "macro.txt")
        errors, worst = check(time, clock, outputs, vdd, cycles)
    except (CheckError, KeyError, ValueError) as error:
        print(f"macro check: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    if worst is None:
        print("macro check: no read changed an output, so no access time", file=sys.stderr)
        return 1
    print(f"t_access_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
