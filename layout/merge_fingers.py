"""Write the parallel fingers of Magic's extraction as one instance with a multiplier.

Magic writes every finger of a multi-finger transistor as a transistor of its own, so the four
extracted banks bring about 420 PSP instances into the macro where the schematic has 64.
Fingers of the same width and length that share gate, bulk and the same two diffusion nets
are written here as one instance of that finger with m set to their count and each junction
area and perimeter set to the fingers' mean, taken drain to drain. The kit's model multiplies
every current and charge by m, and its mismatch draw shrinks with the square root of m times
the area, so the instance carries the same model as the fingers that it replaces. Written as
one device of the total width with ng fingers instead, the kit's model gives about 15% less
drain susceptance at 10 GHz than the separate fingers, which moved the core's excess phase by
4 degrees, so ng is not used. Every capacitor, resistor and tie that Magic wrote is kept
unchanged, so the wiring capacitance is Magic's own.

usage: merge_fingers.py MAGIC_NETLIST OUT_NETLIST
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
KNOWN = ("*", ".subckt", ".ends", "x", "c", "r")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse_mos(line):
    """(name, d, g, s, b, model, {key: text}) of one transistor line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        raise MergeError(f"not a transistor line: {line!r}")
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep or not key or not text:
            raise MergeError(f"unreadable parameter {word!r} in {line!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in {line!r}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """The lines of one subcircuit, a None in place of each group of parallel fingers, and the
    groups."""
    out = []
    groups = {}                 # key -> the group's first line, junction sums and count
    inside = False
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        low = stripped.lower()
        if not stripped:
            continue
        if stripped.startswith("+"):
            raise MergeError(f"line {number}: continuation lines are not read: {stripped!r}")
        if not low.startswith(KNOWN):
            raise MergeError(f"line {number}: unknown element {stripped!r}")
        if low.startswith(".subckt"):
            if inside:
                raise MergeError(f"line {number}: nested .subckt")
            inside = True
        elif low.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends without .subckt")
            inside = False
        words = stripped.split()
        if low.startswith("x") and len(words) > 5 and words[5] in MOS:
            if not inside:
                raise MergeError(f"line {number}: transistor outside a .subckt")
            name, d, g, s, b, model, params = parse_mos(stripped)
            if "m" in params or value(params.get("ng", "1")) != 1:
                raise MergeError(f"line {number}: {name} already has m or ng, which Magic never writes")
            key = (model, g, b, frozenset((d, s)), value(params["l"]), value(params["w"]))
            sides = {k: value(params[k]) for k in ("ad", "as", "pd", "ps") if k in params}
            if key not in groups:
                out.append(None)
                groups[key] = {"index": len(out) - 1, "name": name, "d": d, "s": s, "g": g,
                               "b": b, "model": model, "params": params,
                               "sum": dict(sides), "count": 1}
                continue
            group = groups[key]
            if set(sides) != set(group["sum"]):
                raise MergeError(f"line {number}: {name} gives other junction parameters than "
                                 f"{group['name']}")
            if d != group["d"]:
                # the same device drawn the other way round: its drain is the group's source
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                sides = {swap[k]: v for k, v in sides.items()}
            for k, v in sides.items():
                group["sum"][k] += v
            group["count"] += 1
            continue
        out.append(stripped)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    return out, groups


def device_line(group):
    scale = {"ad": (1e12, "p"), "as": (1e12, "p"), "pd": (1e6, "u"), "ps": (1e6, "u")}
    params = dict(group["params"])
    count = group["count"]
    for key, (factor, unit) in scale.items():
        if key in group["sum"]:
            params[key] = f"{group['sum'][key] / count * factor:.6g}{unit}"
    if count > 1:
        params["m"] = str(count)
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return " ".join([group["name"], group["d"], group["g"], group["s"], group["b"],
                     group["model"], text])


def merged_text(text):
    """The whole merged netlist as text."""
    lines = text.splitlines()
    out = []
    # one subcircuit at a time, so no group reaches across an .ends
    block = []
    for line in lines:
        block.append(line)
        if line.strip().lower().startswith(".ends"):
            part, found = merge(block)
            for group in found.values():
                part[group["index"]] = device_line(group)
            out.extend(part)
            block = []
    if any(line.strip() for line in block):
        # merge() refuses a transistor outside a .subckt, so only other lines reach here
        out.extend(merge(block)[0])
    if not any(line.lower().startswith(".subckt") for line in out):
        raise MergeError("no .subckt in the netlist")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        first = text.splitlines()[0] if text else ""
        if "extracted by Magic" not in first:
            raise MergeError(f"{source} does not start as Magic's extraction ({first!r})")
        merged = merged_text(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in text.splitlines() if line.split()[5:6] and line.split()[5] in MOS)
    after = sum(1 for line in merged.splitlines() if line.split()[5:6] and line.split()[5] in MOS)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by layout/merge_fingers.py from {source}: {before} fingers as "
                      f"{after} instances\n" + merged)
    print(f"merge_fingers: {source} -> {target}, {before} fingers as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
