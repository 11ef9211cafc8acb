"""Loop bench: the whole modulator at transistor level around benches/loop.sp.

Run by signoff as a command bench. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDIFF and SIGNOFF_SCAN and prints the loop figures.

The run of 163 clocks goes in pieces of PIECE clocks. Each piece is one ngspice run of
benches/loop.sp that ends by writing every node voltage; the next piece starts from those voltages
as .ic lines and from the DWA pointer and selection that the codes so far give, in
benches/dwa_resume.sv. A piece starts T/128 before a clock, when every phase is low.

Pieces exist because ngspice cannot recover from one failed Newton iteration in this circuit: the
PSP devices (OSDI) take their next guess from that iterate, which has gone to NaN, so every shorter
step fails too and the run stops with 'timestep too small'. A piece that stops so is run again from
its start with other maximum steps, reltol, xtrtol or integration method (STEPS). The figures
come from the pieces that ran through; cpu_s counts every ngspice run, failed ones included, and
reruns says how many there were.
"""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from junrot import measure

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, innermost first
LEVELS = ["integrator1", "integrator2", "dwa", "junrot"]

TRAMP = 2e-6
CLOCKS = 163          # 2.5 clocks of reset, 160.5 after the release
FIRST = 4            # the first piece ends T/128 before clock 4, after the release
PIECE = 8            # clocks a piece; even, so that PH3 and PH4 keep their order
# reruns of a piece that stopped: maximum-step scale, the reltol option (with any other option
# after it) and xtrtol. Shorter steps alone often stop at the same edge, since the steps there are
# set by the breakpoints; a new reltol, xtrtol or integration method moves them.
STEPS = [(1.0, "1e-3", 4), (0.7, "7e-4", 4), (0.5, "2e-3", 4), (0.35, "5e-4", 4),
         (1.0, "1e-3 method=trap", 4), (1.0, "1e-3", 7), (1.0, "1e-3", 2), (1.0, "1e-3 maxord=1", 4),
         (1.0, "2e-3 method=trap", 4)]
XTRTOL = "set xtrtol=4\n"
RELTOL = ".options reltol=1e-3 "
UNITS = 7

# nodes that a source or an XSPICE bridge drives, which take no .ic
DRIVEN = {"vdd", "refp", "refn", "cm", "cmi", "vddib", "inp_s", "inn_s", "ph1_s", "ph1d_s", "ph2_s",
          "ph2d_s", "ph3_s", "ph4_s", "latch_s", "rstn_s", "scan_s"}


class LoopError(RuntimeError):
    pass


def bench_lines(bench):
    """The lines of a bench deck after its title, with its relative includes made absolute."""
    bench = Path(bench)
    lines = []
    for line in bench.read_text().splitlines()[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and not Path(fields[1]).is_absolute():
            line = f".include {(bench.parent / fields[1]).resolve()}"
        lines.append(line)
    return lines


# The compiled DWA that d_cosim loads, by a name relative to the folder that ngspice runs in:
# ngspice folds the strings of a .model line to lower case, so an absolute path with capitals in
# it (a mktemp folder, say) names a file that does not exist. run_pieces puts the file there.
VVP = "dwa.vvp"


def deck(header, netlist, bench, root=ROOT):
    lines = ["* junrot loop run", f".include {header}", f".include {netlist}"]
    lines += [f".include {root / 'netlist' / (level + '.sp')}" for level in LEVELS]
    lines.append(f'.model dwa_rtl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10n')
    lines += bench_lines(bench)
    return "\n".join(lines) + "\n"


def replace_once(text, settings, source):
    """text with each key of settings, which must occur exactly once, replaced by its value."""
    for old, new in settings.items():
        if text.count(old) != 1:
            raise LoopError(f"{source}: expected one line '{old}'")
        text = text.replace(old, new)
    return text


def piece_deck(base, tfrom, tto, tstep, reltol, resume, xtrtol=4):
    """The deck of one piece: base with its piece parameters set, and its .ic file when resuming."""
    settings = {RELTOL: f".options reltol={reltol} ",
                XTRTOL: f"set xtrtol={xtrtol}\n",
                ".param resume = 0": f".param resume = {1 if resume else 0}",
                ".param tfrom = 0": f".param tfrom = {tfrom!r}",
                ".param tto = {tend}": f".param tto = {tto!r}",
                ".param tstep = 1": f".param tstep = {tstep!r}"}
    text = replace_once(base, settings, "benches/loop.sp")
    if resume:
        text = text.replace("\n.control\n", "\n.include state.ic\n\n.control\n", 1)
    return text


def boundaries(tclk, clocks=CLOCKS):
    """Whole-run times at which the pieces start, and the end of the run."""
    times = [0.0]
    clock = FIRST
    while clock < clocks:
        times.append(TRAMP + clock * tclk - tclk / 128)
        clock += PIECE
    times.append(TRAMP + clocks * tclk)
    return times


def read_raw_last(path):
    """Names and values of every vector at the last point of an ngspice binary rawfile."""
    with open(path, "rb") as raw:
        head = b""
        while not head.endswith(b"Binary:\n"):
            chunk = raw.readline()
            if not chunk:
                raise LoopError(f"{path}: no binary section")
            head += chunk
        offset = raw.tell()
    text = head.decode(errors="replace").splitlines()
    count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
    start = text.index("Variables:") + 1
    names, kinds = [], []
    for line in text[start:start + count]:
        fields = line.split()
        names.append(fields[1])
        kinds.append(fields[2])
    values = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, count))[-1]
    return names, kinds, [float(v) for v in values]


def initial_conditions(names, kinds, values):
    """.ic lines for every circuit node of a saved state."""
    lines = []
    for name, kind, value in zip(names, kinds, values):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node in DRIVEN or node.startswith("xdut.xdwa.s") and node.endswith("_a"):
            continue
        if not np.isfinite(value):
            raise LoopError(f"saved state holds {value} at node {node}")
        lines.append(f".ic v({node})={value!r}")
    if not lines:
        raise LoopError("saved state holds no node voltage")
    return "\n".join(lines) + "\n"


def dwa_state(codes):
    """Pointer and selection of the DWA register after the given thermometer codes."""
    pointer, sel = 0, 0
    for bits in codes:
        count = sum(bits)
        window = ((1 << count) - 1) << pointer
        sel = (window | (window >> UNITS)) & ((1 << UNITS) - 1)
        pointer = (pointer + count) % UNITS
    return pointer, sel


def compile_resume(folder, pointer, sel, root=ROOT):
    """Compile benches/dwa_resume.sv, the DWA starting from pointer and sel, into folder/VVP."""
    vvp = folder / VVP
    result = subprocess.run(["iverilog", "-g2012", "-s", "dwa_resume",
                             "-P", f"dwa_resume.POINTER={pointer}", "-P", f"dwa_resume.SEL={sel}",
                             "-o", str(vvp), str(root / "rtl" / "dwa.sv"),
                             str(root / "benches" / "dwa_resume.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise LoopError("iverilog failed on benches/dwa_resume.sv: " + result.stderr.strip())
    return vvp


def run_ngspice(folder):
    """Run run.sp in folder; returns CPU seconds and whether it stopped with 'timestep too small'."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "Timestep too small" in log:
        return cpu, False
    errors = [line for line in log.splitlines() if "error" in line.lower() and "d_cosim" not in line.lower()]
    if result.returncode != 0 or errors:
        raise LoopError("ngspice failed: " + "; ".join(errors[:5] or [f"exit {result.returncode}"]))
    return cpu, True


def shift_rows(path, offset, after):
    """Rows of a wrdata file with every scale column moved by offset, from the first one later than
    `after` (the last time of the piece before, which this piece's first point repeats)."""
    rows = []
    with open(path) as text:
        for line in text:
            fields = line.split()
            if not fields:
                continue
            values = [float(field) for field in fields]
            for index in range(0, len(values), 2):
                values[index] += offset
            if values[0] > after:
                rows.append(" ".join(f"{value:.15e}" for value in values))
    return rows


def run_pieces(folder, base, tclk, clocks=CLOCKS, files=("codes.txt", "states.txt", "supplies.txt")):
    """Run the deck base in pieces over `clocks` clocks from the end of the supply ramp; writes
    the joined wrdata files into folder and returns the CPU seconds and the number of reruns."""
    times = boundaries(tclk, clocks)
    outputs = {name: [] for name in files}
    cpu_total, reruns, state = 0.0, 0, None
    for index, (tfrom, tto) in enumerate(zip(times[:-1], times[1:])):
        resume = index > 0
        done = False
        for attempt, (tstep, reltol, xtrtol) in enumerate(STEPS):
            piece = folder / f"piece{index:02d}" / f"try{attempt}"
            piece.mkdir(parents=True, exist_ok=True)
            if resume:
                (piece / "state.ic").write_text(state["ic"])
                compile_resume(piece, state["pointer"], state["sel"])
            else:
                shutil.copyfile(ROOT / "build" / VVP, piece / VVP)
            (piece / "run.sp").write_text(piece_deck(base, tfrom, tto, tstep, reltol, resume, xtrtol))
            cpu, done = run_ngspice(piece)
            cpu_total += cpu
            if done:
                break
            reruns += 1
            (piece / "state.raw").unlink(missing_ok=True)
        if not done:
            raise LoopError(f"piece {index} from {tfrom * 1e6:.3f} us stopped with 'timestep too small' "
                            f"at every setting of {STEPS}; see {piece / 'ngspice.log'}")
        for name, rows in outputs.items():
            path = piece / name
            if not path.is_file():
                raise LoopError(f"{path}: missing")
            last = float(rows[-1].split()[0]) if rows else -1.0
            rows.extend(shift_rows(path, tfrom, last))
        for name, rows in outputs.items():
            (folder / name).write_text("\n".join(rows) + "\n")
        if tto < times[-1]:
            names, kinds, values = read_raw_last(piece / "state.raw")
            time, vectors = measure.read_wrdata(folder / "codes.txt", len(measure.CODE_VECTORS))
            _, codes, _ = measure.read_codes(time, vectors)
            pointer, sel = dwa_state(codes)
            check_selection(names, values, sel)
            state = {"ic": initial_conditions(names, kinds, values), "pointer": pointer, "sel": sel}
        (piece / "state.raw").unlink(missing_ok=True)
    return cpu_total, reruns


def check_selection(names, values, sel):
    """The selection lines at the end of a piece must match the selection that the codes give."""
    level = dict(zip(names, values))
    try:
        vdd = level["v(vdd)"] if "v(vdd)" in level else level["vdd"]
        lines = [level.get(f"v(xdut.sel{i})", level.get(f"xdut.sel{i}")) for i in range(UNITS)]
    except KeyError as missing:
        raise LoopError(f"saved state lacks {missing}") from None
    if any(line is None for line in lines):
        raise LoopError("saved state lacks the selection lines xdut.sel0 to xdut.sel6")
    seen = sum(1 << i for i, line in enumerate(lines) if line > vdd / 2)
    if seen != sel:
        raise LoopError(f"selection lines read {seen:07b} at the end of a piece, the codes give {sel:07b}")


def tclk_of(scan):
    return 3.25521e-6 if scan > 0.5 else 52.0833e-6


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        vdiff = float(env["SIGNOFF_VDIFF"])
        scan = float(env["SIGNOFF_SCAN"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set; run this through signoff")
    tclk = tclk_of(scan)
    base = deck(header, netlist, ROOT / "benches" / "loop.sp")
    (folder / "run.sp").write_text(base)
    try:
        cpu, reruns = run_pieces(folder, base, tclk)
        end = TRAMP + CLOCKS * tclk
        figures, counts = measure.measure(folder / "codes.txt", folder / "supplies.txt", vdiff, tclk, end)
        states, faults = measure.state_figures(folder / "states.txt", vdiff, counts[0], end)
    except (LoopError, measure.MeasureError, OSError, ValueError) as failure:
        sys.exit(f"loop: {failure}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"reruns = {reruns}")
    for name, value in states.items():
        print(f"{name} = {value:.6g}")
    if faults:
        sys.exit("loop: figures refused: " + "; ".join(faults))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
