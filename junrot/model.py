"""Real-number model of the loop: its settings from block runs at the corner, its runs, and the model bench.

Run by signoff as the command bench `model`. It simulates the blocks through the corner's header and
netlist (junrot.parameters), builds model/*.sv with rtl/dwa.sv, and prints the input-referred
noise at precision speed and the DC INL over 33 levels at the speed it is run at.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from junrot import decimate, linearity, loop, measure, parameters


ROOT = Path(__file__).resolve().parent.parent
# the package of parameter lookups comes before the modules that import it
PACKAGE = ROOT / "model" / "parameters.sv"
SOURCES = [PACKAGE] + sorted(set((ROOT / "model").glob("*.sv")) - {PACKAGE}) + [ROOT / "rtl" / "dwa.sv"]

UNITS = 7
CU = 74.6e-15                  # one 7 um x 7 um cap_cmim
CS = UNITS * CU                # one input or DAC array, each side
CP_RATIO = 0.05                # summing-node parasitic over Cf1: OTA1's input pair and the wiring, about 200 fF
A2_GAIN = 1000.0               # OTA2's DC gain, 60 dB
A2_TAU = 250e-9                # integrator 2's time constant at the row's limit
ADDER_GAIN = 0.73              # Y over (U + 2 V2)/3 with the comparators' load
COMPARATOR_SIGMA = 10e-3       # comparator offset at its inputs, the comparator_offset row's limit
BOLTZMANN = 1.380649e-23

BAND = (0.1, 18.75)
NOISE_INPUT = 0.1              # a DC cell reading, clear of the idle tones around 0 V
NOISE_SEED = 20261224
MISMATCH_SEED = 7
INL_SPAN = 0.56                # 93 % of full scale, where V2 stays inside OTA2's swing
INL_LEVELS = 33
INL_SKIP = 4                   # sinc3 outputs dropped while the loop and the filter settle
INL_OUTPUTS = 24


class ModelError(RuntimeError):
    pass


def osr(scan):
    return 64 if scan else 256


def settings(block, scan, mismatch=False):
    """The model's plusargs from block parameters; with mismatch, one fixed draw of unit errors and
    comparator offsets."""
    phase = block["phase_s"]
    values = {
        # the settling run's full DAC step is 0.6 V of D, which the drawn arrays turn into a1 0.6 V on V1
        "i1_a1": abs(block["settle_step_v"]) / 0.6,
        "i1_cs": 1 / 8,
        "i1_cp": CP_RATIO,
        "i1_tau": block["settle_tau_s"],
        "i1_slew": block["settle_slew_v_per_s"],
        "i1_t1": phase,
        "i1_t2": phase,
        "i1_points": len(block["ota1_gain"]),
        "i2_a2": 2.0,
        "i2_gain": A2_GAIN,
        "i2_tau": A2_TAU,
        "i2_t1": phase,
        "fl_gain": ADDER_GAIN,
        "dac_vref": 0.6,
    }
    for k, (volts, gain) in enumerate(sorted(block["ota1_gain"])):
        values[f"i1_gain_v{k}"] = volts
        values[f"i1_gain{k}"] = gain
    trips = block["trip_points_v"]
    if len(trips) != UNITS:
        raise ModelError(f"{len(trips)} trip points, need {UNITS}")
    rng = np.random.default_rng(MISMATCH_SEED)
    unit_sigma = block["unit_mismatch_pct"] / 100
    for k in range(UNITS):
        values[f"fl_trip{k}"] = trips[k]
        # P and N units each draw their own error; the differential level sees their mean
        values[f"fl_offset{k}"] = rng.normal(0, COMPARATOR_SIGMA) if mismatch else 0.0
        values[f"dac_error{k}"] = rng.normal(0, unit_sigma, 2).mean() if mismatch else 0.0
    return values


def plusargs(values):
    return [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in values.items()]


def build(folder, simulator="icarus"):
    """Compiles the model in folder; returns the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        target = folder / "model.vvp"
        command = ["iverilog", "-g2012", "-o", str(target)] + sources
        run = ["vvp", "-n", str(target)]
    elif simulator == "verilator":
        # -O3 is Verilator's own optimisation; no machine-specific code generation
        target = folder / "obj" / "Vbench"
        command = ["verilator", "--binary", "-j", "1", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", "bench", "-Mdir", str(folder / "obj")] + sources
        run = [str(target)]
    else:
        raise ModelError(f"no simulator {simulator}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"{command[0]} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return run


def simulate(run, folder, values, vdiff, clocks, noise=None, name="codes"):
    """Runs the model for `clocks` codes from the release; returns the counts of ones."""
    codes = Path(folder) / f"{name}.txt"
    command = run + plusargs(values) + [f"+clocks={clocks}", f"+vdiff={vdiff:.9g}", f"+codes={codes}"]
    if noise is not None:
        command.append(f"+noise={noise}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "v2_peak_mv" not in done.stdout:
        raise ModelError(f"model run failed ({done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return decimate.read_codes(codes)


def mean_code(run, folder, block, scan, vdiff):
    """The model's triangular-weighted mean code at vdiff, as the loop bench measures it, in volts."""
    counts = simulate(run, folder, settings(block, scan), vdiff, measure.SETTLING + measure.WINDOW)
    return measure.mean_code(list(counts), 0.9, 0.3)


def noise_sequence(block, clocks, fs, temp_c, seed=NOISE_SEED):
    """Input-referred noise, one value a clock: kT/C of both arrays in both phases, and OTA1's
    noise shaped to its .noise density, with the thermal floor above fs/2 folded in.

    Each side takes kT C on each array in each phase, 8 kT Cs differentially against a signal
    charge of 2 Cs U, so kT/C adds 2 kT/Cs a clock at the input. OTA1's white density folds with
    the closed-loop noise bandwidth 1/(4 tau) of the integrator.
    """
    kelvin = temp_c + 273.15
    ktc_variance = 2 * BOLTZMANN * kelvin / CS
    f_table, s_table = np.array(block["ota1_noise"]).T
    if len(f_table) < 2 or np.any(np.diff(f_table) <= 0) or np.any(s_table <= 0):
        raise ModelError("the OTA1 noise table needs rising frequencies and positive densities")
    floor = s_table[-1]
    folding = max(1 / (4 * block["settle_tau_s"]) / (fs / 2) - 1, 0.0)

    rng = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(clocks, 1 / fs)
    density = np.exp(np.interp(np.log(np.maximum(frequency, f_table[0])), np.log(f_table), np.log(s_table)))
    density += floor * folding + ktc_variance / (fs / 2)
    shape = np.sqrt(density * fs / 2)
    shape[0] = 0.0
    sequence = np.fft.irfft(np.fft.rfft(rng.standard_normal(clocks)) * shape, n=clocks)
    parts = {
        "ktc_uvrms": math.sqrt(ktc_variance * (BAND[1] - BAND[0]) / (fs / 2)) * 1e6,
        "fold": folding,
    }
    return sequence, parts


def noise(run, folder, block, temp_c):
    """In-band input-referred noise of the model at precision speed, in uVrms."""
    fs = 1 / loop.tclk_of(False)
    clocks = math.ceil(8 * fs / BAND[0]) + 4 * osr(False)
    sequence, parts = noise_sequence(block, clocks, fs, temp_c)
    path = Path(folder) / "noise.txt"
    np.savetxt(path, sequence, fmt="%.6e")
    counts = simulate(run, folder, settings(block, False, mismatch=True), NOISE_INPUT, clocks, noise=path,
                      name="noise_codes")
    skip = 2 * osr(False)
    output = linearity.inband_noise(decimate.levels(counts[skip:]), fs, *BAND)
    applied = linearity.inband_noise(sequence[skip:], fs, *BAND)
    figures = {"noise_uvrms": output.rms * 1e6, "noise_input_uvrms": applied.rms * 1e6,
               "noise_ktc_uvrms": parts["ktc_uvrms"], "noise_fold": parts["fold"]}
    return figures, spectrum(output.frequency, output.psd)


def spectrum(frequency, psd, bins=300):
    """The output PSD averaged over log-spaced bins, for the datasheet's plot."""
    edges = np.logspace(math.log10(frequency[1]), math.log10(frequency[-1]), bins + 1)
    index = np.digitize(frequency, edges)
    rows = [(frequency[index == k].mean(), psd[index == k].mean()) for k in range(1, bins + 1) if np.any(index == k)]
    return np.array(rows)


def inl(run, folder, block, scan):
    """DC INL over the input range with rotation, unit mismatch and comparator offsets, in uV."""
    ratio = osr(scan)
    clocks = ratio * (INL_SKIP + INL_OUTPUTS + 3)
    inputs = np.linspace(-INL_SPAN, INL_SPAN, INL_LEVELS)
    values = settings(block, scan, mismatch=True)
    outputs = []
    for index, vdiff in enumerate(inputs):
        counts = simulate(run, folder, values, vdiff, clocks, name=f"inl_{index:02d}")
        outputs.append(decimate.dc_level(decimate.levels(counts), ratio, INL_SKIP))
    fit = linearity.inl(inputs, np.array(outputs))
    return {"inl_uv": abs(fit.worst) * 1e6, "inl_at_v": inputs[fit.worst_index],
            "inl_gain": fit.gain, "inl_offset_uv": fit.offset * 1e6}, inputs, fit


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        scan = float(env["SIGNOFF_SCAN"]) > 0.5
        temp_c = float(env["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this through signoff")
    figures = {}
    try:
        block = parameters.block_parameters(folder / "blocks", scan, noise=not scan)
        blocks_cpu = parameters.children_cpu()
        run = build(folder / "verilator", "verilator")
        if not scan:
            found, psd = noise(run, folder / "verilator", block, temp_c)
            figures.update(found)
            np.savetxt(folder / "psd.txt", psd, header="frequency_hz psd_v2_per_hz")
        found, inputs, fit = inl(run, folder / "verilator", block, scan)
        figures.update(found)
        np.savetxt(folder / "inl.txt", np.column_stack([inputs, fit.residuals]), header="vdiff_v residual_v")
    except (ModelError, decimate.DecimateError, linearity.LinearityError, measure.MeasureError, OSError,
            KeyError, ValueError, RuntimeError) as failure:
        sys.exit(f"model: {failure}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {parameters.children_cpu():.1f}")
    for name in ("settle_tau_s", "settle_slew_v_per_s", "settle_error_pct", "settle_step_v", "unit_mismatch_pct"):
        print(f"block_{name} = {block[name]:.6g}")
    for k, trip in enumerate(block["trip_points_v"]):
        print(f"block_trip{k}_mv = {trip * 1e3:.4g}")
    if not scan:
        print("# noise_uvrms: an estimate from .noise of OTA1 plus kT/C, as seeded sequences in the model")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
