import argparse
import sys

from khurep import kit_lvs_netlist

ROWS = 16
COLUMNS = 16

# ESTIMATES
# What the schematic array carried before the column was drawn, in fF.
BITLINE_ESTIMATE = 8.0
ROW_WORDLINE_ESTIMATE = 13.0


class CapsError(Exception):
    pass


def farads(text):
    try:
        value = kit_lvs_netlist.value(text)
    except kit_lvs_netlist.NetlistError:
        raise CapsError("cannot read the capacitance %r" % text) from None
    if value < 0:
        raise CapsError("negative capacitance %r" % text)
    return value


def read_caps(path, cell):
    """The ports and the capacitors of one subcircuit of an extracted netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CapsError("%s: %s" % (path, error.strerror))
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    ports, caps, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise CapsError("%s: cannot read %r" % (path, line))
            caps.append((fields[1], fields[2], farads(fields[3])))
    if ports is None:
        raise CapsError("%s: no subcircuit %s" % (path, cell))
    if inside:
        raise CapsError("%s: subcircuit %s has no .ends" % (path, cell))
    if not caps:
        raise CapsError("%s: subcircuit %s holds no capacitor; it is not an extracted netlist" % (path, cell))
    return ports, caps


def net_total(caps, net):
    """Capacitance from a net to every other net, in fF, couplings counted whole."""
    total = 0.0
    for first, second, value in caps:
        if (first == net) != (second == net):
            total += value
    return total * 1e15


def column_figures(path, cell="column"):
    ports, caps = read_caps(path, cell)
    wordlines = ["wl%d" % row for row in range(ROWS)]
    missing = [net for net in ["bl", "blb"] + wordlines if net not in ports]
    if missing:
        raise CapsError("%s: %s has no port %s" % (path, cell, ", ".join(missing)))
    bitlines = {net: net_total(caps, net) for net in ("bl", "blb")}
    rows = [net_total(caps, net) for net in wordlines]
    if min(list(bitlines.values()) + rows) <= 0:
        raise CapsError("%s: a bitline or wordline carries no wire capacitance" % path)
    return {
        "bl_wire_fF": bitlines["bl"],
        "blb_wire_fF": bitlines["blb"],
        "bitline_wire_max_fF": max(bitlines.values()),
        "wl_segment_min_fF": min(rows),
        "wl_segment_max_fF": max(rows),
        "wl_row_wire_fF": COLUMNS * max(rows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khurep.column_caps",
                                     description="Wire capacitance of the drawn column's bitlines and wordlines")
    parser.add_argument("netlist", help="extracted netlist of the column")
    parser.add_argument("--cell", default="column")
    args = parser.parse_args(argv)
    try:
        figures = column_figures(args.netlist, args.cell)
    except CapsError as error:
        print("column_caps: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.3f" % (name, value))
    print("bitline_estimate_fF = %.3f" % BITLINE_ESTIMATE)
    print("wl_row_estimate_fF = %.3f" % ROW_WORDLINE_ESTIMATE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
