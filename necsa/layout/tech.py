"""SG13G2 layer map and the design-rule numbers the generator uses.

Stdlib only (this module runs inside KLayout's own Python).  All lengths are
integer nanometres (layout dbu = 1 nm); every coordinate the generator writes
is a multiple of GRID (5 nm).

Rule values are copied from the kit's DRC deck,
libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json (key names in
the comments) and the extra rules in rule_decks/sg13g2_maximal.drc;
`check_against_kit()` re-reads that JSON and reports any drift.
"""
import json
import os
from pathlib import Path

DBU_UM = 0.001          # 1 dbu = 1 nm
GRID = 5                # "grid": 0.005 um

# (layer, datatype) -- from rule_decks/layers_def.drc
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "m1": (8, 0),
    "m2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "m3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "via3": (49, 0),
    "m4": (50, 0),
    "via4": (66, 0),
    "m5": (67, 0),
    "topvia1": (125, 0),
    "tm1": (126, 0),
    "vmim": (129, 0),
    "text": (63, 0),
}
# pin shape (<metal>/2) and pin label (<metal>/25) purposes read by the LVS deck
PIN_DT = 2
LABEL_DT = 25
METAL_ORDER = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# ---------------------------------------------------------------- rule values (nm)
R = {
    # Activ (Act_a, Act_b)
    "act_w": 150, "act_s": 210,
    # GatPoly (Gat_a, Gat_b, Gat_c endcap, Gat_d space to Activ)
    "poly_w": 130, "poly_s": 180, "poly_endcap": 180, "poly_act_s": 70,
    # Cont (Cnt_a size, Cnt_b space, Cnt_b1 space in >4x4 arrays, Cnt_c Activ encl,
    # Cnt_d GatPoly encl, Cnt_e cont-on-poly to Activ, Cnt_f cont-on-Activ to poly)
    "cont": 160, "cont_s": 180, "cont_s_big": 200, "cont_act_enc": 70,
    "cont_poly_enc": 70, "cont_poly_act_s": 140, "cont_act_poly_s": 110,
    # pSD (pSD_a width, pSD_b space, pSD_c encl of P+Activ in NWell, pSD_d space to
    # N+Activ, pSD_j space to NFET gate)
    "psd_w": 310, "psd_s": 310, "psd_enc": 180, "psd_nact_s": 180, "psd_ngate_s": 300,
    # EXTBlock space to pSD (EXTB_c)
    "extb_psd_s": 310,
    # NWell (NW_a width, NW_b space same net, NW_b1 space different net,
    # NW_c encl of P+Activ, NW_d space to N+Activ, NW_e encl of N+ tie)
    "nw_w": 620, "nw_s": 620, "nw_s_diff": 1800, "nw_enc_pact": 310, "nw_nact_s": 310,
    "nw_enc_ntap": 240,
    # Metal1 (M1_a, M1_b, M1_e: 0.22 when a line >0.3 wide runs >1 um, M1_c1 endcap
    # enclosure of Cont, M1_d area)
    "m1_w": 160, "m1_s": 180, "m1_s_wide": 220, "m1_cont_endcap": 50, "m1_area": 90000,
    # Metal2..5 (Mn_a, Mn_b, Mn_e 0.24 when >0.39 wide runs >1 um, Mn_f 0.6 when
    # >10 um wide runs >10 um, Mn_d area)
    "mn_w": 200, "mn_s": 210, "mn_s_wide": 240, "mn_s_huge": 600, "mn_area": 144000,
    "mn_wide": 390, "mn_huge": 10000,
    # Via1..4 (V1_a/Vn_a size, V1_b/Vn_b space, V1_b1/Vn_b1 space in >3x3 arrays,
    # V1_c1/Vn_c1 endcap enclosure 0.05 -- used on every side for simplicity)
    "via": 190, "via_s": 220, "via_s_big": 290, "via_enc": 50,
    # TopVia1 (TV1_a size, TV1_b space, TV1_c Metal5 encl, TV1_d TopMetal1 encl)
    "tv1": 420, "tv1_s": 420, "tv1_m5_enc": 100, "tv1_tm1_enc": 420,
    # TopMetal1 (TM1_a width, TM1_b space)
    "tm1_w": 1640, "tm1_s": 1640,
    # MIM (Mim_b space, Mim_e TopMetal1 space to MIM)
    "mim_s": 600, "mim_tm1_s": 600,
}

# json key -> (our key, scale to nm)
_KIT_KEYS = {
    "Act_a": "act_w", "Act_b": "act_s", "Gat_a": "poly_w", "Gat_b": "poly_s", "Gat_c": "poly_endcap",
    "Gat_d": "poly_act_s", "Cnt_a": "cont", "Cnt_b": "cont_s", "Cnt_b1": "cont_s_big",
    "Cnt_c": "cont_act_enc", "Cnt_d": "cont_poly_enc", "Cnt_e": "cont_poly_act_s",
    "Cnt_f": "cont_act_poly_s", "pSD_a": "psd_w", "pSD_b": "psd_s", "pSD_c": "psd_enc",
    "pSD_d": "psd_nact_s", "pSD_j": "psd_ngate_s", "EXTB_c": "extb_psd_s", "NW_a": "nw_w",
    "NW_b": "nw_s", "NW_b1": "nw_s_diff", "NW_c": "nw_enc_pact", "NW_d": "nw_nact_s",
    "NW_e": "nw_enc_ntap", "M1_a": "m1_w", "M1_b": "m1_s", "M1_e": "m1_s_wide",
    "M1_c1": "m1_cont_endcap", "Mn_a": "mn_w", "Mn_b": "mn_s", "Mn_e": "mn_s_wide",
    "Mn_f": "mn_s_huge", "V1_a": "via", "V1_b": "via_s", "V1_b1": "via_s_big", "V1_c1": "via_enc",
    "Vn_a": "via", "Vn_b": "via_s", "Vn_b1": "via_s_big", "Vn_c1": "via_enc", "TV1_a": "tv1",
    "TV1_b": "tv1_s", "TV1_c": "tv1_m5_enc", "TV1_d": "tv1_tm1_enc", "TM1_a": "tm1_w",
    "TM1_b": "tm1_s", "Mim_b": "mim_s", "Mim_e": "mim_tm1_s",
}
_KIT_AREA = {"M1_d": "m1_area", "Mn_d": "mn_area"}   # um^2 -> nm^2

# ---------------------------------------------------------------- via definitions
# cut layer -> (lower metal, upper metal, size, space, space in big arrays,
#               lower enclosure, upper enclosure)
VIAS = {
    "via1": ("m1", "m2", R["via"], R["via_s"], R["via_s_big"], R["via_enc"], R["via_enc"]),
    "via2": ("m2", "m3", R["via"], R["via_s"], R["via_s_big"], R["via_enc"], R["via_enc"]),
    "via3": ("m3", "m4", R["via"], R["via_s"], R["via_s_big"], R["via_enc"], R["via_enc"]),
    "via4": ("m4", "m5", R["via"], R["via_s"], R["via_s_big"], R["via_enc"], R["via_enc"]),
    "topvia1": ("m5", "tm1", R["tv1"], R["tv1_s"], R["tv1_s"], R["tv1_m5_enc"], R["tv1_tm1_enc"]),
}
VIA_UP = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}

# ---------------------------------------------------------------- generator choices (nm)
# (not kit rules: our own pitches, each kept >= the rule it must honour)
WIRE = 300          # default M2 column / stub and M3 trunk width (>= via 190 + 2*50)
WIRE_WIDE = 1000    # trunk width for wide nets
COL_WIDE = 600      # device column width for wide nets
SPINE = 400         # M4 spine width
SPINE_WIDE = 1000    # supplies: under a mA over < 300 um of Metal4, a few mV
TRACK_SPACE = 300   # M3 track-to-track space (>= Mn_e 240)
SPINE_SPACE = 400   # M4 spine-to-spine space (>= Mn_e 240; Mn_f never reached, spines < 10 um)
DEV_GAP = 2000      # between device boxes in a row (>= NW_b1 1.8, TM1_b 1.64)
CH_MARGIN = 300     # row top -> first track, last track -> next row (tracks are the only Metal3 there)
POWER_NETS = ("vdd", "vss", "gnd", "avdd", "avss", "dvdd", "dvss", "vcc", "vee")


def snap(v) -> int:
    """nm value rounded (never truncated) to the 5 nm grid."""
    return int(round(float(v) / GRID)) * GRID


def um_to_nm(v_um) -> int:
    return snap(float(v_um) * 1000.0)


def kit_rule_file() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def check_against_kit(path=None) -> list:
    """Compare R with the kit's rule JSON; return a list of mismatch strings (empty = ok)."""
    p = Path(path) if path else kit_rule_file()
    rules = json.loads(p.read_text())["drc_rules"]
    bad = []
    for k, ours in _KIT_KEYS.items():
        if k not in rules:
            bad.append(f"{k}: not in kit")
            continue
        if round(float(rules[k]) * 1000) != R[ours]:
            bad.append(f"{k}: kit {rules[k]} um, ours {R[ours]} nm")
    for k, ours in _KIT_AREA.items():
        if round(float(rules[k]) * 1e6) != R[ours]:
            bad.append(f"{k}: kit {rules[k]} um2, ours {R[ours]} nm2")
    return bad
