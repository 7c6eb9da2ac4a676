#!/usr/bin/env python3
# Types out xschem/lfc_comparator.sch from the device list below; lofty-pulse schematics then writes the sizes
import sys

PINS = [("INP", "ipin"), ("INN", "ipin"), ("PHI1", "ipin"), ("PHI2", "ipin"), ("IBIAS", "iopin"),
        ("TRIP", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

# name, symbol, drain, gate, source, bulk (MOS) or plus, minus (MIM)
DEVICES = [
    # bias and preamplifier, input pair split in two for a common-centroid quad in its own well
    ("MB", "pmos", "IBIAS", "IBIAS", "VDD", "VDD"),
    ("MT", "pmos", "tail", "IBIAS", "VDD", "VDD"),
    ("M1A", "pmos", "outp", "INP", "tail", "tail"),
    ("M1B", "pmos", "outp", "INP", "tail", "tail"),
    ("M2A", "pmos", "outn", "INN", "tail", "tail"),
    ("M2B", "pmos", "outn", "INN", "tail", "tail"),
    ("ML1", "nmos", "outp", "outp", "VSS", "VSS"),
    ("ML2", "nmos", "outn", "outn", "VSS", "VSS"),
    # latch enable, low while either phase is high
    ("MEP1", "pmos", "nor1", "PHI1", "VDD", "VDD"),
    ("MEP2", "pmos", "latchb", "PHI2", "nor1", "VDD"),
    ("MEN1", "nmos", "latchb", "PHI1", "VSS", "VSS"),
    ("MEN2", "nmos", "latchb", "PHI2", "VSS", "VSS"),
    # PMOS-input regenerative latch, every inner net reset low in the gaps
    ("MRT", "pmos", "s", "latchb", "VDD", "VDD"),
    ("MRA", "pmos", "a", "outp", "s", "VDD"),
    ("MRB", "pmos", "b", "outn", "s", "VDD"),
    ("MCA", "pmos", "qa", "qb", "a", "VDD"),
    ("MCB", "pmos", "qb", "qa", "b", "VDD"),
    ("MXA", "nmos", "qa", "qb", "VSS", "VSS"),
    ("MXB", "nmos", "qb", "qa", "VSS", "VSS"),
    ("MZA", "nmos", "a", "latchb", "VSS", "VSS"),
    ("MZB", "nmos", "b", "latchb", "VSS", "VSS"),
    ("MZQA", "nmos", "qa", "latchb", "VSS", "VSS"),
    ("MZQB", "nmos", "qb", "latchb", "VSS", "VSS"),
    ("MZS", "nmos", "s", "latchb", "VSS", "VSS"),
    # output buffer on qb, the same load on qa
    ("MO1P", "pmos", "tb", "qb", "VDD", "VDD"),
    ("MO1N", "nmos", "tb", "qb", "VSS", "VSS"),
    ("MO2P", "pmos", "TRIP", "tb", "VDD", "VDD"),
    ("MO2N", "nmos", "TRIP", "tb", "VSS", "VSS"),
    ("MODP", "pmos", "da", "qa", "VDD", "VDD"),
    ("MODN", "nmos", "da", "qa", "VSS", "VSS"),
    # slowing capacitors on the switching nets
    ("CNOR", "mim", "nor1", "VSS"),
    ("CLB", "mim", "latchb", "VSS"),
    ("CS", "mim", "s", "VSS"),
    ("CA", "mim", "a", "VSS"),
    ("CB", "mim", "b", "VSS"),
    ("CQA", "mim", "qa", "VSS"),
    ("CQB", "mim", "qb", "VSS"),
    ("CTB", "mim", "tb", "VSS"),
    ("CDA", "mim", "da", "VSS"),
    ("CTR", "mim", "TRIP", "VSS"),
    ("CAB", "mim", "a", "b"),
    ("CQQ", "mim", "qa", "qb"),
]


def label(x, y, net, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "T {Clocked comparator: PMOS preamplifier, latch enabled by PHI1 or PHI2. "
             "Typed out by xschem/lfc_comparator.py} 40 -900 0 0 0.4 0.4 {}"]
    for index, (name, kind) in enumerate(PINS):
        lines.append(f"C {{devices/{kind}.sym}} 80 {-800 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    count = 0
    for index, device in enumerate(DEVICES):
        x = 300 + (index % 8) * 160
        y = -700 + (index // 8) * 140
        name, kind = device[0], device[1]
        if kind == "mim":
            plus, minus = device[2], device[3]
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w=8u l=8u m=1 "
                         f"spiceprefix=X}}")
            for dy, net in ((-30, plus), (30, minus)):
                count += 1
                lines.append(label(x, y + dy, net, count))
            continue
        drain, gate, source, bulk = device[2:]
        model = f"sg13_hv_{kind}"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l=1u w=1u ng=1 m=1 model={model} "
                     f"spiceprefix=X}}")
        # pin places of the kit symbols: the NMOS drain is on top, the PMOS drain at the bottom
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        for dx, dy, net in ((20, -30, top), (-20, 0, gate), (20, 30, bottom), (20, 0, bulk)):
            count += 1
            lines.append(label(x + dx, y + dy, net, count))
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
