#!/usr/bin/env python3
"""Label-style schematic drafts

usage: python3 xschem/draft.py OUTDIR [CELL ...]
"""
import itertools
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\n{kind}\nV {}\nS {}\nE {}"
SYMBOL_KIND = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'
NOTE = "typed out by xschem/draft.py, sizes are edited there"

# layout grid, in xschem units
COLUMN = 1100
ROW = 140
HEADING = 80
LOAD_PITCH = 130
LOADS_PER_ROW = 7

# kit symbols and pin offsets
KINDS = {
    "nmos": ("sg13_lv_nmos", "m=1 model=sg13_lv_nmos",
             ((20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1))),
    "pmos": ("sg13_lv_pmos", "m=1 model=sg13_lv_pmos",
             ((20, 30, 1), (-20, 0, 0), (20, -30, 1), (20, 0, 1))),
    "cmim": ("cap_cmim", "m=1 model=cap_cmim", ((0, -30, 0), (0, 30, 0))),
    "rppd": ("rppd", "b=0 m=1 model=rppd", ((0, -30, 0), (0, 30, 0))),
    "cpara": ("cap_cpara", "model=cparasitic", ((0, -30, 0), (0, 30, 0))),
}

# sections as column, heading, rows
# rows hold one device or twins
# devices as name, kind, nets, size, reason
# nets as d g s b, or top bottom
CELLS = {
    "inpairs": {
        "title": "inpairs: complementary input pairs",
        "ports": "inp inn vbn vbp nd1 nd2 pd1 pd2 vdd vss",
        "sections": [
            (0, "NMOS pair", [
                [("mn1", "nmos", "nd1 inn tn vss", "w=24u l=2u ng=6",
                  "4.5 uA at mid, gm/Id 24, weak inv\n"
                  "L 2u: under 2.3u for the transit pole (R10)\n"
                  "WL 48 um2 for 0.56 mV sigma Vt\n"
                  "6 fingers of 4u")],
                [("mn2", "nmos", "nd2 inp tn vss", "w=24u l=2u ng=6",
                  "twin of mn1, common-centroid with it")],
                [("mtn", "nmos", "tn vbn vss vss", "w=16u l=2u ng=8",
                  "8 bias units (2u/2u, 1.1 uA) = 8.7 uA nom, 9 uA at mid\n"
                  "gm/Id 17\n"
                  "finger and L of the unit so the ratio holds")],
            ]),
            (1, "PMOS pair", [
                [("mtp", "pmos", "tp vbp vdd vdd", "w=32u l=2u ng=8",
                  "8 bias units (4u/2u, 1.35 uA) = 10.8 uA nom, 10.5 uA at mid\n"
                  "gm/Id 13\n"
                  "finger and L of the unit")],
                [("mp1", "pmos", "pd1 inn tp tp", "w=28u l=1.4u ng=4",
                  "5.2 uA, gm/Id 18.5, moderate inv\n"
                  "L 1.4u: limit for the transit pole (R10)\n"
                  "WL 39 um2 for 0.35 mV sigma Vt\n"
                  "body on tp\n"
                  "4 fingers of 7u")],
                [("mp2", "pmos", "pd2 inp tp tp", "w=28u l=1.4u ng=4",
                  "twin of mp1, common-centroid with it")],
            ]),
        ],
        "load_name": "C{number}",
        "loads": [
            ("inp", "3f", "input route"), ("inn", "3f", "input route"),
            ("tn", "3f", "NMOS common source"), ("tp", "4f", "PMOS source and well"),
            ("nd1", "8f", "fold route"), ("nd2", "8f", "fold route"),
            ("pd1", "8f", "fold route"), ("pd2", "8f", "fold route"),
            ("vbn", "2f", "bias route"), ("vbp", "2f", "bias route"),
            ("vdd", "2f", "supply"),
        ],
        "load_notes": "",
    },
    "summing": {
        "title": "summing: folded cascode summing stage",
        "ports": "nd1 nd2 pd1 pd2 vbp vbpc vbnc lt lb gp gn vdd vss",
        "sections": [
            (0, "fold sources", [[
                ("mps1", "pmos", "nd1 vbp vdd vdd", "w=84u l=2u ng=21",
                 "21 bias units (4u/2u) = 28 uA: at least 1.38 x (Itn + Itp) at every corner (R1)\n"
                 "gm/Id 13, moderate inv as the bias unit\n"
                 "finger and L of the unit"),
                ("mps2", "pmos", "nd2 vbp vdd vdd", "w=84u l=2u ng=21",
                 "twin of mps1, interdigitated with it"),
            ]]),
            (0, "PMOS cascodes", [[
                ("mpc1", "pmos", "lt vbpc nd1 vdd", "w=40u l=1u ng=8",
                 "23 uA at mid, gm/Id 13.6\n"
                 "L 1u: gm/gds 46 with small Cgs on the fold node\n"
                 "8 fingers of 5u"),
                ("mpc2", "pmos", "gp vbpc nd2 vdd", "w=40u l=1u ng=8",
                 "twin of mpc1, drives gp"),
            ]]),
            (0, "NMOS cascodes", [[
                ("mnc1", "nmos", "lb vbnc pd1 vss", "w=32u l=2u ng=8",
                 "23 uA at mid, gm/Id 16\n"
                 "L 2u: NMOS gm/gds only 19 to 26, shorter loses gain\n"
                 "8 fingers of 4u"),
                ("mnc2", "nmos", "gn vbnc pd2 vss", "w=32u l=2u ng=8",
                 "twin of mnc1, drives gn"),
            ]]),
            (0, "wide swing mirror", [[
                ("mns1", "nmos", "pd1 lb vss vss", "w=32u l=4u ng=8",
                 "28 uA at mid (31 at 0.2 V), gm/Id 12, moderate inv\n"
                 "L 4u for gm/gds and matching: WL 128 um2, 0.34 mV sigma Vt\n"
                 "mirror pole about 30 MHz"),
                ("mns2", "nmos", "pd2 lb vss vss", "w=32u l=4u ng=8",
                 "twin of mns1, interdigitated with it"),
            ]]),
        ],
        "load_name": "C{number}",
        "loads": [
            ("nd1", "8f", "fold node"), ("nd2", "8f", "fold node"),
            ("pd1", "8f", "fold node"), ("pd2", "8f", "fold node"),
            ("lb", "10f", "mirror gate line"), ("lt", "4f", "to classab"),
            ("gp", "5f", "to output gate"), ("gn", "5f", "to output gate"),
            ("vbp", "3f", "bias route"), ("vbpc", "3f", "bias route"),
            ("vbnc", "3f", "bias route"), ("vdd", "2f", "supply"),
        ],
        "load_notes": "",
    },
    "classab": {
        "title": "classab: floating class-AB control, push-pull output and Miller compensation",
        "ports": "lt lb gp gn out vbn vbp vdd vss",
        "sections": [
            (0, "p translinear stack", [
                [("msp1", "pmos", "sp1 sp1 vdd vdd", "w=10u l=0.5u ng=1",
                  "one finger of xmop (1/12): 7.6 uA, gm/Id 16; same 10u finger and L as xmop")],
                [("msp2", "pmos", "vabp vabp sp1 sp1", "w=16u l=2u ng=4",
                  "replica of xmabp: 7.6 uA, gm/Id 12; bulk on source as xmabp")],
                [("mspi", "nmos", "vabp vbn vss vss", "w=14u l=2u ng=7",
                  "7 bias units (2u/2u as the bias diode) x 1.08 uA = 7.6 uA, gm/Id 18;\n"
                  "L 2u: gm/gds 27; Vds 0.28 V vs Vdsat 0.13 V (0.15 V vs 0.12 at ss 1.14 V 0 C)")],
            ]),
            (0, "n translinear stack", [
                [("msni", "pmos", "vabn vbp vdd vdd", "w=28u l=2u ng=7",
                  "7 bias units (4u/2u as the bias diode) x 1.34 uA = 9.4 uA, gm/Id 13;\n"
                  "L 2u: gm/gds 185")],
                [("msn2", "nmos", "vabn vabn sn1 vss", "w=6u l=2u ng=3",
                  "replica of xmabn: 9.4 uA, gm/Id 12")],
                [("msn1", "nmos", "sn1 sn1 vss vss", "w=2.5u l=0.8u ng=1",
                  "one finger of xmon (1/12): 9.4 uA, gm/Id 12; same 2.5u finger and L as xmon")],
            ]),
            (1, "replica floating source", [
                [("mrp", "pmos", "lb vabp lt lt", "w=16u l=2u ng=4",
                  "copy of xmabp: 8 uA, gm/Id 11; gives lt-lb the drop of gp-gn,\n"
                  "so the summing mirror input and output see equal Vds")],
                [("mrn", "nmos", "lt vabn lb vss", "w=6u l=2u ng=3",
                  "copy of xmabn: 15 uA, gm/Id 10")],
            ]),
            (1, "class-AB pair", [
                [("mabp", "pmos", "gn vabp gp gp", "w=16u l=2u ng=4",
                  "8 uA, gm/Id 11; 4 x 4u fingers as xmrp, xmsp2; L 2u: long-channel low Vth (R2);\n"
                  "bulk on source: no body effect in the loop, 70 mV more stack headroom")],
                [("mabn", "nmos", "gp vabn gn vss", "w=6u l=2u ng=3",
                  "15 uA, gm/Id 10; 3 x 2u fingers as xmrn, xmsn2; L 2u: low Vth, gm/gds 32;\n"
                  "its Vgs window with xmabp holds gp-gn at 0.43 V")],
            ]),
            (2, "output stage", [
                [("mop", "pmos", "out gp vdd vdd", "w=120u l=0.5u ng=12",
                  "80 uA rest, gm/Id 17 (1.3 mS), moderate inversion; 12 x 10u fingers (PMOS limit 15u);\n"
                  "L 0.5u: low Vsg and Cgs for p2, gm/gds 130")],
                [("mon", "nmos", "out gn vss vss", "w=30u l=0.8u ng=12",
                  "80 uA rest, gm/Id 14 (1.1 mS); 12 x 2.5u fingers; L 0.8u: gm/gds 30 (NMOS gain is low),\n"
                  "Vgs 0.35 V: gn 12 mV over the summing cascode edge at tt (tight, see notes)")],
            ]),
            (2, "Miller compensation", [
                [("cc1", "cmim", "out cz1", "w=30u l=30u",
                  "1.35 pF: UGF gm_in/(2 pi 2 Cc) 10.7 MHz, both pairs on")],
                [("rz1", "rppd", "cz1 gp", "w=1u l=24u body=vss",
                  "6.2 kohm > 1/gm_mop 0.75 kohm: RHP zero moved to LHP, 21 MHz (R4)")],
                [("cc2", "cmim", "out cz2", "w=30u l=30u",
                  "1.35 pF, as xcc1, to the NMOS gate")],
                [("rz2", "rppd", "cz2 gn", "w=1u l=24u body=vss",
                  "6.2 kohm, as xrz1")],
            ]),
        ],
        "load_name": "cw_{net}",
        "loads": [
            ("out", "60f", ""), ("gp", "45f", ""), ("gn", "35f", ""),
            ("lt", "30f", ""), ("lb", "12f", ""), ("vabp", "15f", ""),
            ("vabn", "12f", ""), ("sp1", "25f", ""), ("sn1", "5f", ""),
            ("cz1", "5f", ""), ("cz2", "5f", ""), ("vbn", "20f", ""),
            ("vbp", "20f", ""),
        ],
        "load_notes":
            "out: both output arrays, two cmim bottom plates, pin route. "
            "gp, gn: 12-finger gates, rppd head, route to summing;\n"
            "gp, lt, sp1 also carry the n-well of xmabp, xmrp, xmsp2 (about 20 fF each). "
            "vbn, vbp: bias routes. Others: short local wires.",
    },
}


def text(lines, x, y, words, size):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def part(lines, labels, kind, name, x, y, nets, size, reason):
    symbol, fixed, pins = KINDS[kind]
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 "
                 f"{{name={name} {size} {fixed} spiceprefix=X}}")
    # one label per pin
    for net, (dx, dy, flip) in zip(nets.split(), pins):
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l{next(labels)} lab={net}}}")
    if reason:
        text(lines, x + 110, y - 25, reason, 0.2)


def schematic(cell):
    lines, labels = [HEADER.replace("{kind}", "K {}")], itertools.count(1)
    # title and draft note
    text(lines, -300, -160, cell["title"], 0.6)
    text(lines, -300, -100, NOTE, 0.3)
    # ports in symbol order
    for number, port in enumerate(cell["ports"].split(), 1):
        lines.append(f"C {{iopin.sym}} -300 {30 * number} 0 0 {{name=p{number} lab={port}}}")
    # sections stacked per column
    bottom = {}
    for column, heading, rows in cell["sections"]:
        span = range(column, column + max(len(row) for row in rows))
        top = max(bottom.get(index, 0) for index in span)
        text(lines, COLUMN * column, top, heading, 0.4)
        for row_index, row in enumerate(rows):
            for offset, device in enumerate(row):
                name, kind, nets, size, reason = device
                part(lines, labels, kind, name, COLUMN * (column + offset),
                     top + HEADING + ROW * row_index, nets, size, reason)
        for index in span:
            bottom[index] = top + HEADING + ROW * len(rows)
    # wire loads under all sections
    top = max(bottom.values())
    text(lines, 0, top, "estimated wire loads", 0.4)
    for index, (net, capacitance, reason) in enumerate(cell["loads"]):
        x = 20 + LOAD_PITCH * (index % LOADS_PER_ROW)
        y = top + 100 + 150 * (index // LOADS_PER_ROW)
        name = cell["load_name"].format(number=index + 1, net=net)
        part(lines, labels, "cpara", name, x, y, f"{net} vss", f"C={capacitance}", "")
        if reason:
            text(lines, x - 30, y + 45, reason, 0.15)
    if cell["load_notes"]:
        load_rows = (len(cell["loads"]) - 1) // LOADS_PER_ROW + 1
        text(lines, 0, top + 150 * load_rows + 30, cell["load_notes"], 0.2)
    return "\n".join(lines) + "\n"


def symbol(cell):
    ports = cell["ports"].split()
    height = 20 * len(ports)
    lines = [HEADER.replace("{kind}", SYMBOL_KIND)]
    # body outline
    for corners in ((-80, -20, 80, -20), (80, -20, 80, height),
                    (80, height, -80, height), (-80, height, -80, -20)):
        lines.append("L 4 {} {} {} {} {{}}".format(*corners))
    text(lines, -80, -50, "@symname", 0.3)
    text(lines, -80, height + 5, "@name", 0.25)
    # pins on the left in port order
    for number, port in enumerate(ports, 1):
        y = 20 * (number - 1)
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} "
                     f"{{name={port} dir=inout sim_pinnumber={number}}}")
        text(lines, -75, y - 6, port, 0.2)
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        sys.exit("usage: python3 xschem/draft.py OUTDIR [CELL ...]")
    folder, names = Path(arguments[0]), arguments[1:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"unknown cell: {' '.join(unknown)} (cells: {' '.join(CELLS)})")
    # write each cell
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.sch").write_text(schematic(CELLS[name]))
        (folder / f"{name}.sym").write_text(symbol(CELLS[name]))


if __name__ == "__main__":
    main(sys.argv[1:])
