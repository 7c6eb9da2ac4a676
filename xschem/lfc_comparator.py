#!/usr/bin/env python3
# Types out xschem/lfc_comparator.sch from the device list below; lofty-pulse schematics then writes the sizes
import sys

from lfc_logic import schematic

PINS = [("INP", "ipin"), ("INN", "ipin"), ("PHI1", "ipin"), ("PHI2", "ipin"), ("IBIAS", "iopin"),
        ("TRIP", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

# name, symbol, drain, gate, source, bulk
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
    # PMOS-input regenerative latch, its drains and outputs reset low in the gaps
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
    # output buffer on qb, the same load on qa
    ("MO1P", "pmos", "tb", "qb", "VDD", "VDD"),
    ("MO1N", "nmos", "tb", "qb", "VSS", "VSS"),
    ("MO2P", "pmos", "TRIP", "tb", "VDD", "VDD"),
    ("MO2N", "nmos", "TRIP", "tb", "VSS", "VSS"),
    ("MODP", "pmos", "da", "qa", "VDD", "VDD"),
    ("MODN", "nmos", "da", "qa", "VSS", "VSS"),
]


def main():
    sys.stdout.write(schematic("Clocked comparator: PMOS preamplifier, latch enabled by PHI1 or PHI2. "
                               "Typed out by xschem/lfc_comparator.py", PINS, DEVICES))


if __name__ == "__main__":
    main()
