import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TAP_MODELS = ("ptap1", "ntap1")
INCLUDE = re.compile(r"^\.include\b\s*(.*)$", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg]?)", text.lower())
    if not match:
        raise NetlistError("cannot read the value %r" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text, source):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("%s:%d: continuation with no line before it" % (source, number))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def convert_card(line, where):
    """The kit's deck reads MOS devices only as M cards and taps only as R cards with A and P."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return line
    models = [index for index, field in enumerate(fields) if field.lower() in MOS_MODELS + TAP_MODELS]
    if not models:
        return line
    index = models[0]
    model = fields[index].lower()
    if model in MOS_MODELS:
        if index != 5:
            raise NetlistError("%s: %s needs four nets before its model" % (where, fields[0]))
        return "M" + line.lstrip()[1:]
    if index != 3:
        raise NetlistError("%s: %s needs two nets before its model" % (where, fields[0]))
    params = {}
    for field in fields[4:]:
        if "=" not in field:
            raise NetlistError("%s: %s has %r where a parameter belongs" % (where, fields[0], field))
        key, text = field.split("=", 1)
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise NetlistError("%s: %s has no w or no l" % (where, fields[0]))
    width, length = value(params["w"]), value(params["l"])
    if width <= 0 or length <= 0:
        raise NetlistError("%s: %s has a size that is not positive" % (where, fields[0]))
    # the kit's ptap1 and ntap1 symbols write A = w l and P = 2 (w + l) for LVS
    return "R%s %s %s %s A=%.6g P=%.6g" % (fields[0][1:], fields[1], fields[2], model,
                                          width * length, 2 * (width + length))


def include_target(line, where):
    match = INCLUDE.match(line.strip())
    if not match:
        return None
    name = match.group(1).strip()
    if len(name) > 1 and name[0] == name[-1] and name[0] in "\"'":
        name = name[1:-1]
    if not name or len(name.split()) != 1:
        raise NetlistError("%s: cannot read the file of %r" % (where, line.strip()))
    return name


def expand(path, out, read, open_files):
    """The cards of path with each .include read in its place, relative to the including file."""
    path = os.path.realpath(path)
    if path in open_files:
        raise NetlistError("%s includes itself through %s" % (path, " -> ".join(open_files[open_files.index(path):])))
    if path in read:
        return
    read.add(path)
    with open(path) as handle:
        text = handle.read()
    for number, line in logical_lines(text, path):
        where = "%s:%d" % (path, number)
        name = include_target(line, where)
        if name is None:
            out.append(convert_card(line, where))
            continue
        target = os.path.join(os.path.dirname(path), name)
        if not os.path.isfile(target):
            raise NetlistError("%s: included file %s is missing" % (where, target))
        expand(target, out, read, open_files + [path])


def convert(paths):
    out, read = [], set()
    for path in paths:
        expand(path, out, read, [])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khurep.kit_lvs_netlist")
    parser.add_argument("spice", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = convert(args.spice)
    except (OSError, NetlistError) as error:
        print("kit_lvs_netlist: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
