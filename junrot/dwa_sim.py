"""DWA logic in Icarus: the self-checking bench and the reset test, as one command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/dwa.sv"

# bench, its source, the summary lines it must print, and the figure that its count becomes
BENCHES = [
    ("dwa_tb", "benches/dwa_tb.sv", ("checks", "failures"), "failures"),
    ("dwa_reset", "benches/dwa_reset.sv", ("checks", "unknown"), "unknown_outputs"),
]

# lines that each bench prints once for every failed check
FAILURE_LINES = {"dwa_tb": ("mismatch ", "coverage: "), "dwa_reset": ("unknown at ",)}


class BenchError(Exception):
    pass


def parse_summary(text, bench, names):
    """The counts of a bench's summary lines ('BENCH NAME COUNT'). Each name must stand on exactly
    one line with a whole number, and the bench must have made at least one check."""
    values = {}
    for name in names:
        found = re.findall(rf"^{bench} {name}\b(.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{bench}: {len(found)} summary lines for {name}, expected one")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{bench}: {name} reads {value!r}, not a count")
        values[name] = int(value)
    if values.get("checks") == 0:
        raise BenchError(f"{bench}: no check was made")
    return values


def count_failure_lines(text, bench):
    return sum(1 for line in text.splitlines() if line.startswith(FAILURE_LINES[bench]))


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def run_bench(bench, source, names, folder, root):
    image = f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", image, str(root / RTL), str(root / source)], folder,
        f"{bench}_compile.log")
    text = run(["vvp", "-n", image], folder, f"{bench}.log")
    values = parse_summary(text, bench, names)

    # the count must agree with the lines that report each failure
    count = values[names[-1]]
    lines = count_failure_lines(text, bench)
    if lines != count:
        raise BenchError(f"{bench}: {count} {names[-1]} counted, {lines} reported")

    failures = [line for line in text.splitlines() if line.startswith(FAILURE_LINES[bench])]
    for line in failures[:20]:
        print(f"{bench}: {line}")
    if len(failures) > 20:
        print(f"{bench}: {len(failures) - 20} more in {bench}.log")
    print(f"{bench}: {values['checks']} checks made, {count} failed")
    return count


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        print("dwa_sim: give a run folder, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()

    # both benches must run and parse before any figure is printed
    figures = {}
    try:
        for bench, source, names, figure in BENCHES:
            figures[figure] = run_bench(bench, source, names, folder, root)
    except (BenchError, OSError) as error:
        print(f"dwa_sim: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
