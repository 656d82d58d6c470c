#!/usr/bin/env python3
# =============================================================================
# if_load_bias.py         types out the if_load and bias schematics
# =============================================================================

import sys
from pathlib import Path

from kit_symbols import BOTTOM, MOS_PINS, SYMBOLS, TOP

XSCHEM = Path(__file__).resolve().parents[1]
RULE = "=" * 50

PINS = {
    **MOS_PINS,
    "rppd": {"P": TOP, "M": BOTTOM},
    "cmim": {"c0": TOP, "c1": BOTTOM},
    "cpara": {"c0": TOP, "c1": BOTTOM},
}


# ------------------------------------------------------------------------------
# Schematic writer
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, cell, title):
        self.lines = [
            "v {xschem version=3.4.8RC file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{RULE}}} 0 -760 0 0 0.4 0.4 {{}}",
            f"T {{{cell}.sch    {title}}} 0 -730 0 0 0.4 0.4 {{}}",
            f"T {{{RULE}}} 0 -700 0 0 0.4 0.4 {{}}",
            "T {typed out by xschem/generators/if_load_bias.py} 0 -670 0 0 0.25 0.25 {}",
        ]
        self.labels = 0

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def ports(self, x, y, names):
        self.text(x - 20, y - 40, "ports", 0.3)
        for index, net in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 30 * index} 0 0 "
                              f"{{name=p{index + 1} lab={net}}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, kind, name, x, y, nets, note, **size):
        if kind in ("nmos", "pmos"):
            attrs = (f"name={name} l={size['l']} w={size['w']} ng={size.get('ng', 1)} "
                     f"m=1 model=sg13_lv_{kind} spiceprefix=X")
        elif kind == "rppd":
            attrs = (f"name={name} w={size['w']} l={size['l']} model=rppd "
                     f"body=vss spiceprefix=X b=0 m=1")
        elif kind == "cmim":
            attrs = f"name={name} model=cap_cmim w={size['w']} l={size['l']} m=1 spiceprefix=X"
        else:
            attrs = f"name={name} model=cparasitic C=5f spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, 0 if (dx < 0 or kind not in ("nmos", "pmos")) else 1)
        if note:
            self.text(x + 110, y - 10, note)

    def wire_loads(self, x, y, nets, first):
        self.text(x - 20, y - 80, "wire loads", 0.3)
        for index, net in enumerate(nets):
            self.device("cpara", f"C{first + index}", x + 120 * index, y,
                        {"c0": net, "c1": "vss"}, None)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------------------
# Symbol writer
# ------------------------------------------------------------------------------

def symbol(path, left, right, top, bottom):
    rows = max(len(left), len(right), 2)
    half = 20 * rows + 20
    lines = [
        "v {xschem version=3.4.8RC file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"B 4 -80 {-half} 80 {half} {{}}",
        "T {@symname} -60 -10 0 0 0.3 0.3 {}",
        f"T {{@name}} 85 {-half - 20} 0 0 0.25 0.25 {{}}",
    ]
    pins = []
    for index, name in enumerate(left):
        pins.append((name, -100, -half + 40 + 40 * index, "left"))
    for index, name in enumerate(right):
        pins.append((name, 100, -half + 40 + 40 * index, "right"))
    for name in top:
        pins.append((name, 0, -half - 20, "top"))
    for name in bottom:
        pins.append((name, 0, half + 20, "bottom"))
    return lines, pins


def write_symbol(path, order, left, right, top, bottom):
    lines, pins = symbol(path, left, right, top, bottom)
    place = {name: (x, y, side) for name, x, y, side in pins}
    for name in order:
        x, y, side = place[name]
        if side == "left":
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            label = (-75, y - 5)
        elif side == "right":
            lines.append(f"L 4 80 {y} 100 {y} {{}}")
            label = (75 - 10 * len(name), y - 5)
        elif side == "top":
            lines.append(f"L 4 0 {y} 0 {y + 20} {{}}")
            label = (5, y + 20)
        else:
            lines.append(f"L 4 0 {y - 20} 0 {y} {{}}")
            label = (5, y - 40)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        lines.append(f"T {{{name}}} {label[0]} {label[1]} 0 0 0.2 0.2 {{}}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# if_load
# ------------------------------------------------------------------------------

def if_load(p):
    order = ["ifp", "ifn", "cm_drive", "cm_centre", "nbias", "pbias", "vdd", "vss"]
    s = Sheet("if_load", "Z-node load with common-mode feedback")
    s.ports(-500, -600, order)
    unit = dict(w="1e-6", l=p["unit_l"])

    s.text(0, -640, "load resistors", 0.3)
    s.device("rppd", "R1", 40, -560, {"P": "ifp", "M": "centre"},
             "750 ohm, sets k RLeff", w="2e-6", l=p["rl_l"])
    s.device("rppd", "R2", 40, -420, {"P": "ifn", "M": "centre"},
             "matches R1", w="2e-6", l=p["rl_l"])

    s.text(600, -640, "sense divider", 0.3)
    s.device("rppd", "R3", 640, -560, {"P": "ifp", "M": "ifp_mid"}, "unit, 2 units per side", **unit)
    s.device("rppd", "R4", 640, -420, {"P": "ifp_mid", "M": "sense"}, "unit", **unit)
    s.device("rppd", "R5", 640, -280, {"P": "ifn", "M": "ifn_mid"}, "unit", **unit)
    s.device("rppd", "R6", 640, -140, {"P": "ifn_mid", "M": "sense"}, "unit", **unit)
    s.device("rppd", "R7", 640, 0, {"P": "sense", "M": "vss"}, "halves the common mode", **unit)

    s.text(1200, -640, "reference divider", 0.3)
    s.device("rppd", "R8", 1240, -560, {"P": "vdd", "M": "ref_top"}, "unit", **unit)
    s.device("rppd", "R9", 1240, -420, {"P": "ref_top", "M": "ref_mid"}, "unit", **unit)
    s.device("rppd", "R10", 1240, -280, {"P": "ref_mid", "M": "ref"}, "unit", **unit)
    s.device("rppd", "R11", 1240, -140, {"P": "ref", "M": "vss"}, "vdd/4, same as sense at vdd/2", **unit)

    s.text(0, -260, "centre current", 0.3)
    s.device("pmos", "M1", 0, -180, {"S": "vdd", "G": "pbias", "D": "centre", "B": "vdd"},
             p["m1_note"], w=p["m1_w"], l="1u", ng=p["m1_ng"])
    s.device("pmos", "M2", 0, -40, {"S": "vdd", "G": "trim", "D": "trim", "B": "vdd"},
             "trim mirror input", w=p["m2_w"], l=p["trim_l"], ng=1)
    s.device("pmos", "M3", 0, 100, {"S": "vdd", "G": "trim", "D": "centre", "B": "vdd"},
             p["m3_note"], w=p["m3_w"], l=p["trim_l"], ng=p["m3_ng"])
    s.device("nmos", "M4", 0, 240, {"D": "trim", "G": "cm_centre", "S": "vss", "B": "vss"},
             p["m4_note"], w=p["m4_w"], l=p["m4_l"], ng=1)
    s.device("rppd", "R12", 0, 380, {"P": "cm_centre", "M": "comp"},
             p["r12_note"], w="1e-6", l=p["r12_l"])
    s.device("cmim", "C1", 0, 520, {"c0": "comp", "c1": "vss"},
             p["c1_note"], w=p["c1_side"], l=p["c1_side"])
    s.device("cmim", "C2", 0, 660, {"c0": "comp", "c1": "vdd"},
             p["c2_note"], w=p["c2_side"], l=p["c2_side"])
    s.text(-200, 740, "C1 and C2 split the pole capacitance so that the vdd ramp", 0.25)
    s.text(-200, 765, "leaves comp near its final voltage, because the 5 uA amplifier", 0.25)
    s.text(-200, 790, "would need 300 ns to slew it up from vss.", 0.25)

    s.text(1800, -640, "CMFB amplifier", 0.3)
    s.device("pmos", "M5", 1800, -560, {"S": "vdd", "G": "pbias", "D": "tail", "B": "vdd"},
             p["m5_note"], w=p["m5_w"], l="1u", ng=1)
    s.device("pmos", "M6", 1800, -420, {"S": "tail", "G": "sense", "D": "cm_drive", "B": "tail"},
             "weak inversion, bulk on source", w=p["pair_w"], l=p["pair_l"], ng=p["pair_ng"])
    s.device("pmos", "M7", 1800, -280, {"S": "tail", "G": "ref", "D": "mirror", "B": "tail"},
             "matches M6", w=p["pair_w"], l=p["pair_l"], ng=p["pair_ng"])
    s.device("nmos", "M8", 1800, -140, {"D": "mirror", "G": "mirror", "S": "vss", "B": "vss"},
             "long load for gain", w=p["load_w"], l=p["load_l"], ng=1)
    s.device("nmos", "M9", 1800, 0, {"D": "cm_drive", "G": "mirror", "S": "vss", "B": "vss"},
             "matches M8", w=p["load_w"], l=p["load_l"], ng=1)

    s.wire_loads(600, 260, ["centre", "ifp_mid", "ifn_mid", "sense", "ref_top", "ref_mid",
                            "ref", "trim", "tail", "mirror", "comp"], 3)
    s.write(XSCHEM / "if_load.sch")
    write_symbol(XSCHEM / "if_load.sym", order, ["nbias", "pbias", "cm_drive", "cm_centre"],
                 ["ifp", "ifn"], ["vdd"], ["vss"])


# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

def bias(p):
    order = ["iref", "y", "nbias", "pbias", "vdd", "vss"]
    s = Sheet("bias", "reference mirrors, bias lines and Y node")
    s.ports(-500, -600, order)

    s.text(0, -640, "reference", 0.3)
    s.device("nmos", "M1", 0, -560, {"D": "iref", "G": "iref", "S": "vss", "B": "vss"},
             p["m1_note"], w=p["ref_w"], l=p["ref_l"], ng=2)
    s.device("nmos", "M2", 0, -420, {"D": "pbias", "G": "iref", "S": "vss", "B": "vss"},
             p["m2_note"], w=p["ref_w"], l=p["ref_l"], ng=2)

    s.text(600, -640, "bias lines", 0.3)
    s.device("pmos", "M3", 600, -560, {"S": "vdd", "G": "pbias", "D": "pbias", "B": "vdd"},
             "pbias diode, two units at 20 uA", w="8u", l="1u", ng=2)
    s.device("pmos", "M4", 600, -420, {"S": "vdd", "G": "pbias", "D": "nbias", "B": "vdd"},
             "20 uA into the nbias diode", w="8u", l="1u", ng=2)
    s.device("nmos", "M5", 600, -280, {"D": "nbias", "G": "nbias", "S": "vss", "B": "vss"},
             "nbias diode, two units at 20 uA", w="4u", l="1u", ng=2)

    s.text(1200, -640, "Y node", 0.3)
    s.device("pmos", "M6", 1200, -560, {"S": "vdd", "G": "pbias", "D": "y", "B": "vdd"},
             "20 uA, two pbias units", w="8u", l="1u", ng=2)
    s.device("rppd", "R1", 1220, -420, {"P": "y", "M": "vss"},
             "11.9 kohm, 0.25 V at tt", w="1e-6", l=p["ry_l"])

    s.text(1800, -640, "bypass", 0.3)
    s.device("cmim", "C1", 1820, -560, {"c0": "y", "c1": "vss"},
             p["cy_note"], w=p["cy_side"], l=p["cy_side"])
    s.device("cmim", "C2", 1820, -420, {"c0": "pbias", "c1": "vdd"},
             p["cb_note"], w=p["cb_side"], l=p["cb_side"])
    s.device("cmim", "C3", 1820, -280, {"c0": "nbias", "c1": "vss"},
             p["cb_note"], w=p["cb_side"], l=p["cb_side"])

    s.write(XSCHEM / "bias.sch")
    write_symbol(XSCHEM / "bias.sym", order, ["iref", "y"], ["nbias", "pbias"], ["vdd"], ["vss"])


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

IF_LOAD = dict(
    rl_l="5.52e-6", unit_l="116.5e-6",
    m1_w="32u", m1_ng=8, m1_note="80 uA fixed, eight pbias units",
    m2_w="10u", m3_w="40u", m3_ng=4, trim_l="0.5u",
    m3_note="4x M2, trims 30 to 210 uA",
    m4_w="8u", m4_l="1u", m4_note="gate range inside amplifier swing",
    c1_side="24e-6", c1_note="dominant pole, 0.86 pF",
    c2_side="16e-6", c2_note="0.38 pF, comp starts near 0.3 vdd",
    r12_l="26e-6", r12_note="about 6.8 kohm, zero near the output pole",
    m5_w="4u", m5_note="10 uA tail, one pbias unit",
    pair_w="20u", pair_l="2u", pair_ng=4,
    load_w="2u", load_l="4u",
)

BIAS = dict(
    ry_l="46.2e-6",
    ref_w="8u", ref_l="4u",
    m1_note="20 uA, long to hold the ratio", m2_note="20 uA into the pbias diode",
    cy_side="36e-6", cy_note="2 pF, holds Y against kickback",
    cb_side="18e-6", cb_note="0.5 pF, the gates add 2 to 3 pF",
)


if __name__ == "__main__":
    for pair in sys.argv[1:]:
        key, value = pair.split("=", 1)
        (IF_LOAD if key in IF_LOAD else BIAS)[key] = value
    if_load(IF_LOAD)
    bias(BIAS)
