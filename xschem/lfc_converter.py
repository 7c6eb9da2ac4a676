#!/usr/bin/env python3
# Types out the converter's schematic and the symbols of its four cells (xschem/*.sym, lfc_converter.sch)
import pathlib
import sys

# pins in each cell's subcircuit order, with their direction
CELLS = {
    "lfc_integrator": [("NODE", "inout"), ("VRESET", "inout"), ("RST", "in"), ("RSTB", "in"), ("VDD", "inout"),
                       ("VSS", "inout")],
    "lfc_comparator": [("INP", "in"), ("INN", "in"), ("PHI1", "in"), ("PHI2", "in"), ("IBIAS", "inout"),
                       ("TRIP", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "lfc_clockgen": [("CLK", "in"), ("PHI1", "out"), ("PHI2", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "lfc_control": [("TRIP", "in"), ("RST", "out"), ("RSTB", "out"), ("OUT", "out"), ("VDD", "inout"),
                    ("VSS", "inout")],
}

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLK", "ipin"), ("IBIAS", "iopin"), ("VRESET", "iopin"),
         ("VTHRESH", "ipin"), ("NODE", "iopin"), ("OUT", "opin")]

# instance, cell, x, y and the net on each pin
INSTANCES = [
    ("xclk", "lfc_clockgen", 300, -600, ["CLK", "PHI1", "PHI2", "VDD", "VSS"]),
    ("xcmp", "lfc_comparator", 700, -600, ["NODE", "VTHRESH", "PHI1", "PHI2", "IBIAS", "TRIP", "VDD", "VSS"]),
    ("xctl", "lfc_control", 1100, -600, ["TRIP", "RST", "RSTB", "OUT", "VDD", "VSS"]),
    ("xint", "lfc_integrator", 1500, -600, ["NODE", "VRESET", "RST", "RSTB", "VDD", "VSS"]),
]

HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}"]


def pin_places(pins):
    """Inputs and inouts on the left, outputs on the right, 20 units apart."""
    left = [pin for pin in pins if pin[1] != "out"]
    right = [pin for pin in pins if pin[1] == "out"]
    rows = max(len(left), len(right))
    places = {}
    for side, group in ((-1, left), (1, right)):
        for index, (name, _) in enumerate(group):
            places[name] = (side * 80, -10 * (rows - 1) + 20 * index)
    return places, rows


def symbol(cell, pins):
    places, rows = pin_places(pins)
    half = 10 * rows + 10
    lines = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                      "V {}", "S {}", "E {}", f"B 4 -60 {-half} 60 {half} {{}}"]
    for name, direction in pins:
        x, y = places[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        inner = x + 20 if x < 0 else x - 20
        lines.append(f"L 4 {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
        anchor = (inner + 3, 0) if x < 0 else (inner - 3, 1)
        lines.append(f"T {{{name}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -55 {-half - 20} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{Typed out by xschem/lfc_converter.py}} -55 {half + 25} 0 0 0.1 0.1 {{}}")
    lines.append(f"T {{@name}} -55 {half + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def schematic():
    lines = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                      "V {}", "S {}", "E {}",
                      "T {Light-to-frequency converter: clock generator, comparator, control and integrator. "
                      "Typed out by xschem/lfc_converter.py} 40 -900 0 0 0.4 0.4 {}"]
    for index, (name, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} 80 {-800 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    count = 0
    for instance, cell, x, y, nets in INSTANCES:
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={instance}}}")
        places, _ = pin_places(CELLS[cell])
        for (pin, _), net in zip(CELLS[cell], nets):
            count += 1
            dx, dy = places[pin]
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx < 0 else 1} "
                         f"{{name=l{count} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "xschem")
    for cell, pins in CELLS.items():
        (folder / f"{cell}.sym").write_text(symbol(cell, pins))
    (folder / "lfc_converter.sch").write_text(schematic())


if __name__ == "__main__":
    main()
