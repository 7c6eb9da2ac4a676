#!/usr/bin/env python3
# Types out xschem/lfc_clockgen.sch or xschem/lfc_control.sch from the device lists below, with the
# writer that xschem/lfc_comparator.py uses too; lofty-pulse schematics then writes the sizes
import sys

CELLS = {
    "lfc_clockgen": {
        "title": "Non-overlapping two-phase clock: NOR pair, each fed back through an rppd and MIM delay",
        "pins": [("CLK", "ipin"), ("PHI1", "opin"), ("PHI2", "opin"), ("VDD", "iopin"), ("VSS", "iopin")],
        # name, symbol, drain, gate, source, bulk (MOS); plus, minus (MIM); plus, minus, body (rppd)
        "devices": [
            ("MIP", "pmos", "clkb", "CLK", "VDD", "VDD"),
            ("MIN", "nmos", "clkb", "CLK", "VSS", "VSS"),
            # PHI1 = NOR(clkb, d2)
            ("MA1", "pmos", "a1", "clkb", "VDD", "VDD"),
            ("MA2", "pmos", "PHI1", "d2", "a1", "VDD"),
            ("MA3", "nmos", "PHI1", "clkb", "VSS", "VSS"),
            ("MA4", "nmos", "PHI1", "d2", "VSS", "VSS"),
            # PHI2 = NOR(CLK, d1)
            ("MB1", "pmos", "b1", "CLK", "VDD", "VDD"),
            ("MB2", "pmos", "PHI2", "d1", "b1", "VDD"),
            ("MB3", "nmos", "PHI2", "CLK", "VSS", "VSS"),
            ("MB4", "nmos", "PHI2", "d1", "VSS", "VSS"),
            # delays that set the gaps
            ("R1", "rppd", "PHI1", "d1", "VSS"),
            ("R2", "rppd", "PHI2", "d2", "VSS"),
            ("C1", "mim", "d1", "VSS"),
            ("C2", "mim", "d2", "VSS"),
        ],
    },
    "lfc_control": {
        "title": "Reset driver and divide-by-two: clocked-inverter master and slave, toggled on the rising edge of TRIP",
        "pins": [("TRIP", "ipin"), ("RST", "opin"), ("RSTB", "opin"), ("OUT", "opin"), ("VDD", "iopin"),
                 ("VSS", "iopin")],
        "devices": [
            # reset driver, also the divider's clocks
            ("MD1P", "pmos", "RSTB", "TRIP", "VDD", "VDD"),
            ("MD1N", "nmos", "RSTB", "TRIP", "VSS", "VSS"),
            ("MD2P", "pmos", "RST", "RSTB", "VDD", "VDD"),
            ("MD2N", "nmos", "RST", "RSTB", "VSS", "VSS"),
            # master, open while TRIP is low
            ("MM1", "pmos", "ma", "OUT", "VDD", "VDD"),
            ("MM2", "pmos", "mb", "RST", "ma", "VDD"),
            ("MM3", "nmos", "mb", "RSTB", "mn", "VSS"),
            ("MM4", "nmos", "mn", "OUT", "VSS", "VSS"),
            # slave, open while TRIP is high
            ("MS1", "pmos", "sa", "mb", "VDD", "VDD"),
            ("MS2", "pmos", "s", "RSTB", "sa", "VDD"),
            ("MS3", "nmos", "s", "RST", "sn", "VSS"),
            ("MS4", "nmos", "sn", "mb", "VSS", "VSS"),
            # output inverter and the slave's keeper
            ("MOP", "pmos", "OUT", "s", "VDD", "VDD"),
            ("MON", "nmos", "OUT", "s", "VSS", "VSS"),
            ("MKP", "pmos", "s", "OUT", "VDD", "VDD"),
            ("MKN", "nmos", "s", "OUT", "VSS", "VSS"),
            # the master's and slave's state
            ("CM", "mim", "mb", "VSS"),
            ("CS", "mim", "s", "VSS"),
        ],
    },
}


def label(x, y, net, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic(title, pins, devices):
    """The schematic's text: pins in a column, devices on a grid, every terminal labelled with its net."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"T {{{title}}} 40 -900 0 0 0.4 0.4 {{}}"]
    for index, (name, kind) in enumerate(pins):
        lines.append(f"C {{devices/{kind}.sym}} 80 {-800 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    count = 0
    for index, device in enumerate(devices):
        x = 300 + (index % 8) * 160
        y = -700 + (index // 8) * 140
        name, kind = device[0], device[1]
        if kind == "mim":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w=8u l=8u m=1 "
                         f"spiceprefix=X}}")
            places = ((0, -30, device[2]), (0, 30, device[3]))
        elif kind == "rppd":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5u l=1u model=rppd "
                         f"body={device[4]} spiceprefix=X b=0 m=1}}")
            places = ((0, -30, device[2]), (0, 30, device[3]))
        else:
            drain, gate, source, bulk = device[2:]
            model = f"sg13_hv_{kind}"
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l=1u w=1u ng=1 m=1 "
                         f"model={model} spiceprefix=X}}")
            # pin places of the kit symbols: the NMOS drain is on top, the PMOS drain at the bottom
            top, bottom = (drain, source) if kind == "nmos" else (source, drain)
            places = ((20, -30, top), (-20, 0, gate), (20, 30, bottom), (20, 0, bulk))
        for dx, dy, net in places:
            count += 1
            lines.append(label(x + dx, y + dy, net, count))
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CELLS:
        sys.exit(f"usage: lfc_logic.py {{{'|'.join(CELLS)}}}")
    cell = CELLS[sys.argv[1]]
    sys.stdout.write(schematic(f"{cell['title']}. Typed out by xschem/lfc_logic.py", cell["pins"], cell["devices"]))


if __name__ == "__main__":
    main()
