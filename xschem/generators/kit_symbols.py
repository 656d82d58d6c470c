# =============================================================================
# kit_symbols.py          PDK symbols and pin offsets for the generators
# =============================================================================

SYMBOLS = {
    "nmos":  "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos":  "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd":  "sg13g2_pr/rppd.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim":  "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}

# offsets from the instance origin, rotation 0, no flip
MOS_PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
TOP = (0, -30)
BOTTOM = (0, 30)
