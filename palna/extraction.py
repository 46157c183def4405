# ----------------------------------------------------------------------------
# extraction.py : Magic's flat extraction with parallel fingers merged
# ----------------------------------------------------------------------------
# Magic writes one transistor a finger, so the PA alone has 350 devices. A
# finger's copies that share all four nodes and their size are written here
# as one instance with m (the device count) and mult (its mismatch area).
# Alternate fingers have drain and source swapped, so the pair is put in
# order first, with its areas and perimeters. Every capacitor and resistor
# that Magic found is kept as it is, and comments outside the subcircuit are
# replaced by this tool's own header.
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
JUNCTIONS = (("ad", "as"), ("pd", "ps"))
SUMMED = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ExtractionError(f"unparsed number {text!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ExtractionError(f"unknown scale {suffix!r} in {text!r}")
    return float(match.group(1)) * scale[suffix]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_device(line):
    """Name, nodes, model and parameters of an X line of a kit device."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    values = OrderedDict()
    for word in words[len(positional):]:
        if "=" not in word:
            raise ExtractionError(f"unparsed device line: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], values


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------
def merge(text):
    """The extracted netlist with every group of parallel fingers as one line."""
    out, groups, order = [], OrderedDict(), []
    inside = False
    for line in joined_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ExtractionError("nested .subckt in an extracted netlist")
            inside = True
            out.append(stripped)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ExtractionError(".ends without .subckt")
            for index, key in enumerate(order):
                out.append(written(index, key, groups[key]))
            groups.clear()
            order.clear()
            out.append(stripped)
            inside = False
            continue
        if inside and stripped[:1].lower() == "x" and MOS.search(stripped):
            name, nodes, model, values = split_device(stripped)
            if len(nodes) != 4:
                raise ExtractionError(f"a transistor with {len(nodes)} nodes: {stripped}")
            if "m" in values or "mult" in values or int(number(values.get("nf", "1"))) != 1:
                raise ExtractionError(f"not one finger: {stripped}")
            drain, gate, source, body = nodes
            if source < drain:
                drain, source = source, drain
                for first, second in JUNCTIONS:
                    values[first], values[second] = values.get(second, "0"), values.get(first, "0")
            key = (model, drain, gate, source, body, number(values["w"]), number(values["l"]))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(values)
            continue
        if not inside and stripped.startswith("*"):
            continue
        out.append(stripped)
    if inside:
        raise ExtractionError(".subckt without .ends")
    return "\n".join(out) + "\n"


def written(index, key, fingers):
    model, drain, gate, source, body, width, length = key
    count = len(fingers)
    values = OrderedDict(fingers[0])
    for name in SUMMED:
        if name in values:
            values[name] = f"{sum(number(finger.get(name, '0')) for finger in fingers) / count:.6g}"
    values.pop("nf", None)
    values["m"] = str(count)
    values["mult"] = str(count)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    return f"XM{index} {drain} {gate} {source} {body} {model} {parameters}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", help="flat netlist written by signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text())
    except (OSError, ExtractionError) as error:
        print(f"extraction: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {Path(args.target).stem}, extracted by the project: Magic's extraction with parallel\n"
              f"* fingers merged, written by `make extract` from {Path(args.source).name}\n")
    Path(args.target).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
