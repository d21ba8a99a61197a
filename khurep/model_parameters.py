"""Turn the printed figures of the model's block decks into the figure file of rtl/khurep_model.sv."""

import argparse
import math
import pathlib
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

DECODE = ["clk_int_ns", "wl_en_ns", "decode_ns"]
REPLICA = [f"{kind}_tm{code}_ps" for code in range(4) for kind in ("rbl", "sae")]
READ = [f"{name}_{value}{unit}" for value in ("one", "zero")
        for name, unit in (("enable", "_ps"), ("slope", "_mv_per_ps"), ("sense", "_ps"), ("sae_q", "_ps"))]
OFFSET = ["offset_mv"]
REQUIRED = DECODE + REPLICA + READ + OFFSET

# Plausible ranges in each figure's own unit, wide enough for every corner and the crossings
RANGES = {
    "_ns": (0.02, 5.0),
    "_ps": (10.0, 5000.0),
    "_mv_per_ps": (0.01, 5.0),
    "_mv": (-60.0, 60.0),
}

MODEL_FIGURES = ["decode_ps", "replica_tm0_ps", "replica_tm1_ps", "replica_tm2_ps", "replica_tm3_ps",
                 "sae_driver_ps", "sense_ps", "output_rise_ps", "output_fall_ps",
                 "bitline_slope_mv_per_ps", "sense_offset_mv"]


class ParameterError(Exception):
    pass


def unit_of(name):
    for suffix in ("_mv_per_ps", "_ns", "_ps", "_mv"):
        if name.endswith(suffix):
            return suffix
    raise ParameterError(f"{name}: no unit in its name")


def read_figures(texts):
    """Every 'name = number' line of the block logs. A figure printed twice must agree."""
    figures = {}
    for text in texts:
        for line in text.splitlines():
            match = LINE.match(line)
            if not match:
                continue
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                if name in REQUIRED:
                    raise ParameterError(f"{name}: '{word}' is not a number") from None
                continue
            if name in figures and figures[name] != value:
                raise ParameterError(f"{name}: printed twice, as {figures[name]} and {value}")
            figures[name] = value
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ParameterError(f"missing figures: {', '.join(missing)}")
    return {name: figures[name] for name in REQUIRED}


def check(figures):
    """Units, ranges and the relations between figures that a slip in a deck or a swap would break."""
    problems = []

    def need(condition, message):
        if not condition:
            problems.append(message)

    # A slope's sign says which line of the pair falls, so its size is held to the range.
    for name, value in figures.items():
        low, high = RANGES[unit_of(name)]
        size = abs(value) if unit_of(name) == "_mv_per_ps" else value
        need(math.isfinite(value) and low <= size <= high,
             f"{name} = {value:g} is outside {low:g} to {high:g} {unit_of(name)[1:]}")
    if problems:
        raise ParameterError("; ".join(problems))

    # DECODE
    need(figures["clk_int_ns"] < figures["wl_en_ns"] < figures["decode_ns"],
         "decode: CLK to clk_int, to wl_en and to the wordline must grow in that order")

    # REPLICA
    for code in range(4):
        driver = figures[f"sae_tm{code}_ps"] - figures[f"rbl_tm{code}_ps"]
        need(driver > 0, f"TM={code:02b}: SAE comes before the RBL trip")
    for code in range(3):
        for kind in ("rbl", "sae"):
            step = figures[f"{kind}_tm{code}_ps"] - figures[f"{kind}_tm{code + 1}_ps"]
            need(20.0 <= step <= 500.0,
                 f"{kind} step from TM={code:02b} to TM={code + 1:02b} is {step:g} ps, not 20 to 500")
    drivers = [figures[f"sae_tm{code}_ps"] - figures[f"rbl_tm{code}_ps"] for code in range(4)]
    if min(drivers) > 0:
        need(max(drivers) <= 1.3 * min(drivers), "SAE driver delay differs by more than 30% between TM settings")

    # READ
    for value in ("one", "zero"):
        enable = figures[f"enable_{value}_ps"]
        need(abs(enable - figures["sae_tm0_ps"]) <= 0.05 * figures["sae_tm0_ps"],
             f"read of {value}: wordline to SAE {enable:g} ps is not within 5% of the replica deck's "
             f"{figures['sae_tm0_ps']:g} ps")
        need(figures[f"sae_q_{value}_ps"] > figures[f"sense_{value}_ps"],
             f"read of {value}: Q comes before the amplifier output")
    need(figures["slope_one_mv_per_ps"] > 0, "a read of one must open the pair towards rd")
    need(figures["slope_zero_mv_per_ps"] < 0, "a read of zero must open the pair towards rdb")
    one, zero = abs(figures["slope_one_mv_per_ps"]), abs(figures["slope_zero_mv_per_ps"])
    need(max(one, zero) <= 1.2 * min(one, zero), "the slopes of a read of one and of zero differ by more than 20%")
    if problems:
        raise ParameterError("; ".join(problems))


def model_figures(figures):
    """The figures that rtl/khurep_model.sv reads, in ps and mV."""
    sense = (figures["sense_one_ps"] + figures["sense_zero_ps"]) / 2
    result = {"decode_ps": figures["decode_ns"] * 1000.0}
    for code in range(4):
        result[f"replica_tm{code}_ps"] = figures[f"rbl_tm{code}_ps"]
    result["sae_driver_ps"] = figures["sae_tm0_ps"] - figures["rbl_tm0_ps"]
    result["sense_ps"] = sense
    result["output_rise_ps"] = figures["sae_q_one_ps"] - sense
    result["output_fall_ps"] = figures["sae_q_zero_ps"] - sense
    result["bitline_slope_mv_per_ps"] = (figures["slope_one_mv_per_ps"] - figures["slope_zero_mv_per_ps"]) / 2
    result["sense_offset_mv"] = figures["offset_mv"]
    return result


def figure_file(result):
    return "".join(f"{name} {result[name]:.6g}\n" for name in MODEL_FIGURES)


def convert(paths, output):
    texts = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such file")
        texts.append(path.read_text(errors="replace"))
    figures = read_figures(texts)
    check(figures)
    result = model_figures(figures)
    pathlib.Path(output).write_text(figure_file(result))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="ngspice logs of the model's block decks")
    parser.add_argument("-o", "--output", required=True, help="figure file for +model_parameters=")
    args = parser.parse_args(argv)
    try:
        result = convert(args.logs, args.output)
    except ParameterError as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    for name in MODEL_FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
