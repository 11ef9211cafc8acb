"""Write the results table of README.md from a signoff run's spec/table.md.

Usage: python3 -m junrot.readme [build/signoff/junrot]

The commit and the state of the tree come from build/commit and build/tree, which `make signoff`
writes before it runs signoff, so the table names the run and not the checkout it is written in.
"""

import sys
from pathlib import Path

BEGIN = "<!-- results: written by python3 -m junrot.readme from the signoff run; do not edit -->"
END = "<!-- end of results -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def render(rows, run):
    out = [BEGIN, "", run, "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        out.append("| " + " | ".join(row[name] for name in COLUMNS) + " |")
    out += ["", END]
    return "\n".join(out)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/junrot")
    rows = read_table(folder / "spec" / "table.md")
    try:
        commit = Path("build/commit").read_text().strip()
        tree = Path("build/tree").read_text().strip()
    except OSError as missing:
        raise SystemExit(f"{missing.filename}: missing; run make signoff first") from None
    if not commit or tree not in ("clean", "modified"):
        raise SystemExit("build/commit or build/tree is garbled")
    state = "a clean tree" if tree == "clean" else "a tree with uncommitted changes"
    run = (f"From `signoff run signoff/junrot.toml` on commit {commit}, {state}. "
           "'On the schematic' marks a figure from transistor netlists without layout; "
           "rows judged on the model have no figure until the model exists.")
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + render(rows, run) + tail)


if __name__ == "__main__":
    main(sys.argv)
