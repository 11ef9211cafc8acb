"""Write the datasheet's tables and plots from a signoff run.

Usage: python3 -m junrot.datasheet

Reads build/signoff/NAME/spec/values.csv of both configurations and the model bench's run folders
(psd.txt, inl.txt) under build/signoff/junrot/spec/model, and rewrites the generated part of
doc/datasheet.md and the plots in doc/plots.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from junrot.readme import ReadmeError, read_configuration, run_line, source

BEGIN = "<!-- tables: written by python3 -m junrot.datasheet from the signoff run; do not edit -->"
END = "<!-- end of tables -->"
CORNERS = ["tt", "slow_cold", "fast_hot"]
CONFIGURATIONS = ["junrot", "integrator1"]
REST_UM2 = 15000           # the blocks not drawn yet, estimated from their devices
PLOTS = Path("doc/plots")
WHERE = re.compile(r"(?P<corner>\w+?)(?: (?P<params>.*))?$")


class DatasheetError(ValueError):
    pass


def read_values(path):
    """Figures of a signoff run by row: a list of (corner, parameters, value)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run make signoff first")
    found = {}
    with open(path, newline="") as text:
        reader = csv.DictReader(text)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for line in reader:
            where = line["where"].split(",")[0].strip()
            match = WHERE.match(where)
            corner = match.group("corner") if match else where
            params = dict(item.split("=", 1) for item in (match.group("params") or "").split() if "=" in item)
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']}: {line['value']!r} is not a number") from None
            found.setdefault(line["row"], []).append((corner, params, value))
    return found


def worst(values, spec):
    """The value with the least margin to the row's limits."""
    low, high = spec.get("min"), spec.get("max")

    def margin(value):
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins) if margins else 0.0

    return min(values, key=margin)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def speed_of(params):
    scan = params.get("scan")
    if scan is None:
        return None
    return "scan" if float(scan) > 0.5 else "precision"


def tables(configurations, values):
    """Markdown tables of every row with a figure, one for each speed and one for rows of no speed."""
    groups = {"precision": [], "scan": [], None: []}
    for name, configuration in configurations:
        locked = [spec["name"] for spec in
                  tomllib.loads(Path(f"signoff/{name}.limits.toml").read_text()).get("spec", [])]
        ordered = sorted(configuration["specs"].items(),
                         key=lambda item: locked.index(item[1]["name"]) if item[1]["name"] in locked else len(locked))
        for about, spec in ordered:
            found = values[name].get(spec["name"], [])
            for speed in groups:
                chosen = [item for item in found if speed_of(item[1]) == speed]
                if not chosen:
                    continue
                cells = []
                for corner in CORNERS:
                    at = [value for where, _, value in chosen if where == corner]
                    cells.append(f"{worst(at, spec):.4g}" if at else "")
                stretch = " (stretch)" if spec.get("stretch") else ""
                row = {"Row": about}
                label = spec["name"] if name == "junrot" else f"{spec['name']} ({name}.toml)"
                groups[speed].append([label + stretch, limit_text(spec), *cells, spec.get("unit", ""),
                                      source(row, configuration)])
    out = []
    titles = {"precision": "Precision speed (19.2 kHz, OSR 256)", "scan": "Scan speed (307.2 kHz, OSR 64)",
              None: "Rows of neither speed"}
    for speed, rows in groups.items():
        if not rows:
            continue
        out += ["", f"### {titles[speed]}", "",
                "| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |", "|---|---|---|---|---|---|---|"]
        out += ["| " + " | ".join(row) + " |" for row in rows]
    return out


def area_table(report):
    """The drawn core's area from the analog configuration's report, and the estimate for the rest."""
    path = Path(report)
    try:
        core = float(json.loads(path.read_text())["figures"]["integrator1_core.area_um2"])
    except (OSError, KeyError, TypeError, ValueError) as failure:
        raise DatasheetError(f"{path}: no area of integrator1_core ({failure})") from None
    return ["", "### Area", "", "| Part | Area | Source |", "|---|---|---|",
            f"| core of integrator 1 | {core:,.0f} um2 | drawn, signoff's figure |",
            f"| the rest | about {REST_UM2:,} um2 | estimate from the devices, not drawn |",
            f"| modulator | about {(core + REST_UM2) / 1e6:.3f} mm2 | |"]


def model_folders(root=Path("build/signoff/junrot/spec/model")):
    if not root.is_dir():
        raise DatasheetError(f"{root}: no model runs")
    return sorted(path for path in root.iterdir() if path.is_dir())


def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6, 3.2))


def save_plot(figure, axes, title, target):
    import matplotlib.pyplot as plt
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_spectrum(folder, target):
    data = np.loadtxt(folder / "psd.txt")
    figure, axes = new_plot()
    axes.loglog(data[:, 0], np.sqrt(data[:, 1]) * 1e9, linewidth=1)
    axes.axvspan(0.1, 18.75, color="0.9")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output spectrum (nV/rtHz)")
    save_plot(figure, axes, f"Model output spectrum, precision, 0.1 V in ({folder.name})", target)


def plot_inl(folders, target):
    figure, axes = new_plot()
    for folder in folders:
        path = folder / "inl.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
        data = np.loadtxt(path)
        axes.plot(data[:, 0], data[:, 1] * 1e6, marker=".", linewidth=0.8, label=folder.name)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("INL after best fit (uV)")
    axes.legend(fontsize=6)
    save_plot(figure, axes, "Model DC INL, 33 levels, rotation active", target)


def plot_mean_code(values, target):
    figure, axes = new_plot()
    points = values.get("mean_code", []) + values.get("mean_code_zero", [])
    if not points:
        raise DatasheetError("no mean_code figures")
    for speed, marker in (("precision", "o"), ("scan", "s")):
        for corner_index, corner in enumerate(CORNERS):
            chosen = [(float(params["vdiff"]), value) for where, params, value in points
                      if where == corner and speed_of(params) == speed]
            if chosen:
                x, y = zip(*sorted(chosen))
                axes.plot(np.array(x) + 0.01 * corner_index, y, marker=marker, linestyle="",
                          label=f"{corner} {speed}")
    axes.axhspan(-4, 4, color="0.93")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("mean code - input (mV)")
    axes.legend(fontsize=6, ncol=2)
    save_plot(figure, axes, "Transistor loop, mean-code error (limit +-4 mV)", target)


def main(argv):
    try:
        configurations, values = [], {}
        for name in CONFIGURATIONS:
            configurations.append((name, read_configuration(f"signoff/{name}.toml")))
            values[name] = read_values(Path("build/signoff") / name / "spec" / "values.csv")
        lines = [BEGIN, "", run_line()] + tables(configurations, values)
        lines += area_table(Path("build/signoff/integrator1/report.json")) + ["", END]
        path = Path("doc/datasheet.md")
        old = path.read_text()
        if BEGIN not in old or END not in old:
            raise DatasheetError(f"{path} has no table markers")
        folders = model_folders()
        PLOTS.mkdir(parents=True, exist_ok=True)
        precision = [folder for folder in folders if (folder / "psd.txt").is_file() and folder.name.startswith("tt")]
        if not precision:
            raise DatasheetError("no model run at tt with a spectrum")
        plot_spectrum(precision[0], PLOTS / "spectrum.png")
        plot_inl(folders, PLOTS / "inl.png")
        plot_mean_code(values["junrot"], PLOTS / "mean_code.png")
    except (DatasheetError, ReadmeError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as failure:
        sys.exit(f"datasheet: {failure}")
    head, rest = old.split(BEGIN, 1)
    path.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(sys.argv)
