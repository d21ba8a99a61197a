#!/usr/bin/env python3
"""Type out a march_row deck: the whole macro run through its BIST pins by the March C- controller in d_cosim."""

import argparse
import pathlib

import gen_macro

FIRST_ADDRESS = 0
LAST_ADDRESS = 3
OPERATIONS_PER_WORD = 10
BENCHES = {"march_row": 0, "march_row_late": 200}  # bench name and its bridge delay in ps
RESET_CYCLES = 1
SETTLE_NS = 2.0
STOP_AFTER_READ_NS = 0.5
RELTOL = "3e-3"
VVP = "march_row.vvp"
RTL = "$ROOT/rtl/march_cminus.sv"
FUNCTION_PINS = ["ce", "we"] + [f"a{bit}" for bit in range(6)] + [f"d{bit}" for bit in range(4)] + ["tm0", "tm1"]
BIST_PINS = ["bist_ce", "bist_we"] + [f"bist_a{bit}" for bit in range(6)] + [f"bist_d{bit}" for bit in range(4)]
COUNT_BITS = 8
STATUS = ["done"] + [f"fail{bit}" for bit in range(COUNT_BITS)]


def schedule():
    """Reset release, the time done and the count are read, and the end of the run, in ns."""
    operations = OPERATIONS_PER_WORD * (LAST_ADDRESS - FIRST_ADDRESS + 1)
    # The controller leaves IDLE at the first falling edge after reset and launches one
    # operation per falling edge. The last read is compared at the falling edge after the
    # last operation and counted at the next one, where done also settles.
    counted = RESET_CYCLES + 1 + operations + 1
    rises, falls = gen_macro.timeline(counted + 1)
    read_ns = falls[counted] + SETTLE_NS
    return rises[RESET_CYCLES] + SETTLE_NS, read_ns, read_ns + STOP_AFTER_READ_NS


def steps(times_levels):
    words = ["0 0"]
    for time, high in times_levels:
        words += [f"{gen_macro.ns(time)} {gen_macro.level(not high)}",
                  f"{gen_macro.ns(time + gen_macro.EDGE_NS)} {gen_macro.level(high)}"]
    return gen_macro.join_points(words)


def netlist(delay_ps, release_ns):
    controller_in = ["clk_dig", "rst_n_dig", "rst_n_dig"] + [f"q{bit}_dig" for bit in reversed(range(4))]
    controller_out = ([f"{pin}_dig" for pin in BIST_PINS[:2]]
                      + [f"bist_a{bit}_dig" for bit in reversed(range(6))]
                      + [f"bist_d{bit}_dig" for bit in reversed(range(4))]
                      + ["done_dig"] + [f"fail{bit}_dig" for bit in reversed(range(COUNT_BITS))])
    lines = [
        ".include circuits/khurep.spice",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        ".csparam vhalf={vdd/2}",
        "",
        "* CLOCK",
        gen_macro.clock_pulse("Vclk", "clk_src"),
        "Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4",
        "",
        "* FUNCTIONAL PINS LOW, BIST_EN HIGH",
        "Vlow low_src 0 0",
        "Vhigh high_src 0 {vdd}",
    ]
    lines += [f"Xbuf_{pin} {pin} low_src vbench 0 sg13g2_buf_1" for pin in FUNCTION_PINS]
    lines += [
        "Xbuf_bist_en bist_en high_src vbench 0 sg13g2_buf_1",
        "",
        "* MACRO",
        "Xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 tm0 tm1 bist_en",
        "+ " + " ".join(BIST_PINS) + " vdd 0 khurep",
        f".include {gen_macro.COMMON}",
        "",
        "* RESET",
        f"Vrst_n rst_n_src 0 pwl({steps([(release_ns, True)])})",
        ".model bridge_level adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        "Arst [rst_n_src] [rst_n_dig] bridge_level",
        "",
        "* CONTROLLER INPUTS",
        "* CLK has one threshold, so that no unknown state makes a second edge. Q has a band",
        "* between 30% and 70%, so that a level in between reaches the compare as unknown.",
        ".model bridge_clk adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
    ]
    if delay_ps:
        lines += [
            f"* A CLK bridge with a {delay_ps} ps delay made ngspice step back behind the controller's time,",
            "* so the controller clock is a copy of CLK's source shifted by the delay, through its own",
            "* buffer, bridged without delay.",
            gen_macro.clock_pulse("Vclk_late", "clk_late_src", delay_ps / 1000),
            "Xbuf_clk_late clk_late clk_late_src vbench 0 sg13g2_buf_4",
            "Aclk [clk_late] [clk_dig] bridge_clk",
        ]
    else:
        lines.append("Aclk [clk] [clk_dig] bridge_clk")
    seconds = f"{delay_ps}p" if delay_ps else "1e-12"
    lines += [
        f".model bridge_q adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay={seconds} fall_delay={seconds}",
        "Aq [q0 q1 q2 q3] [q0_dig q1_dig q2_dig q3_dig] bridge_q",
        "",
        "* MARCH C- CONTROLLER",
        "* Ports in the order of the module, vectors most significant bit first.",
        f'.model march_cminus d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=1e-12',
        f"Amarch [{' '.join(controller_in)}]",
        f"+ [{' '.join(controller_out)}] march_cminus",
        "",
        "* BIST PINS AND STATUS",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p",
        f"Abist [{' '.join(f'{pin}_dig' for pin in BIST_PINS)}]",
        f"+ [{' '.join(f'{pin}_src' for pin in BIST_PINS)}] bridge_out",
    ]
    lines += [f"Xbuf_{pin} {pin} {pin}_src vbench 0 sg13g2_buf_1" for pin in BIST_PINS]
    lines += [
        f"Astatus [{' '.join(f'{name}_dig' for name in STATUS)}]",
        f"+ [{' '.join(STATUS)}] bridge_out",
    ]
    return lines


def control(delay_ps, read_ns, stop_ns):
    parameters = " ".join(f"-Pmarch_cminus.{name}={value}" for name, value in
                          (("FIRST_ADDRESS", FIRST_ADDRESS), ("LAST_ADDRESS", LAST_ADDRESS)))
    total = " + ".join(f"{1 << bit} * (fail{bit}_read gt vhalf)" for bit in range(COUNT_BITS))
    late = " v(clk_late)" if delay_ps else ""
    lines = [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* CONTROLLER BUILD",
        "* The controller is compiled in the run folder before the transient starts, where d_cosim loads it.",
        f"shell rm -f {VVP}",
        f"shell iverilog -g2012 {parameters} -o {VVP} {RTL} || echo Error: iverilog could not build {VVP}",
        "",
        f"save v(clk){late} v(q0) v(q1) v(q2) v(q3) v(bist_ce) " + " ".join(f"v({name})" for name in STATUS),
        "",
        "* TOLERANCE",
        "* The controller compares Q at the CLK fall after each read, 5 ns after the capturing edge, so this",
        f"* deck runs at reltol={RELTOL}, which moves the latest Q edge by 30 to 50 ps against the default",
        "* tolerance. The macro bench runs at reltol=3e-4, since its access time needs the finer steps.",
        "* Integration is Gear: with the short-channel cell, trapezoidal at this tolerance stopped with",
        "* \"timestep too small\" in reads at typical, at 216.8 ns, and at 276.7 ns with xmu=0.45 (design",
        "* notes). Steps are capped at 200 ps, as in the macro bench. The operating point skips the plain",
        "* Newton attempt, which fails on this deck before gmin stepping finds the point.",
        f"option method=gear reltol={RELTOL} noopiter",
        f"tran 100p {gen_macro.ns(stop_ns)} 0 200p",
        "wrdata march_row.txt v(clk) v(bist_ce) v(q0) v(q1) v(q2) v(q3) v(done)",
        "",
        "* COUNT",
        "* A measure that fails keeps the value before it, so every one starts at 0.",
    ]
    lines += [f"let {name}_read = 0" for name in STATUS]
    lines += [f"meas tran {name}_read find v({name}) at={gen_macro.ns(read_ns)}" for name in STATUS]
    lines += [
        "if done_read gt vhalf",
        f"  let fails = {total}",
        '  echo "fails = $&fails"',
        "else",
        f'  echo "March C- with {delay_ps} ps bridges did not finish"',
        "end",
    ]
    if delay_ps:
        lines += [
            "",
            f"* SKEW OF THE {delay_ps} PS CLOCK COPY BEHIND CLK, AT THE FIRST FALL",
            "meas tran clk_fall when v(clk)=vhalf fall=1",
            "meas tran late_fall when v(clk_late)=vhalf fall=1",
            "let late_skew_ps = (late_fall - clk_fall) * 1e12",
            'echo "late_skew_ps = $&late_skew_ps"',
        ]
    return lines + [".endc", ".end", ""]


def deck(bench):
    delay_ps = BENCHES[bench]
    release_ns, read_ns, stop_ns = schedule()
    lines = [f"Khurep March C- on one row through the BIST pins, {delay_ps} ps bridges",
             "* generated by scripts/gen_march_row.py; do not edit"]
    return "\n".join(lines + netlist(delay_ps, release_ns) + control(delay_ps, read_ns, stop_ns))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=sorted(BENCHES), default="march_row")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    args.output.write_text(deck(args.bench))


if __name__ == "__main__":
    main()
