"""MOS count of the modulator by block, from its SPICE netlists.

Usage: python3 -m junrot.mos [FILE ...]    (default: netlist/*.sp and the kit's standard cells)
"""

import re
import sys
from pathlib import Path

from junrot import spice

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}

# block of each cell met on the way down from the top; the outermost one wins, except that the
# DAC cells are counted apart from the integrator that holds them
OWN = {"dac_unit", "dac_phases"}
BLOCKS = {
    "dac_unit": "dac", "dac_phases": "dac",
    "bootstrap_switch": "integrator1",
    "integrator1": "integrator1", "integrator2": "integrator2",
    "comparator": "flash", "ladder": "flash",
    "adder": "adder", "bias": "bias", "clock_buffers": "clocks", "dwa": "dwa",
}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(texts):
    """{name: [(instance, cell)]} for every .subckt in the texts; cell is the instance's subcircuit."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                found[current] = []
            elif words[0].startswith(".ends"):
                current = None
            elif current and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise NetlistError(f"instance without a cell in {current}: {line}")
                found[current].append((words[0], nodes[-1]))
    return found


def count(texts, top="junrot"):
    """{block: MOS count} below the subcircuit top, with the total under 'total'."""
    cells = subcircuits(texts)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    counts = {}

    def walk(cell, block, path):
        if cell in path:
            raise NetlistError(f"{cell} contains itself")
        for instance, child in cells[cell]:
            if child in DEVICES:
                counts[block] = counts.get(block, 0) + 1
            elif child in cells:
                inner = BLOCKS[child] if child in OWN else block or BLOCKS.get(child)
                walk(child, inner, path + (cell,))
            elif not child.startswith(("cap_", "rhigh", "rppd", "cparasitic")):
                raise NetlistError(f"{instance} in {cell} uses {child}, which no netlist defines")

    walk(top, BLOCKS.get(top), ())
    if None in counts:
        raise NetlistError(f"{counts[None]} MOS lie in no block of the table")
    counts["total"] = sum(counts.values())
    return counts


def project_texts(extra=()):
    paths = sorted((ROOT / "netlist").glob("*.sp")) + [spice.STDCELLS] + [Path(path) for path in extra]
    return [path.read_text() for path in paths]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    texts = [Path(path).read_text() for path in argv] if argv else project_texts()
    try:
        counts = count(texts)
    except NetlistError as error:
        print(f"mos: {error}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"mos_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
