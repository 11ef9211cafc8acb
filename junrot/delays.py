"""Delay tables of the kit gates and switches that the digital side of junrot uses.

Usage: python3 -m junrot.delays [folder]   (default junrot/tables)
"""

import re
import sys
import tempfile
from pathlib import Path

from junrot import spice

LOADS_FF = [5, 20, 80]
SOURCE_EDGE_NS = 2.0
SWITCH_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
SWITCH_LENGTH_UM = 0.13
SIGNALS_V = [0.3, 0.6, 0.9]
SWITCH_SPLIT_V = 0.01

# cell, switched pin, pin order of the cell after the output, values of the other pins,
# and whether the output inverts the switched pin
ARCS = [
    ("sg13g2_inv_1", "A", ["A"], {}, True),
    ("sg13g2_inv_2", "A", ["A"], {}, True),
    ("sg13g2_inv_4", "A", ["A"], {}, True),
    ("sg13g2_buf_1", "A", ["A"], {}, False),
    ("sg13g2_buf_2", "A", ["A"], {}, False),
    ("sg13g2_buf_4", "A", ["A"], {}, False),
    ("sg13g2_buf_8", "A", ["A"], {}, False),
    ("sg13g2_nand2_1", "A", ["A", "B"], {"B": 1}, True),
    ("sg13g2_nand2_1", "B", ["A", "B"], {"A": 1}, True),
    ("sg13g2_nor2_1", "A", ["A", "B"], {"B": 0}, True),
    ("sg13g2_nor2_1", "B", ["A", "B"], {"A": 0}, True),
    ("sg13g2_and2_1", "A", ["A", "B"], {"B": 1}, False),
    ("sg13g2_and2_1", "B", ["A", "B"], {"A": 1}, False),
    ("sg13g2_mux2_1", "A0", ["A0", "A1", "S"], {"A1": 0, "S": 0}, False),
    ("sg13g2_mux2_1", "S", ["A0", "A1", "S"], {"A0": 0, "A1": 1}, False),
]

# source edges: rising at 1 ns and falling at 11 ns, so the driving inverter's
# output, which is the gate's input, falls first and rises second
RISE_AT_NS = 1.0
FALL_AT_NS = 11.0
STOP_NS = 22.0

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def results(text):
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def gate_deck(corner):
    vdd = spice.CORNERS[corner]["vdd"]
    low, half, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    rise, fall = RISE_AT_NS, FALL_AT_NS
    edge = SOURCE_EDGE_NS
    lines = [
        f"* gate delays {corner}",
        spice.header(corner),
        f".include {spice.STDCELLS}",
        ".options method=gear reltol=1e-4",
        "Vdd vdd 0 {vdd}",
        "Vhigh high 0 {vdd}",
        f"Vsrc src_v 0 PWL(0 0 {rise}n 0 {rise + edge}n {{vdd}} {fall}n {{vdd}} {fall + edge}n 0)",
        "Rsrc src_v src 100",
    ]
    measures = []
    for index, (cell, pin, pins, others, inverting) in enumerate(ARCS):
        for load in LOADS_FF:
            key = f"g{index}_{load}"
            ties = {name: ("high" if level else "0") for name, level in others.items()}
            nodes = " ".join(ties.get(name, f"in_{key}") for name in pins)
            lines += [
                f"Xdrv_{key} in_{key} src vdd 0 sg13g2_inv_1",
                f"Xdut_{key} out_{key} {nodes} vdd 0 {cell}",
                f"Cload_{key} out_{key} 0 {load}f",
            ]
            # the gate's input falls first, then rises
            for out_edge in ("rise", "fall"):
                in_edge = ("fall" if out_edge == "rise" else "rise") if inverting else out_edge
                start, end = (low, high) if out_edge == "rise" else (high, low)
                in_start, in_end = (low, high) if in_edge == "rise" else (high, low)
                measures += [
                    f"meas tran d_{key}_{out_edge} trig v(in_{key}) val={half} {in_edge}=1"
                    f" targ v(out_{key}) val={half} {out_edge}=1",
                    f"meas tran s_{key}_{out_edge} trig v(out_{key}) val={start} {out_edge}=1"
                    f" targ v(out_{key}) val={end} {out_edge}=1",
                    f"meas tran i_{key}_{out_edge} trig v(in_{key}) val={in_start} {in_edge}=1"
                    f" targ v(in_{key}) val={in_end} {in_edge}=1",
                ]
    lines += [".control", "set num_threads=1", f"tran 5p {STOP_NS}n", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def gate_rows(corner, folder):
    found = results(spice.run(gate_deck(corner), folder))
    for index, (cell, pin, *_rest) in enumerate(ARCS):
        for load in LOADS_FF:
            for out_edge in ("rise", "fall"):
                key = f"g{index}_{load}_{out_edge}"
                try:
                    values = [found[f"{kind}_{key}"] * 1e9 for kind in ("i", "d", "s")]
                except KeyError as missing:
                    raise spice.SpiceError(f"{corner}: no measure {missing} in {folder}") from None
                yield [corner, cell, pin, load, out_edge, *values]


def switch_deck(corner):
    """One DC operating point for every switch, signal and width.

    Each switch sits between two sources SWITCH_SPLIT_V apart around the signal
    level, with its bulk at the rail as in the circuit.
    """
    lines = [
        f"* switch on-resistance {corner}",
        spice.header(corner),
        ".options method=gear reltol=1e-4",
        "Vdd vdd 0 {vdd}",
    ]
    names = []
    w_l = f"l={SWITCH_LENGTH_UM}u ng=1"
    for kind in ("nmos", "pmos", "tgate"):
        for width in SWITCH_WIDTHS_UM:
            for signal in SIGNALS_V:
                key = f"{kind}_{width:g}_{signal:g}".replace(".", "p")
                a, b = signal + SWITCH_SPLIT_V / 2, signal - SWITCH_SPLIT_V / 2
                lines += [f"Va_{key} a_{key} 0 {a}", f"Vb_{key} b_{key} 0 {b}"]
                if kind in ("nmos", "tgate"):
                    lines.append(f"Xn_{key} a_{key} vdd b_{key} 0 sg13_lv_nmos w={width}u {w_l}")
                if kind in ("pmos", "tgate"):
                    lines.append(f"Xp_{key} a_{key} 0 b_{key} vdd sg13_lv_pmos w={width}u {w_l}")
                names.append((kind, width, signal, key))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r_{key} = {SWITCH_SPLIT_V} / abs(va_{key}#branch)" for *_, key in names]
    lines += [f'echo "r_{key} = $&r_{key}"' for *_, key in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def switch_rows(corner, folder):
    deck, names = switch_deck(corner)
    found = results(spice.run(deck, folder))
    for kind, width, signal, key in names:
        if f"r_{key}" not in found:
            raise spice.SpiceError(f"{corner}: no resistance for {key} in {folder}")
        yield [corner, kind, width, SWITCH_LENGTH_UM, signal, found[f"r_{key}"]]


def write(path, comment, header, rows, formats):
    with open(path, "w") as out:
        out.write(f"# generated by python3 -m junrot.delays: {comment}; do not edit\n")
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f.format(value) for f, value in zip(formats, row)) + "\n")
    return path


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "junrot/tables")
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="junrot_delays_") as scratch:
        gates, switches = [], []
        for corner in spice.CORNERS:
            gates += gate_rows(corner, Path(scratch) / f"gates_{corner}")
            switches += switch_rows(corner, Path(scratch) / f"switches_{corner}")

    print(write(
        folder / "delay_gates.csv",
        f"kit gates driven by an sg13g2_inv_1 whose input has {SOURCE_EDGE_NS:g} ns edges "
        "through 100 Ohm; delay from input to output at VDD/2, slews from 10 to 90 % of VDD",
        ["corner", "cell", "pin", "load_ff", "output_edge", "input_slew_ns", "delay_ns", "output_slew_ns"],
        gates,
        ["{}", "{}", "{}", "{}", "{}", "{:.4g}", "{:.4g}", "{:.4g}"],
    ))
    print(write(
        folder / "delay_switches.csv",
        f"on-resistance of switches closed at the rails, bulk at the rail, "
        f"{SWITCH_SPLIT_V * 1e3:g} mV across; a transmission gate has both devices at w_um",
        ["corner", "switch", "w_um", "l_um", "signal_v", "r_on_ohm"],
        switches,
        ["{}", "{}", "{:g}", "{:g}", "{:g}", "{:.4g}"],
    ))


if __name__ == "__main__":
    main(sys.argv)
