#!/usr/bin/env python3
# =============================================================================
# ccii.py                 types out the ccii schematic and symbol
# =============================================================================

import sys
from pathlib import Path

from kit_symbols import BOTTOM, MOS_PINS, SYMBOLS, TOP

XSCHEM = Path(__file__).resolve().parents[1]
PORTS = ["y", "x", "xs", "z", "nbias", "pbias", "vdd", "vss"]
RULE = "=" * 50

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# kind, name, attributes, pins, reason

NMOS_PINS = ("D", "G", "S", "B")
PMOS_PINS = ("S", "G", "D", "B")
OFFSETS = {**MOS_PINS, "two": {"P": TOP, "M": BOTTOM}}


def mos(model, w, l, ng):
    return f"l={l} w={w} ng={ng} m=1 model=sg13_lv_{model} spiceprefix=X"


def res(model, w, l):
    return f"w={w} l={l} model={model} body=vss spiceprefix=X b=0 m=1"


def cmim(w, l):
    return f"model=cap_cmim w={w} l={l} m=1 spiceprefix=X"


GROUPS = [
    ("input pair and tail", [
        ("pmos", "M1", mos("pmos", "128u", "1u", 16), dict(S="vdd", G="pbias", D="tail", B="vdd"),
         "32 x pbias unit, 320 uA tail"),
        ("pmos", "M2", mos("pmos", "160u", "0.3u", 16), dict(S="tail", G="y", D="n1", B="tail"),
         "48 um2 for offset, weak inversion"),
        ("pmos", "M3", mos("pmos", "160u", "0.3u", 16), dict(S="tail", G="xs", D="d1", B="tail"),
         "matches M2"),
        ("nmos", "M4", mos("nmos", "16u", "1u", 2), dict(D="d1", G="d1", S="vss", B="vss"),
         "long load for offset, pole near 1 GHz"),
        ("nmos", "M5", mos("nmos", "16u", "1u", 2), dict(D="n1", G="d1", S="vss", B="vss"),
         "matches M4"),
    ]),
    ("X stage", [
        ("nmos", "M6", mos("nmos", "24u", "0.3u", 6), dict(D="x", G="n1", S="vss", B="vss"),
         "250 uA at the load Vgs"),
        ("pmos", "M7", mos("pmos", "50u", "0.3u", 10), dict(S="vdd", G="pg", D="x", B="vdd"),
         "10 x replica, 250 uA quiescent"),
    ]),
    ("Z copies", [
        ("nmos", "M8", mos("nmos", "60u", "0.3u", 15), dict(D="z", G="n1", S="vss", B="vss"),
         "k = 2.5 copy of M6"),
        ("pmos", "M9", mos("pmos", "125u", "0.3u", 25), dict(S="vdd", G="pg", D="z", B="vdd"),
         "k = 2.5 copy of M7"),
    ]),
    ("quasi-floating gate", [
        ("pmos", "M10", mos("pmos", "5u", "0.3u", 1), dict(S="vdd", G="pq", D="pq", B="vdd"),
         "replica of M7 at 1/10"),
        ("nmos", "M11", mos("nmos", "4u", "1u", 1), dict(D="pq", G="nbias", S="vss", B="vss"),
         "2 x nbias unit, 20 uA"),
        ("cmim", "C1", cmim("32e-6", "32e-6"), dict(P="pg", M="n1"),
         "1.5 pF, about 4 x PMOS gate load"),
        ("rhigh", "R1", res("rhigh", "0.5e-6", "75e-6"), dict(P="pg", M="pq"),
         "200 kohm, corner near 0.5 MHz"),
    ]),
    ("compensation", [
        ("cmim", "C2", cmim("31.5e-6", "31.5e-6"), dict(P="n1", M="cm"),
         "1.5 pF Miller, 60 deg at worst corner"),
        ("rppd", "R2", res("rppd", "2e-6", "6e-6"), dict(P="cm", M="x"),
         "800 ohm, LHP zero near crossover"),
    ]),
]

WIRE_NETS = ["tail", "d1", "n1", "pg", "pq", "cm"]


# -----------------------------------------------------------------------------
# Schematic text
# -----------------------------------------------------------------------------

def label(number, x, y, net, right):
    flip = 1 if right else 0
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} sig_type=std_logic lab={net}}}"


def write_schematic(groups, path):
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines += [f"T {{{RULE}}} 0 -760 0 0 0.4 0.4 {{}}",
              "T {ccii.sch    CCII+ current conveyor for the IF path} 0 -730 0 0 0.4 0.4 {}",
              "T {typed out by xschem/generators/ccii.py} 0 -670 0 0 0.25 0.25 {}",
              f"T {{{RULE}}} 0 -700 0 0 0.4 0.4 {{}}"]

    lines.append("T {ports} -360 -640 0 0 0.3 0.3 {}")
    for index, port in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} -340 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    count = 0
    column_x = 0
    for title, devices in groups:
        lines.append(f"T {{{title}}} {column_x} -640 0 0 0.3 0.3 {{}}")
        row_y = -560
        for kind, name, attributes, pins, reason in devices:
            shape = kind if kind in ("nmos", "pmos") else "two"
            lines.append(f"C {{{SYMBOLS[kind]}}} {column_x + 100} {row_y} 0 0 {{name={name} {attributes}}}")
            for pin, net in pins.items():
                dx, dy = OFFSETS[shape][pin]
                count += 1
                lines.append(label(count, column_x + 100 + dx, row_y + dy, net, dx >= 0 and shape != "two" or pin == "M"))
            lines.append(f"T {{{reason}}} {column_x + 160} {row_y - 20} 0 0 0.25 0.25 {{}}")
            row_y += 150
        column_x += 500

    lines.append(f"T {{wire loads}} {column_x} -640 0 0 0.3 0.3 {{}}")
    for index, net in enumerate(WIRE_NETS):
        x = column_x + 100 + 120 * (index % 3)
        y = -560 + 150 * (index // 3)
        lines.append(f"C {{{SYMBOLS['cpara']}}} {x} {y} 0 0 {{name=C{index + 10} model=cparasitic C=5f spiceprefix=X}}")
        count += 1
        lines.append(label(count, x, y - 30, net, False))
        count += 1
        lines.append(label(count, x, y + 30, "vss", False))

    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Symbol text
# -----------------------------------------------------------------------------

def write_symbol(path):
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "B 4 -80 -100 80 100 {}",
             "T {@symname} -60 -10 0 0 0.3 0.3 {}",
             "T {@name} 85 -120 0 0 0.25 0.25 {}"]
    places = {
        "y": ("left", -80), "x": ("left", -40), "xs": ("left", 40), "z": ("right", 0),
        "nbias": ("left", 80), "pbias": ("top", -40), "vdd": ("top", 40), "vss": ("bottom", 0),
    }
    for port in PORTS:
        side, offset = places[port]
        if side == "left":
            lines += [f"L 4 -100 {offset} -80 {offset} {{}}",
                      f"B 5 -102.5 {offset - 2.5} -97.5 {offset + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} -75 {offset - 5} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            lines += [f"L 4 80 {offset} 100 {offset} {{}}",
                      f"B 5 97.5 {offset - 2.5} 102.5 {offset + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} 55 {offset - 5} 0 0 0.2 0.2 {{}}"]
        elif side == "top":
            lines += [f"L 4 {offset} -120 {offset} -100 {{}}",
                      f"B 5 {offset - 2.5} -122.5 {offset + 2.5} -117.5 {{name={port} dir=inout}}",
                      f"T {{{port}}} {offset + 5} -95 0 0 0.2 0.2 {{}}"]
        else:
            lines += [f"L 4 {offset} 100 {offset} 120 {{}}",
                      f"B 5 {offset - 2.5} 117.5 {offset + 2.5} 122.5 {{name={port} dir=inout}}",
                      f"T {{{port}}} {offset + 5} 80 0 0 0.2 0.2 {{}}"]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_schematic(GROUPS, XSCHEM / "ccii.sch")
    write_symbol(XSCHEM / "ccii.sym")
