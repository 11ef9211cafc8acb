"""Write the results tables of README.md from a signoff run's spec/table.md of each configuration.

Usage: python3 -m junrot.readme

The commit and the state of the tree come from build/commit and build/tree, which `make signoff`
writes before it runs signoff, so the tables name the run and not the checkout they are written in.
Each row's source (model, schematic, or schematic with the extracted core) follows from the bench
of its figure and the cells that bench holds in the configuration.
"""

import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by python3 -m junrot.readme from the signoff run; do not edit -->"
END = "<!-- end of results -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
CONFIGURATIONS = ["junrot", "integrator1"]


class ReadmeError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ReadmeError(f"{path}: missing; run make signoff first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ReadmeError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ReadmeError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReadmeError(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_configuration(path, root=Path(".")):
    """Kind, rows by their 'about', the cells of each bench and the drawn cells of a configuration
    with everything it includes."""
    found = {"kind": None, "specs": {}, "benches": {}, "drawn": set()}
    pending = [Path(path)]
    while pending:
        data = tomllib.loads((root / pending.pop()).read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        found["kind"] = data.get("kind", found["kind"])
        for spec in data.get("spec", []):
            found["specs"][spec["about"]] = spec
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            found["benches"][bench["name"]] = {cells} if isinstance(cells, str) else set(cells)
        found["drawn"] |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return found


def source(row, configuration):
    """Where a row's figure comes from."""
    spec = configuration["specs"].get(row["Row"])
    if spec is None:
        raise ReadmeError(f"no row of the configuration is about {row['Row']!r}")
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if spec["figure"] == "loop.agree_mv":
        return "model against schematic, extracted core of integrator 1"
    if bench.startswith("dwa_"):
        return "logic"
    if configuration["kind"] == "analog":
        return "extracted core"
    if configuration["benches"].get(bench, set()) & configuration["drawn"]:
        return "schematic, extracted core of integrator 1"
    return "schematic"


def render(tables, run):
    out = [BEGIN, "", run]
    for title, rows, configuration in tables:
        out += ["", title, "", "| " + " | ".join(COLUMNS + ["Source"]) + " |", "|" + "---|" * (len(COLUMNS) + 1)]
        for row in rows:
            out.append("| " + " | ".join([row[name] for name in COLUMNS] + [source(row, configuration)]) + " |")
    out += ["", END]
    return "\n".join(out)


def run_line(build=Path("build")):
    try:
        commit = (build / "commit").read_text().strip()
        tree = (build / "tree").read_text().strip()
    except OSError as missing:
        raise ReadmeError(f"{missing.filename}: missing; run make signoff first") from None
    if not commit or tree not in ("clean", "modified"):
        raise ReadmeError("build/commit or build/tree is garbled")
    state = "a clean tree" if tree == "clean" else "a tree with uncommitted changes"
    return f"From `signoff run` of both configurations on commit {commit}, {state}."


def loop_cpu(root=Path("build/signoff/junrot/spec/loop")):
    """Least and greatest CPU seconds of the loop runs that a signoff run left in its folders."""
    found = []
    for log in sorted(root.glob("*/command.log")):
        for line in log.read_text().splitlines():
            name, _, value = line.partition("=")
            if name.strip() == "cpu_s":
                try:
                    found.append(float(value))
                except ValueError:
                    raise ReadmeError(f"{log}: garbled cpu_s line {line!r}") from None
    if not found:
        raise ReadmeError(f"{root}: no loop run with its cpu_s")
    return (f"A loop run of 163 clocks took {min(found):.0f} to {max(found):.0f} s of CPU on one core in that "
            f"run ({len(found)} runs), against a budget of 540 s; doc/simulation.md gives the account.")


def main(argv):
    try:
        tables = []
        for name in CONFIGURATIONS:
            configuration = read_configuration(f"signoff/{name}.toml")
            rows = read_table(Path("build/signoff") / name / "spec" / "table.md")
            title = f"signoff/{name}.toml, kind {configuration['kind']}:"
            tables.append((title, rows, configuration))
        text = render(tables, run_line() + " " + loop_cpu())
        readme = Path("README.md")
        old = readme.read_text()
        if BEGIN not in old or END not in old:
            raise ReadmeError("README.md has no results markers")
    except (ReadmeError, OSError, KeyError, tomllib.TOMLDecodeError) as failure:
        sys.exit(f"readme: {failure}")
    head, rest = old.split(BEGIN, 1)
    readme.write_text(head + text + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(sys.argv)
