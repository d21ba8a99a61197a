#!/usr/bin/env python3
"""Type out the macro bench decks (pattern, clock held high) from the shared pattern, and the include they share."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from khurep import pattern  # noqa: E402

EDGE_NS = 0.1
COMMON = "macro_common.spice"

# The slowest read of the pattern at slow, which the model bench runs alone: the read of address
# 46 (0101) took 3.4939 ns, and all 38 reads lay between 3.4796 and 3.4939 ns (the macro deck at
# slow in standalone ngspice with signoff's header and extracted cells, 2026-12-24).
SLOWEST_READ_CYCLE = pattern.first_read(46)


# The plain Newton solve of the operating point never converges on the whole macro, and the
# gmin stepping after it finds the same point, so noopiter goes straight to the stepping.
OPERATING_POINT = "noopiter"
NEWTON_NOTE = ["* The looser current and voltage tolerances save Newton iterations (design notes)."]
NEWTON_OPTIONS = f"abstol=1e-10 vntol=1e-4 {OPERATING_POINT}"

def timeline(count, held=(), held_ns=pattern.HELD_HIGH_NS):
    """Rising and falling CLK times of each cycle, in ns."""
    rises, falls = [], []
    time = pattern.FIRST_EDGE_NS
    for index in range(count):
        high = held_ns if index in held else pattern.PERIOD_NS / 2
        rises.append(time)
        falls.append(time + high)
        time += high + pattern.PERIOD_NS / 2
    return rises, falls


def join_points(words):
    return "\n+ ".join(" ".join(words[start:start + 8]) for start in range(0, len(words), 8))


def ns(time):
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def level(high):
    return "{vdd}" if high else "0"


def pwl(levels, falls):
    """A signal that takes levels[k] at the CLK fall before cycle k."""
    words = [f"0 {level(levels[0])}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = falls[index - 1]
            words += [f"{ns(change)} {level(levels[index - 1])}",
                      f"{ns(change + EDGE_NS)} {level(levels[index])}"]
    return join_points(words)


def clock_pwl(rises, falls):
    words = ["0 0"]
    for rise, fall in zip(rises, falls):
        words += [f"{ns(rise - EDGE_NS / 2)} 0", f"{ns(rise + EDGE_NS / 2)} {{vdd}}",
                  f"{ns(fall - EDGE_NS / 2)} {{vdd}}", f"{ns(fall + EDGE_NS / 2)} 0"]
    return join_points(words)


def signals(cycles):
    table = {"ce": [], "we": []}
    table.update({f"a{bit}": [] for bit in range(6)})
    table.update({f"d{bit}": [] for bit in range(4)})
    address, data = 0, 0
    for cycle in cycles:
        # Address and data hold through idle cycles, and data through reads.
        if cycle.op != "idle":
            address = cycle.address
        if cycle.op == "write":
            data = cycle.data
        table["ce"].append(cycle.op != "idle")
        table["we"].append(cycle.op == "write")
        for bit in range(6):
            table[f"a{bit}"].append(bool(address >> bit & 1))
        for bit in range(4):
            table[f"d{bit}"].append(bool(data >> bit & 1))
    return table


def cell_node(row, column, node):
    """A storage node of the array's cell, by the name that it has in the extracted column."""
    # The drawn column is simulated flat, where cell r's node q is xcell{r}_q. signoff renames a
    # drawn cell's inner nodes so only on a path that starts at an instance in the deck, and the
    # columns sit under xdut.xarray, so the decks write the flat name themselves.
    return f"xdut.xarray.xcol{column}.xcell{row}_{node}"


def initial_cells(words=None):
    lines = []
    for address, value in enumerate(words or pattern.initial_words()):
        row, column = address >> 2, address & 3
        for bit in range(4):
            high = value >> bit & 1
            lines.append(f".ic v({cell_node(row, 4 * bit + column, 'q')})={level(high)} "
                         f"v({cell_node(row, 4 * bit + column, 'qb')})={level(not high)}")
    return lines


def stimulus(cycles, rises, falls, clock_source, common=True):
    """Supplies, clock, inputs through kit buffers and the macro, then the shared loads and contents."""
    lines = [
        ".include circuits/khurep.spice",
        "",
        "* SUPPLIES",
        "* The macro has its own source, so its current leaves out the bench's buffers and loads.",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* CLOCK",
        clock_source or f"Vclk clk_src 0 pwl({clock_pwl(rises, falls)})",
        "Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4",
        "",
        "* INPUTS, CHANGED AT CLK FALL",
    ]
    for name, levels in signals(cycles).items():
        lines.append(f"V{name} {name}_src 0 pwl({pwl(levels, falls)})")
        lines.append(f"Xbuf_{name} {name} {name}_src vbench 0 sg13g2_buf_1")
    lines += [
        "",
        "* MACRO",
        "Xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 0 0",
        "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 khurep",
    ]
    if common:
        lines.append(f".include {COMMON}")
    return lines


def output_loads():
    lines = ["* OUTPUT LOADS"]
    for bit in range(4):
        lines.append(f"Xload_q{bit} load_q{bit} load_qn{bit} 0 q{bit} vbench vbench 0 sg13g2_dfrbp_1")
        lines.append(f"Cload_q{bit} q{bit} 0 10f")
    return lines


def common():
    """Output loads and cell contents of every whole-macro deck, included right after its Xdut."""
    # The include comes after the instance, so that every deck keeps the element order that it
    # had when it typed these lines itself, and ngspice numbers its nodes as before.
    lines = ["* generated by scripts/gen_macro.py from khurep/pattern.py; do not edit",
             "* Included by the whole-macro decks after their instance Xdut, whose nets q0 to q3 and vbench it loads.",
             ""]
    return "\n".join(lines + output_loads() + ["", "* CELL CONTENTS"] + initial_cells() + [""])


def control(stop_ns, start_ns, output, limit, tolerance=()):
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk) v(q0) v(q1) v(q2) v(q3) i(vdd)",
        *tolerance,
        f"tran 100p {ns(stop_ns)} 0 {limit}",
        f"meas tran current avg i(vdd) from={ns(start_ns)} to={ns(stop_ns)}",
        "let i_vdd_ua = -current * 1e6",
        'echo "i_vdd_ua = $&i_vdd_ua"',
        f"wrdata {output} v(clk) v(q0) v(q1) v(q2) v(q3)",
        ".endc",
        ".end",
        "",
    ]


def clock_pulse(name, node, shift_ns=0.0):
    """A free-running CLK source at the pattern's period, its edges centred on the cycle times plus shift_ns."""
    half_ns = pattern.PERIOD_NS / 2
    return (f"{name} {node} 0 pulse(0 {{vdd}} {pattern.FIRST_EDGE_NS - EDGE_NS / 2 + shift_ns:g}n "
            f"{EDGE_NS:g}n {EDGE_NS:g}n {half_ns - EDGE_NS:g}n {pattern.PERIOD_NS:g}n)")


MACRO_TOLERANCE = [
    "* Trapezoidal at reltol=3e-4 keeps the Q crossings within 5 ps of Gear at 1e-4",
    "* and takes about three quarters of its time (design notes).",
    *NEWTON_NOTE,
    f"option method=trap reltol=3e-4 {NEWTON_OPTIONS}"]


def pattern_deck(cycles, title):
    """The whole macro through a pattern at the macro bench's clock and options."""
    rises, falls = timeline(len(cycles))
    clock = clock_pulse("Vclk", "clk_src")
    lines = [title, "* generated by scripts/gen_macro.py from khurep/pattern.py; do not edit"]
    lines += stimulus(cycles, rises, falls, clock)
    stop_ns = rises[-1] + pattern.PERIOD_NS
    # Steps are capped at 200 ps: with a 500 ps cap the run at slow stopped at 437.7 ns
    # with "timestep too small" (see the design notes).
    return "\n".join(lines + control(stop_ns, rises[pattern.IDLE_CYCLES], "macro.txt", "200p", MACRO_TOLERANCE))


def macro_deck():
    return pattern_deck(pattern.cycles(), "Khurep macro write and read pattern at 100 MHz")


def random_deck(seed):
    cycles = pattern.random_cycles(seed)
    return pattern_deck(cycles, f"Khurep macro random pattern over all 64 words at 100 MHz, seed {seed}")


def clock_high_deck():
    cycles = pattern.CLOCK_HIGH_CYCLES
    rises, falls = timeline(len(cycles), pattern.CLOCK_HIGH_HELD)
    lines = ["Khurep write and read with CLK held high for 20 us",
             "* generated by scripts/gen_macro.py; do not edit"]
    lines += stimulus(cycles, rises, falls, None)
    stop_ns = falls[-1] + pattern.PERIOD_NS / 2
    tolerance = ["* Trapezoidal at reltol=3e-4 as in the macro bench; the 50 ns cap lets steps grow in the 20 us holds.",
                 *NEWTON_NOTE, f"option method=trap reltol=3e-4 {NEWTON_OPTIONS}"]
    return "\n".join(lines + control(stop_ns, rises[pattern.IDLE_CYCLES], "macro.txt", "50n", tolerance))


def model_cycles(read_cycle):
    """One idle cycle, the pattern's cycle before the read, and the read; the words and Q before them."""
    cycles = pattern.cycles()
    if not 1 <= read_cycle < len(cycles) or cycles[read_cycle].op != "read":
        raise ValueError(f"cycle {read_cycle} of the pattern is not a read")
    words = pattern.initial_words()
    output = None
    for cycle in cycles[:read_cycle - 1]:
        if cycle.op == "write":
            words[cycle.address] = cycle.data
        elif cycle.op == "read":
            output = cycle.data
    if output is None:
        raise ValueError(f"no read comes before cycle {read_cycle}, so Q has no known value")
    short = [pattern.Cycle("idle", 0, 0), cycles[read_cycle - 1], cycles[read_cycle]]
    return short, words, output


def model_deck(read_cycle=None):
    """A few cycles of the whole macro around one read, its contents set by .ic, for the model bench."""
    read_cycle = SLOWEST_READ_CYCLE if read_cycle is None else read_cycle
    cycles, words, output = model_cycles(read_cycle)
    rises, falls = timeline(len(cycles))
    lines = [f"Khurep macro, read of cycle {read_cycle} of the pattern for the model's comparison",
             "* generated by scripts/gen_macro.py from khurep/pattern.py; do not edit"]
    lines += stimulus(cycles, rises, falls, clock_pulse("Vclk", "clk_src"), common=False)
    lines += [""] + output_loads()
    lines += ["", "* CELL CONTENTS AND Q", "* As the pattern leaves them before the cycle ahead of the read"]
    lines += initial_cells(words)
    for bit in range(4):
        high = output >> bit & 1
        lines.append(f".ic v(xdut.xbit{bit}.xlatch.state)={level(high)} "
                     f"v(xdut.xbit{bit}.xlatch.state_b)={level(not high)}")
    # The run ends at the CLK fall of the read, 1.5 ns after the slowest Q edge at slow.
    stop_ns = rises[-1] + pattern.PERIOD_NS / 2
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(clk) v(q0) v(q1) v(q2) v(q3)",
              "* The same integration as the macro bench, whose read this deck repeats.",
              f"option method=trap reltol=3e-4 {NEWTON_OPTIONS}",
              f"tran 100p {ns(stop_ns)} 0 200p",
              "wrdata model_macro.txt v(clk) v(q0) v(q1) v(q2) v(q3)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["macro", "random", "clock_high", "common", "model"], default="macro",
                        help="common writes the include that the whole-macro decks share, model the "
                             "model bench's read, random a seeded random pattern over all 64 words")
    parser.add_argument("--seed", type=int, default=pattern.RANDOM_SEED,
                        help="with --bench random, the seed of the pattern (default: %(default)s)")
    parser.add_argument("--read-cycle", type=int,
                        help="with --bench model, the pattern's cycle of the read (default: the slowest at slow)")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    decks = {"macro": macro_deck, "random": lambda: random_deck(args.seed),
             "clock_high": clock_high_deck, "common": common,
             "model": lambda: model_deck(args.read_cycle)}
    args.output.write_text(decks[args.bench]())


if __name__ == "__main__":
    main()
