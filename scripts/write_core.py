#!/usr/bin/env python3
# idac8 core netlist writer

import sys
from pathlib import Path


# Write one line per MOSFET with junction areas from its width
def mos(name, d, g, s, b, w, l, typ='n'):
    dev = 'sg13_lv_nmos' if typ == 'n' else 'sg13_lv_pmos'
    area = '%gp' % round(w * 0.34, 4)
    perim = '%gu' % round(2 * (w + 0.34), 4)
    return f"{name} {d} {g} {s} {b} {dev} w={w:g}u l={l:g}u as={area} ad={area} ps={perim} pd={perim}"

weights = [16] * 15 + [8, 4, 2, 1]
L = ["* idac8 core array and monitoring loop",
     "* Written by scripts/write_core.py, which holds the sizes and their reasons; edit it, not this file.", ""]
L.append(".subckt idac8_core vdd vss en vg vgo vcas iref ibias " + " ".join(f"c{k}" for k in range(19)))
L += ["", "* enable inverter, logic only",
      mos("XM1", "enb", "en", "vdd", "vdd", 0.5, 0.13, 'p'),
      mos("XM2", "enb", "en", "vss", "vss", 0.5, 0.13),
      "", "* gate mesh to vdd while disabled, L=0.5u to keep its leakage low when off",
      mos("XM3", "vg", "en", "vdd", "vdd", 2, 0.5, 'p'),
      "", "* local bias, a 1.25 uA copy of ibias",
      mos("XM4", "pcore", "ibias", "vss", "vss", 2, 2),
      mos("XM5", "pcore", "pcore", "vdd", "vdd", 2, 2, 'p'),
      "", "* reference sink, pulls iref out of dr",
      "* lower devices 4u/12u for matching, cascodes 8u/2u",
      "* Each cascode gate is driven by an NMOS amplifier (2u/4u on a 0.6 uA load) that holds its lower device's",
      "* drain at one VGS, 0.22 to 0.34 V over the corners. The plain cascode on a diode bias left about 40 MOhm,",
      "* and the full scale moved 0.05 % as dr followed the output at ff, 85 C and 1.08 V, where dr sits lowest.",
      "* Both branches are regulated alike, so sa and sb stay equal.",
      mos("XM6", "ga", "pcore", "vdd", "vdd", 1, 2, 'p'),
      mos("XM7", "ga", "sa", "vss", "vss", 2, 4),
      mos("XM8", "sa", "iref", "vss", "vss", 4, 12),
      mos("XM9", "iref", "ga", "sa", "vss", 8, 2),
      mos("XM20", "gb", "pcore", "vdd", "vdd", 1, 2, 'p'),
      mos("XM21", "gb", "sb", "vss", "vss", 2, 4),
      mos("XM10", "sb", "iref", "vss", "vss", 4, 12),
      mos("XM11", "dr", "gb", "sb", "vss", 8, 2),
      "", "* sense resistor, 200 kOhm puts the dr pole near 10 MHz",
      "XR1 dr c7 vss rppd w=0.5e-6 l=48e-6 b=7",
      "", "* matched path from the tap to the inverting input",
      "* The inverting input sees the tap through a copy of rs and of dr's loads, so a tap step reaches both",
      "* OTA inputs with the same delay and only the replica's current error is differential.",
      "XR2 ri c7 vss rppd w=0.5e-6 l=48e-6 b=7",
      mos("XM19", "ri", "vss", "ri", "vss", 4, 2),
      "XUD ri vdd vdd vdd idac8_unit",
      "", "* loop amplifier",
      "XOTA vdd vss dr ri vgo ibias en idac8_ota",
      "", "* start-up",
      "* Sinks up to 5 uA from vg while the tap is below about 0.4 V. It must stay off dr, where 5 nA moves full scale by half an LSB.",
      "* The pull-down is a PMOS so that its gate sits at vdd, above vg, once started. An NMOS with 0 V on its gate leaks up to a few nA at 85 C.",
      mos("XM12", "kick", "pcore", "vdd", "vdd", 1, 2, 'p'),
      mos("XM13", "kick", "c7", "vss", "vss", 0.5, 4),
      mos("XM14", "kick", "enb", "vss", "vss", 0.5, 0.13),
      mos("XM15", "kickb", "kick", "vdd", "vdd", 0.5, 0.13, 'p'),
      mos("XM16", "kickb", "kick", "vss", "vss", 0.5, 0.13),
      mos("XM17", "pull", "kickb", "vg", "vdd", 2, 0.5, 'p'),
      mos("XM18", "pull", "ibias", "vss", "vss", 8, 2),
      "", "* segment loads, same gates as XOTA.XM7 and XM13 on c7"]
for k in range(19):
    L.append(mos(f"XMA{k}", "vdd", f"c{k}", "vdd", "vss", 8, 1))
    if k != 7:
        L.append(mos(f"XMB{k}", "vss", f"c{k}", "vss", "vss", 0.5, 4))
L += ["", "* replica", "XUR dr vg vcas vdd idac8_unit"]
for k, w in enumerate(weights):
    L += ["", f"* segment {k}, {w} unit" + ("s" if w > 1 else "")]
    L += [f"XU{k}_{j} c{k} vg vcas vdd idac8_unit" for j in range(w)]
L.append(".ends idac8_core")
path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells" / "idac8_core.spice"
path.write_text("\n".join(L) + "\n")
print(f"wrote {path}")
