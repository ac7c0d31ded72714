# ============================================================================
# ducat/kits/sky130.py : SKY130 layers and 5 V device rules
# ============================================================================
from __future__ import annotations

from ducat.kits import Kit, Layer, MosRules, frozen_map

LAYERS = {
    "nwell":   Layer(64, 20),
    "diff":    Layer(65, 20),
    "tap":     Layer(65, 44),
    "poly":    Layer(66, 20),
    "licon":   Layer(66, 44),
    "npc":     Layer(95, 20),
    "nsdm":    Layer(93, 44),
    "psdm":    Layer(94, 20),
    "hvi":     Layer(75, 20),
    "li1":     Layer(67, 20, "li1"),
    "mcon":    Layer(67, 44),
    "met1":    Layer(68, 20, "met1"),
    "via":     Layer(68, 44),
    "met2":    Layer(69, 20, "met2"),
}

# (label, pin) datatypes of each routing layer
LABELS = {
    "li1":  (5, 16),
    "met1": (5, 16),
    "met2": (5, 16),
}

# Values are the tighter of the KLayout deck and Magic's full rules for
# diffusion inside the thick-oxide marker (mvndiff, mvpdiff, mvnsd, mvpsd).
RULES = MosRules(
    min_w=420,
    min_l=500,
    diff_space=300,
    poly_space=210,
    poly_endcap=200,
    poly_to_diff=300,
    contact=170,
    contact_space=170,
    contact_to_gate=55,
    contact_diff_enclosure=55,
    contact_diff_end=60,
    contact_poly_enclosure=80,
    contact_poly_end=80,
    poly_contact_to_diff=380,
    poly_contact_implant=100,
    contact_tap_end=120,
    li_width=170,
    li_space=170,
    li_end=80,
    mcon=170,
    mcon_space=190,
    m1_mcon_enclosure=30,
    m1_mcon_end=60,
    m1_width=140,
    m1_space=140,
    via=150,
    via_space=170,
    via_enclosure=55,
    via_end=85,
    m2_width=140,
    m2_space=140,
    implant_enclosure=125,
    well_enclosure=330,
    marker_enclosure=330,
    tap_to_diff=700,
)

SKY130 = Kit(
    name="sky130",
    dbu_um=0.001,
    grid=5,
    layers=frozen_map(LAYERS),
    label_datatypes=frozen_map(LABELS),
    nfet="sky130_fd_pr__nfet_g5v0d10v5",
    pfet="sky130_fd_pr__pfet_g5v0d10v5",
    rules=RULES,
)
