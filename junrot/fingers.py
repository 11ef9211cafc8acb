"""Merge the fingers that Magic extracts as separate transistors back into one device each.

Usage: python3 -m junrot.fingers IN OUT

Magic writes every finger of a drawn MOS as a transistor of its own. The loop's CPU grows with the
number of PSP instances, so the extracted core would cost about a tenth more than its schematic.
Fingers in parallel (same gate, bulk, model and length, and the same two channel nets in either
order) become one device with the widths, finger counts and junction areas and perimeters added.
The kit's sg13_lv subcircuits take given junction areas as totals over all fingers, so the merged
device carries the same junctions. Every other line passes through unchanged.
"""

import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SIZE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class FingerError(ValueError):
    pass


def number(text, where):
    match = SIZE.match(text)
    if not match or match[2].lower() not in SCALE:
        raise FingerError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def parse(line, where):
    """Nets, model and parameters of one transistor line."""
    fields = line.split()
    if len(fields) < 6:
        raise FingerError(f"{where}: a transistor needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise FingerError(f"{where}: {field!r} is no parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise FingerError(f"{where}: {name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """The netlist text with parallel fingers merged; returns the text and the counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise FingerError("continuation lines are not expected in an extracted netlist")
    groups, out = {}, []
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if not MOS & set(fields):
            out.append(line)
            continue
        if len(fields) < 6 or fields[5] not in MOS:
            raise FingerError(f"line {index}: a transistor needs four nets and a model: {line!r}")
        name, drain, gate, source, bulk, model, parameters = parse(line, f"line {index}")
        length = number(parameters["l"], f"line {index}")
        key = (gate, bulk, model, frozenset((drain, source)), round(length * 1e12))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((drain, source, parameters, index))

    merged, devices = [], 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        gate, bulk, model = item[:3]
        drain, source, first, _ = groups[item][0]
        totals = dict.fromkeys(SUMMED, 0.0)
        count = 0
        for finger_drain, _, parameters, index in groups[item]:
            # a finger drawn the other way round has its drain where the first has its source
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if finger_drain != drain else {}
            for key in SUMMED:
                own = swap.get(key, key)
                if own not in parameters:
                    raise FingerError(f"line {index}: a finger without {own}")
                totals[key] += number(parameters[own], f"line {index}")
            count += int(number(parameters.get("ng", "1"), f"line {index}"))
        words = [f"XM{devices}", drain, gate, source, bulk, model, f"w={totals['w']:.6g}", f"l={first['l']}",
                 f"ng={count}"]
        words += [f"{key}={totals[key]:.6g}" for key in SUMMED[1:]]
        words += [f"{key}={value}" for key, value in first.items() if key not in SUMMED + ("l", "ng")]
        merged.append(" ".join(words))
        devices += 1
    return "\n".join(merged) + "\n", sum(len(fingers) for fingers in groups.values()), devices


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, FingerError) as failure:
        sys.exit(f"fingers: {failure}")
    if before == 0:
        sys.exit(f"fingers: {source} holds no transistor")
    target.write_text(text)
    print(f"fingers: {before} transistors of {source} merged into {after} in {target}")


if __name__ == "__main__":
    main(sys.argv)
