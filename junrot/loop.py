"""Loop bench: the whole modulator at transistor level around benches/loop.sp.

Run by signoff as a command bench. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDIFF and SIGNOFF_SCAN and prints the loop figures. After a whole run it simulates the
blocks of the real-number model at the same corner (junrot.parameters), runs the model at the same
point and prints agree_mv, the model's mean code less the transistors'.

The run of CLOCKS clocks goes in pieces of PIECE clocks, each one ngspice run of the committed deck
in a folder of its own. The folder holds the small files that the deck includes: circuit.sp (the
models and the cells), piece.sp (the piece's times and the simulator settings) and state.ic (the
node voltages that the piece before it ended with), and the DWA compiled to start from the pointer
and selection that the codes so far give. A piece starts T/128 before a clock, when every phase is
low. Every piece runs with the same settings, and a piece that stops ends the run.
"""

import argparse
import math
import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from junrot import measure, mos, spice

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, innermost first
LEVELS = ["integrator1", "integrator2", "dwa", "junrot"]

TRAMP = 2e-6
CLOCKS = 163         # 2.5 clocks of reset, 160.5 after the release
FIRST = 4            # the first piece ends T/128 before clock 4, after the release
PIECE = 8            # clocks a piece; even, so that PH3 and PH4 keep their order
UNITS = 7


def tclk_of(scan):
    return 3.25521e-6 if scan > 0.5 else 52.0833e-6


# Simulator settings of every piece. xtrtol is the trtol that ngspice uses once an XSPICE element
# is present, where it would otherwise drop to 1 and double the time points; 7 is its default
# without one. In scan the trapezoidal rule takes about 40 % fewer Newton iterations than gear and
# gives the reference's codes; at the 1 us steps of precision it rang by half a millivolt on V1,
# where gear kept V1 within microvolts of the reference. KLU stays off: after some step rejections
# it settled on a factorization under which every time point took two to three times the Newton
# iterations, where Sparse 1.3 did not.
SETTINGS = {
    0: {"reltol": 1e-3, "vntol": 1e-5, "abstol": 1e-11, "tmax": 1e-6, "xtrtol": 7, "method": "gear", "klu": False},
    1: {"reltol": 1e-3, "vntol": 1e-5, "abstol": 1e-11, "tmax": 65e-9, "xtrtol": 7, "method": "trap", "klu": False},
}
# the tighter settings that a piece's codes are checked against
REFERENCE = {"reltol": 1e-4, "tmax": 100e-9, "xtrtol": 4, "method": "gear"}

# nodes that a source or an XSPICE bridge drives, which take no .ic
DRIVEN = {"vdd", "refp", "refn", "cm", "cmi", "vddib", "inp_s", "inn_s", "ph1_s", "ph2_s",
          "ph3_s", "ph4_s", "latch_s", "rstn_s", "scan_s", "sel_s",
          "mark1_s", "mark2_s", "mark3_s", "mark4_s", "mark5_s", "mark6_s"}

# The compiled DWA that d_cosim loads, by a name relative to the folder that ngspice runs in:
# ngspice folds the strings of a .model line to lower case, so an absolute path with capitals in
# it (a mktemp folder, say) names a file that does not exist.
VVP = "dwa.vvp"

# the four switches of DAC unit i: P plate to VREFN and VREFP, N plate to VREFN and VREFP
SWITCHES = ("xmpn", "xmpp", "xmnn", "xmnp")


def switch_vector(unit, switch):
    """The rawfile's name of a DAC switch's channel current."""
    kind = "nmos" if switch.endswith("n") else "pmos"
    return f"i(@n.xdut.xint1.xdac{unit}.{switch}.nsg13_lv_{kind}[ids])"


class LoopError(RuntimeError):
    pass


def circuit(header, netlist, root=ROOT):
    """circuit.sp: the models, the cells, the levels above them and the compiled DWA."""
    lines = ["* models and cells of a junrot run", f".include {header}", f".include {netlist}"]
    lines += [f".include {root / 'netlist' / (level + '.sp')}" for level in LEVELS]
    lines.append(f'.model dwa_rtl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10n')
    return "\n".join(lines) + "\n"


def piece_file(name, begin, end, tclk, settings):
    """piece.sp: the times of one piece, which covers begin to end of the run, and the simulator
    settings. tstart is the start of an even clock (PH3 high) relative to the piece's own time 0,
    and may lie before it; a piece that starts after the supply ramp starts from saved state."""
    resume = begin >= TRAMP
    if resume:
        clock = math.floor((begin + tclk / 128 - TRAMP) / tclk / 2) * 2
        tstart = TRAMP + clock * tclk - begin
    elif begin == 0:
        tstart = TRAMP
    else:
        raise LoopError(f"a piece can start at 0 or after the supply ramp, not at {begin:g} s")
    trelease = TRAMP + 2.5 * tclk - tclk / 64 - begin
    options = " ".join(f"{key}={settings[key]!r}" for key in ("reltol", "vntol", "abstol"))
    options += f" method={settings['method']}" + " klu" * bool(settings.get("klu"))
    lines = [f"* piece {name}, from {begin * 1e6:.4f} us to {end * 1e6:.4f} us of the run",
             f".param tclk = {tclk!r}",
             f".param tramp = {TRAMP!r}",
             f".param resume = {int(resume)}",
             f".param tstart = {tstart!r}",
             f".param trelease = {trelease!r}",
             f".options {options}",
             f".csparam tlen = {end - begin!r}",
             f".csparam tmax = {settings['tmax']!r}",
             f".csparam xtrtol = {settings['xtrtol']!r}"]
    return "\n".join(lines) + "\n"


def describe(settings):
    words = [f"reltol {settings['reltol']:g}", f"maximum step {settings['tmax'] * 1e9:g} ns",
             f"xtrtol {settings['xtrtol']}", settings["method"]]
    return ", ".join(words + ["KLU" if settings.get("klu") else "Sparse 1.3"])


def boundaries(tclk, clocks=CLOCKS):
    """Whole-run times at which the pieces start, and the end of the run."""
    times = [0.0]
    clock = FIRST
    while clock < clocks:
        times.append(TRAMP + clock * tclk - tclk / 128)
        clock += PIECE
    times.append(TRAMP + clocks * tclk)
    return times


def read_raw(path):
    """Names, kinds and every point of an ngspice binary rawfile, as a (points, vectors) array."""
    with open(path, "rb") as raw:
        head = b""
        while not head.endswith(b"Binary:\n"):
            chunk = raw.readline()
            if not chunk:
                raise LoopError(f"{path}: no binary section")
            head += chunk
        offset = raw.tell()
    text = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
    except StopIteration:
        raise LoopError(f"{path}: no variable or point count in the header") from None
    start = text.index("Variables:") + 1
    names, kinds = [], []
    for line in text[start:start + count]:
        fields = line.split()
        names.append(fields[1])
        kinds.append(fields[2])
    if points < 2:
        raise LoopError(f"{path}: {points} points")
    values = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, count))
    return names, kinds, values


def node_of(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def state_nodes(names, kinds):
    """{node: column} of every circuit node whose voltage a piece hands on to the next."""
    nodes = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        node = node_of(name)
        if kind != "voltage" or "#" in node or node in DRIVEN or node.startswith("@"):
            continue
        if node.startswith("xdut.xdwa.s") and node.endswith("_a"):
            continue
        nodes[node] = column
    return nodes


def initial_conditions(names, kinds, values):
    """.ic lines for every circuit node of a saved state (one row of values)."""
    lines = []
    for node, column in state_nodes(names, kinds).items():
        value = float(values[column])
        if not np.isfinite(value):
            raise LoopError(f"saved state holds {value} at node {node}")
        lines.append(f".ic v({node})={value!r}")
    if not lines:
        raise LoopError("saved state holds no node voltage")
    return "\n".join(lines) + "\n"


def seam_step(before, after):
    """Largest change of a node voltage across a seam, and its node. before and after are
    {node: volts} at the end of one piece and at the first point of the next."""
    common = sorted(set(before) & set(after))
    if not common:
        raise LoopError("no node in common across the seam")
    node = max(common, key=lambda name: abs(after[name] - before[name]))
    return abs(after[node] - before[node]), node


def both_on_charge(time, first, second, starts):
    """Charge that passes through two switches at once in each window between consecutive starts:
    the smaller of the two channel currents, integrated. Returns the largest window's charge."""
    time = np.asarray(time)
    through = np.minimum(np.abs(np.asarray(first)), np.abs(np.asarray(second)))
    worst = 0.0
    for begin, end in zip(starts, starts[1:]):
        inside = (time >= begin) & (time <= end)
        if inside.sum() >= 2:
            worst = max(worst, float(np.trapezoid(through[inside], time[inside])))
    return worst


PROFILE = {"points": "Accepted timepoints", "rejected": "Rejected timepoints",
           "iterations": "Transient iterations", "load_s": "Transient load time",
           "analysis_s": "Total analysis time (seconds)"}


def profile(log):
    """Time points, rejections, Newton iterations and times of the transient, from 'rusage all'."""
    found = {}
    for key, label in PROFILE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise LoopError(f"the ngspice log lacks '{label}'")
        found[key] = float(match[1])
    return found


def dwa_state(codes):
    """Pointer and selection of the DWA register after the given thermometer codes."""
    pointer, sel = 0, 0
    for bits in codes:
        count = sum(bits)
        window = ((1 << count) - 1) << pointer
        sel = (window | (window >> UNITS)) & ((1 << UNITS) - 1)
        pointer = (pointer + count) % UNITS
    return pointer, sel


def compile_resume(folder, pointer, sel, ph2_high=False, root=ROOT):
    """Compile benches/dwa_resume.sv, the DWA starting from pointer and sel, into folder/VVP."""
    vvp = folder / VVP
    result = subprocess.run(["iverilog", "-g2012", "-s", "dwa_resume",
                             "-P", f"dwa_resume.POINTER={pointer}", "-P", f"dwa_resume.SEL={sel}",
                             "-P", f"dwa_resume.PH2_HIGH={int(ph2_high)}",
                             "-o", str(vvp), str(root / "rtl" / "dwa.sv"),
                             str(root / "benches" / "dwa_resume.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise LoopError("iverilog failed on benches/dwa_resume.sv: " + result.stderr.strip())
    return vvp


class Stopped(LoopError):
    """ngspice gave up on a time step; the rawfile holds the run up to the last accepted point."""


def run_ngspice(folder, deck):
    """Run the committed deck in folder, which holds the files it includes; returns the CPU
    seconds and the log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    stop = re.search(r"timestep too small; time = ([-+0-9.eE]+)", log, re.I)
    if stop:
        failure = Stopped(f"ngspice gave up at {float(stop[1]):.6g} s of the piece; see {folder / 'ngspice.log'}")
        failure.cpu = cpu
        raise failure
    errors = [line for line in log.splitlines() if "error" in line.lower() and "d_cosim" not in line.lower()
              and not line.startswith(("doAnalyses", "tran simulation"))]
    if result.returncode != 0 or errors:
        raise LoopError("ngspice failed: " + "; ".join(errors[:5] or [f"exit {result.returncode}"])
                        + f"; see {folder / 'ngspice.log'}")
    return cpu, log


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


def check_selection(level, sel):
    """The selection lines at the end of a piece must match the selection that the codes give."""
    vdd = level.get("vdd")
    lines = [level.get(f"xdut.sel{i}") for i in range(UNITS)]
    if vdd is None or any(line is None for line in lines):
        raise LoopError("saved state lacks vdd or the selection lines xdut.sel0 to xdut.sel6")
    seen = sum(1 << i for i, line in enumerate(lines) if line > vdd / 2)
    if seen != sel:
        raise LoopError(f"selection lines read {seen:07b} at the end of a piece, the codes give {sel:07b}")


def run_pieces(folder, deck, circuit_text, tclk, settings, clocks=CLOCKS,
               files=("codes.txt", "states.txt", "supplies.txt", "flash.txt"), dac=True, dwa=True,
               report=print):
    """Run the deck in pieces over `clocks` clocks from the end of the supply ramp; writes the joined
    wrdata files into folder and returns the run's totals: cpu_s, points, rejected, iterations,
    splits, the largest seam step and the largest charge through both switches of a DAC plate in
    a clock.

    A piece in which ngspice gives up on a time step is split there: the rest of the piece starts
    from the last accepted point with the same settings, as a piece starts from the one before it.
    No time is simulated twice."""
    times = boundaries(tclk, clocks)
    outputs = {name: [] for name in files}
    totals = {"cpu_s": 0.0, "points": 0.0, "rejected": 0.0, "iterations": 0.0, "splits": 0,
              "seam_mv": 0.0, "dac_both_fc": 0.0}
    state = None
    report(f"{len(times) - 1} pieces of up to {PIECE} clocks")
    for index, (tfrom, tto) in enumerate(zip(times[:-1], times[1:])):
        begin, part = tfrom, 0
        while begin < tto:
            name = f"{index:02d}" + (f"_{part}" if part else "")
            piece = folder / f"piece{name}"
            piece.mkdir(parents=True, exist_ok=True)
            (piece / "circuit.sp").write_text(circuit_text)
            (piece / "piece.sp").write_text(piece_file(name, begin, tto, tclk, settings))
            if state:
                (piece / "state.ic").write_text(state["ic"])
            else:
                (piece / "state.ic").write_text("* the first piece starts from the supply ramp\n")
            if dwa and state:
                compile_resume(piece, state["pointer"], state["sel"], state["ph2_high"])
            elif dwa:
                shutil.copyfile(ROOT / "build" / VVP, piece / VVP)
            stopped = None
            try:
                cpu, log = run_ngspice(piece, deck)
                steps = profile(log)
            except Stopped as failure:
                stopped, cpu = failure, failure.cpu
                steps = profile((piece / "ngspice.log").read_text())
            names, kinds, values = read_raw(piece / "state.raw")
            reached = begin + float(values[-1, 0])
            if stopped is None and reached < tto - (tto - begin) * 1e-5:
                raise LoopError(f"piece {name} ended at {reached:.9g} s of {tto:.9g} s")
            if stopped is not None and reached <= begin + tclk / 1000:
                raise LoopError(f"piece {name} made no progress: {stopped}")
            for file, rows in outputs.items():
                path = piece / file
                if not path.is_file():
                    raise LoopError(f"{path}: missing")
                last = float(rows[-1].split()[0]) if rows else -1.0
                rows.extend(shift_rows(path, begin, last))
                (folder / file).write_text("\n".join(rows) + "\n")
            nodes = state_nodes(names, kinds)
            seam = ""
            if state:
                first = {node: float(values[0, column]) for node, column in nodes.items()}
                step, node = seam_step(state["last"], first)
                totals["seam_mv"] = max(totals["seam_mv"], step * 1e3)
                seam = f", seam step {step * 1e3:.3g} mV at {node}"
            if dac:
                totals["dac_both_fc"] = max(totals["dac_both_fc"], dac_both(names, values, begin, tclk) * 1e15)
            span = (reached - begin) / tclk
            totals["cpu_s"] += cpu
            for key in ("points", "rejected", "iterations"):
                totals[key] += steps[key]
            report(f"piece {name}: {begin * 1e6:.2f} to {reached * 1e6:.2f} us at {describe(settings)}: "
                   f"{cpu:.1f} s of CPU, {steps['points'] / span:.0f} points, {steps['rejected'] / span:.0f} "
                   f"rejected and {steps['iterations'] / span:.0f} iterations a clock{seam}")
            if stopped is not None:
                totals["splits"] += 1
                report(f"piece {name}: {stopped}; the piece goes on from {reached * 1e6:.4f} us")
            if reached < times[-1] * (1 - 1e-9):
                pointer, sel, high = 0, 0, False
                if dwa:
                    edges, codes = codes_so_far(folder / "codes.txt")
                    level = {node_of(key): float(values[-1, i]) for i, key in enumerate(names)}
                    if stopped is None:
                        pointer, sel = dwa_state(codes)
                        check_selection(level, sel)
                    else:
                        pointer, sel, high = resume_state(edges, codes, level, reached)
                state = {"ic": initial_conditions(names, kinds, values[-1]), "pointer": pointer, "sel": sel,
                         "ph2_high": high,
                         "last": {node: float(values[-1, column]) for node, column in nodes.items()}}
            del values
            (piece / "state.raw").unlink()
            begin = tto if stopped is None else reached
            part += 1
    return totals


def codes_so_far(path):
    """PH2 edges and codes after the release of RSTN; none while RSTN is still low."""
    time, vectors = measure.read_wrdata(path, len(measure.CODE_VECTORS))
    vdd, _, rstn = vectors[:3]
    if not measure.rising_crossings(time, rstn, vdd):
        return [], []
    edges, codes, _ = measure.read_codes(time, vectors)
    return edges, codes


def resume_state(edges, codes, level, reached):
    """Pointer, selection and PH2 level that the DWA of a piece going on from `reached` starts with.
    A PH2 edge whose pin has just risen while P2 has not is left to the register to take."""
    if "vdd" not in level or "xdut.p2" not in level:
        raise LoopError("saved state lacks vdd or xdut.p2")
    high = level["xdut.p2"] > level["vdd"] / 2
    pending = bool(edges) and not high and reached - edges[-1] < 2e-9
    pointer, sel = dwa_state(codes[:len(codes) - pending])
    return pointer, sel, high


def dac_both(names, values, begin, tclk):
    """Largest charge through both switches of one DAC plate within a clock of a piece."""
    column = {name: i for i, name in enumerate(names)}
    first_clock = TRAMP + math.ceil((begin - TRAMP) / tclk - 1e-9) * tclk - begin if begin else TRAMP
    end = float(values[-1, 0])
    starts = [first_clock + k * tclk for k in range(int((end - first_clock) / tclk) + 1)]
    starts = [0.0] * (first_clock > 0) + starts + [end]
    worst = 0.0
    for unit in range(UNITS):
        for pair in (SWITCHES[:2], SWITCHES[2:]):
            try:
                first, second = (values[:, column[switch_vector(unit, switch)]] for switch in pair)
            except KeyError as missing:
                raise LoopError(f"the rawfile lacks {missing}") from None
            worst = max(worst, both_on_charge(values[:, 0], first, second, starts))
    return worst


def mos_count(netlist, root=ROOT):
    paths = [Path(netlist)] + [root / "netlist" / f"{level}.sp" for level in LEVELS] + [spice.STDCELLS]
    return mos.count([path.read_text() for path in paths])


def phase_ends(path):
    """Differential V1 and V2 5 ns before each fall of PH1, from a states.txt."""
    time, (vdd, ph1, _, _, _, v1p, v1n, v2p, v2n) = measure.read_wrdata(path, len(measure.STATE_VECTORS))
    ends = [edge - 5e-9 for edge in measure.falling_crossings(time, ph1, vdd)]
    return [(measure.value_at(time, v1p, t) - measure.value_at(time, v1n, t),
             measure.value_at(time, v2p, t) - measure.value_at(time, v2n, t)) for t in ends]


def decision_margins(path):
    """For each rise of LATCH, its time and the comparator input (YP - YN) less each comparator's
    threshold (TAPk - TAP(6-k)) 2 ns before it, in volts, T0 first."""
    time, (vdd, latch, yp, yn, *taps) = measure.read_wrdata(path, 11)
    found = []
    for edge in measure.rising_crossings(time, latch, vdd):
        t = edge - 2e-9
        y = measure.value_at(time, yp, t) - measure.value_at(time, yn, t)
        levels = [measure.value_at(time, tap, t) for tap in taps]
        found.append((edge, [y - (levels[k] - levels[6 - k]) for k in range(7)]))
    return found


def compare(folder, reference):
    """Codes and phase-end integrator outputs of a run against a run at the reference settings."""
    runs = []
    for where in (folder, reference):
        time, vectors = measure.read_wrdata(where / "codes.txt", len(measure.CODE_VECTORS))
        edges, codes, _ = measure.read_codes(time, vectors)
        runs.append((edges, codes, phase_ends(where / "states.txt")))
    (_, codes, ends), (reference_edges, reference_codes, reference_ends) = runs
    count = min(len(codes), len(reference_codes))
    if count == 0 or len(codes) != len(reference_codes) or len(ends) != len(reference_ends):
        raise LoopError(f"the runs hold {len(codes)} and {len(reference_codes)} codes, "
                        f"{len(ends)} and {len(reference_ends)} phase ends")
    differ = [i for i, (a, b) in enumerate(zip(codes, reference_codes)) if a != b]
    found = {}
    if differ:
        # the first code that differs, and how far the reference's comparator inputs lay from the
        # thresholds of the comparators that decided differently
        first = differ[0]
        decisions = [margins for edge, margins in decision_margins(reference / "flash.txt")
                     if edge < reference_edges[first]]
        if not decisions:
            raise LoopError(f"no rise of LATCH before code {first} of {reference}")
        lines = [k for k in range(7) if codes[first][k] != reference_codes[first][k]]
        found["first_differ"] = first
        found["first_differ_margin_mv"] = min(abs(decisions[-1][k]) for k in lines) * 1e3
    return {**found, "codes_compared": count,
            "codes_differ": len(differ),
            "v1_diff_mv": max(abs(a[0] - b[0]) for a, b in zip(ends, reference_ends)) * 1e3,
            "v2_diff_mv": max(abs(a[1] - b[1]) for a, b in zip(ends, reference_ends)) * 1e3}


def agreement(folder, scan, vdiff, mean_mv):
    """The model's mean code at the same point, with parameters from its own block runs at this corner."""
    from junrot import model, parameters

    start = parameters.children_cpu()
    block = parameters.block_parameters(folder / "blocks", scan, noise=False)
    run = model.build(folder / "model")
    model_mv = model.mean_code(run, folder / "model", block, scan, vdiff) * 1e3
    return {"model_mean_mv": model_mv, "agree_mv": model_mv - mean_mv,
            "model_cpu_s": parameters.children_cpu() - start}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m junrot.loop", description=__doc__.splitlines()[0])
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks after the ramp, default %(default)s")
    parser.add_argument("--reference", action="store_true",
                        help=f"run again at reltol {REFERENCE['reltol']:g}, {REFERENCE['method']}, xtrtol "
                             f"{REFERENCE['xtrtol']} and at most {REFERENCE['tmax'] * 1e9:g} ns a step, and "
                             f"compare the codes and the integrator outputs of the two runs")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change one of the settings, for a study of their cost (" + ", ".join(SETTINGS[0]) + ")")
    return parser.parse_args(argv)


def changed(settings, pairs):
    """settings with the NAME=VALUE pairs of --set applied; numbers stay numbers."""
    settings = dict(settings)
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name not in settings or not value:
            raise LoopError(f"--set {pair}: expected one of {', '.join(settings)} with a value")
        kind = type(settings[name])
        settings[name] = value.lower() in ("1", "true", "yes") if kind is bool else kind(value) \
            if kind is not float else float(value)
    return settings


def report_totals(totals, clocks, prefix=""):
    print(f"{prefix}cpu_s = {totals['cpu_s']:.1f}")
    print(f"{prefix}cpu_s_clock = {totals['cpu_s'] / clocks:.3f}")
    print(f"{prefix}points_clock = {totals['points'] / clocks:.1f}")
    print(f"{prefix}rejected_clock = {totals['rejected'] / clocks:.1f}")
    print(f"{prefix}iterations_clock = {totals['iterations'] / clocks:.1f}")
    print(f"{prefix}splits = {totals['splits']}")
    print(f"{prefix}seam_mv = {totals['seam_mv']:.4g}")
    print(f"{prefix}dac_both_fc = {totals['dac_both_fc']:.4g}")


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        vdiff = float(env["SIGNOFF_VDIFF"])
        scan = float(env["SIGNOFF_SCAN"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set; run this through signoff")
    try:
        settings = changed(SETTINGS[int(scan > 0.5)], args.set)
    except (LoopError, ValueError) as failure:
        sys.exit(f"loop: {failure}")
    deck, circuit_text, tclk = ROOT / "benches" / "loop.sp", circuit(header, netlist), tclk_of(scan)

    def show(line):
        print(line, flush=True)

    try:
        counts = mos_count(netlist)
        totals = run_pieces(folder, deck, circuit_text, tclk, settings, args.clocks, report=show)
        end = TRAMP + args.clocks * tclk
        _, codes = codes_so_far(folder / "codes.txt")
        if not codes:
            raise LoopError("no code after the release of RSTN")
        states, faults = measure.state_figures(folder / "states.txt", vdiff, sum(codes[0]), end)
        figures = {}
        if args.clocks >= CLOCKS:
            figures, _ = measure.measure(folder / "codes.txt", folder / "supplies.txt", vdiff, tclk, end)
        if args.reference:
            tight = dict(settings, **REFERENCE)
            tight["tmax"] = min(REFERENCE["tmax"], settings["tmax"])
            (folder / "reference").mkdir(exist_ok=True)
            reference = run_pieces(folder / "reference", deck, circuit_text, tclk, tight, args.clocks,
                                   report=show)
            figures.update(compare(folder, folder / "reference"))
            if args.clocks >= CLOCKS:
                tight_figures, _ = measure.measure(folder / "reference" / "codes.txt",
                                                   folder / "reference" / "supplies.txt", vdiff, tclk, end)
                figures["reference_mean_mv"] = tight_figures["mean_mv"]
                figures["mean_vs_reference_mv"] = figures["mean_mv"] - tight_figures["mean_mv"]
        elif args.clocks >= CLOCKS:
            figures.update(agreement(folder, scan > 0.5, vdiff, figures["mean_mv"]))
    except (LoopError, mos.NetlistError, measure.MeasureError, OSError, ValueError, RuntimeError) as failure:
        sys.exit(f"loop: {failure}")
    report_totals(totals, args.clocks)
    if args.reference:
        report_totals(reference, args.clocks, "reference_")
    for name, value in counts.items():
        print(f"mos_{name} = {value}")
    for name, value in states.items():
        print(f"{name} = {value:.6g}")
    if faults:
        sys.exit("loop: figures refused: " + "; ".join(faults))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
