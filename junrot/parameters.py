"""Block parameters of the real-number model, from short block runs at the corner of the run that uses them."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from junrot import flash, loop, measure, settle, spice

ROOT = loop.ROOT
BENCHES = ROOT / "benches"

# OTA1 gain curve: the rising ramp of ota1_network runs from clock 24 to clock 40, sampled late in
# phase 1 of each clock, in windows two clocks wide as ota1_dc takes them. The sample of clock 40
# comes after the ramp current stops, when the OTA's input drops the share that drove that current,
# so it is left out.
RAMP_CLOCKS = range(24, 40)
SAMPLE = 7 / 16
GAIN_WINDOW = 2
SWING = 0.2
GAIN_POINTS = 9
CM_CLOCK = 15
CM_LIMIT = 20e-3
CMC_LIMIT = 3e-3

# noise band of the noise row, and how far our own integral may lie from ngspice's
BAND = (0.1, 18.75)
BAND_AGREEMENT = 0.05

# Integrator 1 is measured in clock SETTLE_CLOCK after the supply ramp, its fourth full DAC step:
# RSTN rises RELEASE_CLOCKS after the ramp, two clocks earlier than in the settle bench, since the
# clocks before the measured one only have to bring the common modes to rest. They run at the
# loop's settings with at most an eighth of a clock a step. Against a release after 2.5 clocks and
# the sixth clock at a fiftieth of a clock a step, at tt, the time constant and the slew rate moved
# by 1 % at most at either speed, and the output common mode at the end of the measured phase was
# 4 to 5 mV from VCM. The second full step after the release came out 11 % faster in scan, while
# the common mode was still 14 mV off. The measured phase runs twice from the same state at the
# settle bench's settings, once at the speed and once with phases STRETCH times longer for the
# settled step.
SETTLE_CLOCK = 4
STRETCH = 8
APPROACH_STEPS = 8
RELEASE_CLOCKS = 0.5
# share of the step over which the slew rate is taken, and the error range of the tail fit
SLEW_SPAN = (0.1, 0.9)
TAIL_START = 0.1
TAIL_FLOOR = 1e-3
RESAMPLE = 10000

# Flash: each comparator's bracket starts one threshold step wide around its design trip point, and
# each bisection tests every comparator once, so two bisections leave a bracket of a quarter step
# (+-21.4 mV of U). A trip point beyond its first bracket fails the run rather than being pinned to
# the bracket's end. The stages run at reltol 1e-3, which halved their CPU and moved no decision
# in a trial at tt against 1e-4. Trapezoidal integration moved one marginal decision in that trial,
# so it stays a rerun setting only, as in the flash bench.
FLASH_BISECTIONS = 2
FLASH_ATTEMPTS = [(scale, options if "reltol" in options else options + " reltol=1e-3")
                  for scale, options in flash.ATTEMPTS]

UNIT_SIDE_UM = 7.0
MISMATCH_LIBRARY = "capacitors_mod_mismatch.lib"


# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|interrupted due to error|simulation\(s\) aborted|timestep too small|"
                     r"no such command|undefined parameter|unable to open|is not a valid .* line", re.I)


class ParameterError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, deck):
    """Run a committed deck with folder as its working directory; returns the log."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise ParameterError(f"ngspice failed in {folder}: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    return log


def echoed(log, name):
    """The number that a deck echoed as `name = value`."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not match:
        raise ParameterError(f"the ngspice log lacks '{name} = ...'")
    try:
        value = float(match[1])
    except ValueError:
        raise ParameterError(f"'{name} = {match[1]}' in the ngspice log is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"'{name}' in the ngspice log is {value}")
    return value


def prepare(folder, header, netlist, scan):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.sp").write_text(f"* models and cells\n.include {header}\n.include {netlist}\n")
    (folder / "speed.sp").write_text(f".param scan = {1 if scan else 0}\n")


# OTA1

def gain_curve(time, vectors, tclk, cmc_op):
    """[[vout, gain]] along the rising ramp, from the wrdata of outp, outn, sump, sumn and cmc."""
    outp, outn, sump, sumn, cmc = vectors
    if time[-1] < (RAMP_CLOCKS[-1] + SAMPLE) * tclk:
        raise ParameterError(f"the ramp record ends at {time[-1]:.4g} s, before its last sample")

    def at(values, clock):
        return measure.value_at(time, values, (clock + SAMPLE) * tclk)

    start_cm = (at(outp, CM_CLOCK) + at(outn, CM_CLOCK)) / 2 - 0.6
    if abs(start_cm) > CM_LIMIT:
        raise ParameterError(f"the output common mode starts {start_cm * 1e3:.1f} mV from VCM")
    if abs(at(cmc, CM_CLOCK) - cmc_op) > CMC_LIMIT:
        raise ParameterError(f"CMC lies {(at(cmc, CM_CLOCK) - cmc_op) * 1e3:.2f} mV from the servo's "
                             "operating point, so the clocked state is not converged")
    vod = [at(outp, k) - at(outn, k) for k in RAMP_CLOCKS]
    vid = [at(sump, k) - at(sumn, k) for k in RAMP_CLOCKS]
    curve = []
    for i in range(len(vod) - GAIN_WINDOW):
        j = i + GAIN_WINDOW
        if vid[j] == vid[i]:
            raise ParameterError(f"no input change between ramp samples {i} and {j}")
        curve.append([(vod[i] + vod[j]) / 2, (vod[j] - vod[i]) / (vid[j] - vid[i])])
    check_gain_curve(curve, vod[0], vod[-1])
    return curve


def check_gain_curve(curve, first, last):
    """Each point is the slope across a window, placed at its middle; as in ota1_dc, the windows
    together must span the whole swing, from `first` to `last` of the sampled output."""
    inside = [gain for vout, gain in curve if abs(vout) <= SWING]
    if len(inside) < GAIN_POINTS:
        raise ParameterError(f"{len(inside)} gain points within +-{SWING} V of output, need {GAIN_POINTS}")
    if first > -SWING or last < SWING:
        raise ParameterError(f"the ramp spans {first:.3f} to {last:.3f} V, not +-{SWING} V")
    outputs = [vout for vout, _ in curve]
    if any(gain <= 0 for gain in inside):
        raise ParameterError("a gain point within the swing is not positive")
    if any(b <= a for a, b in zip(outputs, outputs[1:])):
        raise ParameterError("the output does not rise along the ramp")


def ota1_gain(folder, header, netlist, scan):
    prepare(folder, header, netlist, scan)
    log = run_deck(folder, BENCHES / "ota1_ramp.sp")
    time, vectors = measure.read_wrdata(folder / "ota1_ramp.txt", 5)
    return gain_curve(time, vectors, echoed(log, "tclk"), echoed(log, "cmc_op"))


def read_noise(path):
    """[[f, psd]] from the wrdata of inoise_spectrum, which ngspice gives in V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ParameterError(f"{path}: line {number}: {len(fields)} columns, expected 2")
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise ParameterError(f"{path}: line {number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(density) and density > 0 and frequency > 0):
            raise ParameterError(f"{path}: line {number}: density {density} at {frequency} Hz")
        if rows and frequency <= rows[-1][0]:
            raise ParameterError(f"{path}: line {number}: frequency does not rise")
        rows.append([frequency, density ** 2])
    if len(rows) < 2:
        raise ParameterError(f"{path}: fewer than two frequencies")
    return rows


def integrate_psd(curve, low, high):
    """RMS of a density given at log-spaced points, between low and high, with the density
    interpolated as a power law between points (exact for 1/f and white noise)."""
    frequency = np.array([f for f, _ in curve])
    psd = np.array([p for _, p in curve])
    if low < frequency[0] or high > frequency[-1] or high <= low:
        raise ParameterError(f"band {low:g} to {high:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    log_psd = np.interp(np.log(edges), np.log(frequency), np.log(psd))
    total = 0.0
    for f0, f1, l0, l1 in zip(edges, edges[1:], log_psd, log_psd[1:]):
        slope = (l1 - l0) / math.log(f1 / f0)
        p0 = math.exp(l0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def ota1_noise(folder, header, netlist):
    """Density at the precision bias, and its integral over the band of the noise row, which must
    agree with ngspice's own."""
    prepare(folder, header, netlist, scan=False)
    log = run_deck(folder, BENCHES / "ota1_noise.sp")
    curve = read_noise(folder / "ota1_noise.txt")
    ours = integrate_psd(curve, *BAND)
    theirs = echoed(log, "band_vrms")
    if abs(ours - theirs) > BAND_AGREEMENT * theirs:
        raise ParameterError(f"the density integrates to {ours * 1e6:.3f} uVrms over {BAND[0]} to "
                             f"{BAND[1]} Hz where ngspice gives {theirs * 1e6:.3f} uVrms")
    return curve, ours


# integrator 1

def continuation(name, tclk, clock, length, settings, offset=0.0):
    """piece.sp of a run that goes on from the saved state T/128 before clock `clock` (counted from
    the end of the supply ramp), with the period tclk, which may differ from the period of the
    run that saved it. A part that starts `offset` into that run covers the rest of `length`."""
    tstart = tclk / 128 - (clock % 2) * tclk - offset
    options = " ".join(f"{key}={settings[key]!r}" for key in ("reltol", "vntol", "abstol"))
    options += f" method={settings['method']}"
    lines = [f"* {name}: clock {clock} from its saved state, from {offset * 1e6:.4f} us on",
             f".param tclk = {tclk!r}",
             f".param tramp = {loop.TRAMP!r}",
             ".param resume = 1",
             f".param tstart = {tstart!r}",
             f".param trelease = {-tclk!r}",
             f".options {options}",
             f".csparam tlen = {length - offset!r}",
             f".csparam tmax = {settings['tmax']!r}",
             f".csparam xtrtol = {settings['xtrtol']!r}"]
    return "\n".join(lines) + "\n"


def settle_run(folder, circuit_text, piece_of, state, length):
    """Run settle.sp over `length` from `state` (.ic lines); piece_of(offset) gives the piece.sp of
    a part that starts `offset` into the run. A part in which ngspice gives up on a time step is
    followed by one from its last accepted point, as the loop bench does. Writes the joined
    settle.txt into folder and returns the .ic lines of the end state and the number of splits."""
    rows, offset, part = [], 0.0, 0
    while True:
        where = folder / f"part{part}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "circuit.sp").write_text(circuit_text)
        (where / "piece.sp").write_text(piece_of(offset))
        (where / "state.ic").write_text(state)
        stopped = None
        try:
            loop.run_ngspice(where, BENCHES / "settle.sp")
        except loop.Stopped as failure:
            stopped = failure
        except loop.LoopError as failure:
            raise ParameterError(f"settling run: {failure}") from None
        names, kinds, values = loop.read_raw(where / "state.raw")
        reached = offset + float(values[-1, 0])
        rows += loop.shift_rows(where / "settle.txt", offset, float(rows[-1].split()[0]) if rows else -1.0)
        state = loop.initial_conditions(names, kinds, values[-1])
        del values
        (where / "state.raw").unlink()
        if stopped is None:
            if reached < length * (1 - 1e-5):
                raise ParameterError(f"settling run in {where} ended at {reached:.6g} s of {length:.6g} s")
            break
        if reached - offset < length * 1e-4:
            raise ParameterError(f"settling run made no progress: {stopped}")
        offset, part = reached, part + 1
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")
    return state, part


def phase_one(path):
    """Time from the rise of PH1, differential V1 and the phase's length, over the first phase 1 of
    a settle.txt record, from settle.BEFORE_EDGE before PH1 rises to as long before it falls."""
    time, (vdd, ph1, v1p, v1n) = measure.read_wrdata(path, 4)
    rises = measure.rising_crossings(time, ph1, vdd)
    if not rises:
        raise ParameterError(f"{path}: PH1 never rises")
    falls = measure.falling_crossings(time, ph1, vdd, rises[0])
    if not falls:
        raise ParameterError(f"{path}: PH1 never falls")
    begin, end = rises[0] - settle.BEFORE_EDGE, falls[0] - settle.BEFORE_EDGE
    inside = [i for i, t in enumerate(time) if begin < t < end]
    times = [begin] + [time[i] for i in inside] + [end]
    v1 = [measure.value_at(time, v1p, t) - measure.value_at(time, v1n, t) for t in times]
    return np.array(times) - rises[0], np.array(v1), falls[0] - rises[0]


def settling_figures(times, v1, settled_step):
    """Slew rate and tail time constant of a step that settles to v1[0] + settled_step.

    The slew rate is the steepest slope between SLEW_SPAN of the step, over windows of a
    thousandth of the phase; the time constant comes from a straight line through the log of the
    remaining error from TAIL_START down to the larger of TAIL_FLOOR and three times the error
    that is left at the end.
    """
    if abs(settled_step) < 1e-3:
        raise ParameterError(f"the settled step is only {settled_step * 1e3:.3f} mV, so no DAC step was taken")
    grid = np.linspace(times[0], times[-1], RESAMPLE)
    share = (np.interp(grid, times, v1) - v1[0]) / settled_step
    remaining = 1 - share
    window = RESAMPLE // 1000
    slopes = (share[window:] - share[:-window]) / (grid[window:] - grid[:-window])
    middle = (share[:-window] + share[window:]) / 2
    usable = (middle >= SLEW_SPAN[0]) & (middle <= SLEW_SPAN[1])
    if not usable.any():
        raise ParameterError(f"V1 never moves through {SLEW_SPAN[0]:.0%} to {SLEW_SPAN[1]:.0%} of its step")
    slew = float(np.max(slopes[usable])) * abs(settled_step)

    floor = max(TAIL_FLOOR, 3 * abs(remaining[-1]))
    start = int(np.argmax(remaining <= TAIL_START))
    if remaining[start] > TAIL_START:
        raise ParameterError(f"V1 never comes within {TAIL_START:.0%} of its step")
    below = np.flatnonzero(remaining[start:] <= floor)
    stop = start + (int(below[0]) if below.size else len(remaining) - start)
    tail = slice(start, stop)
    if stop - start < 5 or np.any(remaining[tail] <= 0):
        raise ParameterError(f"the tail from {TAIL_START:.0%} to {floor:.2%} of the step holds "
                             f"{stop - start} samples or crosses the settled value")
    slope = np.polyfit(grid[tail], np.log(remaining[tail]), 1)[0]
    if slope >= 0:
        raise ParameterError("the error of V1 does not fall along the tail")
    return slew, -1 / slope


def integrator1_settling(folder, header, netlist, scan):
    """Slew rate and time constant of V1 in phase 1 after a full DAC step, the error left at the
    end of phase 1 against the same step with phases STRETCH times longer, and phase 1's length."""
    circuit_text = settle.circuit(header, netlist, scan=scan)
    tclk = loop.tclk_of(scan)
    folder.mkdir(parents=True, exist_ok=True)

    approach = dict(loop.SETTINGS[int(bool(scan))], tmax=tclk / APPROACH_STEPS)
    end = loop.TRAMP + SETTLE_CLOCK * tclk - tclk / 128

    def approach_piece(offset):
        try:
            text = loop.piece_file("approach", offset, end, tclk, approach)
        except loop.LoopError as failure:
            raise ParameterError(f"the approach stopped in the supply ramp: {failure}") from None
        release = loop.TRAMP + RELEASE_CLOCKS * tclk - tclk / 64 - offset
        return re.sub(r"(?m)^\.param trelease = .*$", f".param trelease = {release!r}", text, count=1)

    state, splits = settle_run(folder / "approach", circuit_text, approach_piece, "* from the supply ramp\n", end)

    found = {}
    for label, period in (("fast", tclk), ("settled", STRETCH * tclk)):
        settings = settle.settings(period)
        length = period / 128 + period / 2
        _, more = settle_run(folder / label, circuit_text,
                             lambda offset: continuation(label, period, SETTLE_CLOCK, length, settings, offset),
                             state, length)
        splits += more
        found[label] = phase_one(folder / label / "settle.txt")
    _, v1, phase = found["fast"]
    settled_times, settled_v1, _ = found["settled"]
    fast_step, settled_step = v1[-1] - v1[0], settled_v1[-1] - settled_v1[0]
    error = settle.settling_error([fast_step], [settled_step])
    # the slow run holds the same step to its end, so its slew and tail are fitted even where the
    # fast phase ends before V1 comes near its final value
    slew, tau = settling_figures(settled_times, settled_v1, settled_step)
    return {"settle_tau_s": tau, "settle_slew_v_per_s": slew, "settle_error_pct": error, "phase_s": phase,
            "settle_step_v": settled_step}, splits


# flash

def trip_points(folder, header, netlist, scan):
    """Trip points of the seven comparators on U, and the half width of their last brackets."""
    stages = flash.Stages(folder, header, netlist, scan, FLASH_ATTEMPTS)
    lows = {m: flash.DESIGN[m] - flash.STEP / 2 for m in range(7)}
    try:
        trips, _, _, _ = flash.search(stages, lows, flash.STEP, FLASH_BISECTIONS)
    except flash.FlashError as failure:
        raise ParameterError(f"flash search: {failure}") from None
    resolution = flash.STEP / 2 ** FLASH_BISECTIONS / 2
    return [trips[m] for m in range(7)], check_brackets(trips, resolution)


def check_brackets(trips, resolution):
    """The bisections never leave a comparator's first bracket, so a trip point found in the last
    bracket at either end may lie beyond it."""
    for m, trip in trips.items():
        if abs(trip - flash.DESIGN[m]) > flash.STEP / 2 - resolution * 1.001:
            raise ParameterError(f"comparator {m} trips at the end of its bracket ({trip * 1e3:.1f} mV of U "
                                 f"against {flash.DESIGN[m] * 1e3:.1f} mV), so its trip point lies beyond it")
    return resolution


# unit capacitor

def unit_mismatch(models=spice.MODELS, side_um=UNIT_SIDE_UM):
    """Sigma of one cap_cmim unit's capacitance, in percent, from the kit's mismatch library.

    The library draws cap_carea_mm = agauss(1, A, N) for each instance and scales the capacitor
    by 1 + (cap_carea_mm - 1)/sqrt(area in um2), so the sigma is A/N/sqrt(area).
    """
    path = Path(models) / MISMATCH_LIBRARY
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    text = path.read_text()
    block = re.search(r"(?ims)^\.subckt\s+cap_cmim\b(.*?)^\.ends", text)
    if not block:
        raise ParameterError(f"{path}: no subcircuit cap_cmim")
    body = block[1]
    draw = re.search(r"(?im)^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,]+?)\s*,\s*(.+?)\)'\s*$", body)
    if not draw:
        raise ParameterError(f"{path}: cap_cmim draws no cap_carea_mm = agauss(1, ...)")
    spread = number(draw[1], path)
    sigmas = draw[2].strip()
    switch = re.fullmatch(r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*([^)\s]+)\s*\)", sigmas)
    if switch:
        enabled = re.search(r"(?im)^\.param\s+mm_ok\s*=\s*(\S+)", body)
        if not enabled or number(enabled[1], path) != 1:
            raise ParameterError(f"{path}: cap_cmim's mismatch is switched off (mm_ok)")
        sigmas = switch[1]
    sigmas = number(sigmas, path)
    if sigmas <= 0:
        raise ParameterError(f"{path}: agauss of cap_carea_mm has {sigmas} sigmas")
    scales = re.findall(r"scale\s*=\s*'\(\s*1\s*\+\s*\(\s*cap_carea_mm\s*-\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*\)'",
                        body, re.I)
    capacitors = re.findall(r"(?im)^\s*C\w*\s+\S+\s+\S+\s+cmim_core\b", body)
    if not capacitors or len(scales) != len(capacitors):
        raise ParameterError(f"{path}: cap_cmim's capacitor is not scaled by "
                             "1 + (cap_carea_mm - 1)/sqrt(l*w*1e12)")
    return spread / sigmas / math.sqrt(side_um * side_um) * 100


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{path}: '{text}' is not finite")
    return value


def block_parameters(folder, scan, noise) -> dict:
    """Parameters of the model at the corner that the environment names, from runs in `folder`."""
    env = os.environ
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise ParameterError(f"{missing} is not set; run this through signoff") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    speed = "scan" if scan else "precision"
    result, runs = {}, []
    first = children_cpu()

    def part(name, work):
        before = children_cpu()
        value = work()
        runs.append(f"{name}: {children_cpu() - before:.1f} s")
        return value

    result["ota1_gain"] = part(f"ota1_ramp.sp, {speed} bias",
                               lambda: ota1_gain(folder / "ota1_gain", header, netlist, scan))
    if noise:
        curve, band = part("ota1_noise.sp, precision bias",
                           lambda: ota1_noise(folder / "ota1_noise", header, netlist))
        result["ota1_noise"] = curve
        result["ota1_noise_uvrms"] = band * 1e6
    figures, splits = part(f"settle.sp, clock {SETTLE_CLOCK} at {speed} and {STRETCH} times slower",
                           lambda: integrator1_settling(folder / "settle", header, netlist, scan))
    result.update(figures)
    if splits:
        runs.append(f"settle.sp went on after {splits} stops with 'timestep too small'")
    trips, resolution = part(f"flash.sp, {FLASH_BISECTIONS} bisections at {speed}",
                             lambda: trip_points(folder / "flash", header, netlist, scan))
    result["trip_points_v"] = trips
    result["trip_resolution_v"] = resolution
    result["unit_mismatch_pct"] = unit_mismatch()
    result["cpu_s"] = children_cpu() - first
    result["runs"] = runs
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m junrot.parameters", description=__doc__.splitlines()[0])
    parser.add_argument("--scan", action="store_true",
                        help="scan speed; otherwise SIGNOFF_SCAN decides, and precision when it is not set")
    parser.add_argument("--noise", action="store_true",
                        help="OTA1's noise density; otherwise only at precision speed")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        scan = args.scan or float(env.get("SIGNOFF_SCAN", "0")) > 0.5
    except KeyError as missing:
        sys.exit(f"parameters: {missing} is not set; run this through signoff")
    except ValueError:
        sys.exit(f"parameters: SIGNOFF_SCAN is {env['SIGNOFF_SCAN']!r}, not a number")
    try:
        found = block_parameters(folder, scan, args.noise or not scan)
    except (ParameterError, measure.MeasureError, loop.LoopError, OSError, ValueError) as failure:
        sys.exit(f"parameters: {failure}")
    (folder / "params.json").write_text(json.dumps(found, indent=1) + "\n")
    for name, value in found.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    for line in found["runs"]:
        print(f"run {line}")


if __name__ == "__main__":
    main()
