# ============================================================================
# ducat/kits/sky130.py : SKY130 layers, device, MIM and resistor rules
# ============================================================================
from __future__ import annotations

from ducat.kits import Cut, Kit, Layer, Metal, MimRules, MosRules, PolyResRules, RoutingRules, frozen_map

LAYERS = {
    "nwell":   Layer(64, 20),
    "diff":    Layer(65, 20),
    "tap":     Layer(65, 44),
    "poly":    Layer(66, 20),
    "polyres": Layer(66, 13),
    "urpm":    Layer(79, 20),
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
    "via2":    Layer(69, 44),
    "met3":    Layer(70, 20, "met3"),
    "via3":    Layer(70, 44),
    "met4":    Layer(71, 20, "met4"),
    "capm":    Layer(89, 44),
}

# (label, pin) datatypes of each routing layer
LABELS = {
    "li1":  (5, 16),
    "met1": (5, 16),
    "met2": (5, 16),
    "met3": (5, 16),
    "met4": (5, 16),
}

# Rules for diffusion inside the thick-oxide marker (Magic's mvndiff, mvpdiff,
# mvnsd and mvpsd), in nm. poly_endcap, poly_to_diff and tap_to_diff are drawn
# wider than their rules (130, 75 and 370 nm) to leave room for the straps.
RULES = MosRules(
    min_w                = 420,      # model bins start at 0.42 um
    min_l_n              = 500,      # poly.13
    min_l_p              = 500,      # poly.13
    max_w                = 1000000,  # model bins end at 1010 um
    max_l                = 20000,    # model bins end at 20.2 um
    poly_endcap          = 200,      # poly.8
    poly_to_diff         = 300,      # poly.4
    contact              = 170,      # licon.1
    contact_space        = 170,      # licon.2
    contact_to_gate      = 55,       # licon.11
    contact_diff_end     = 60,       # licon.5c
    contact_poly_end     = 80,       # licon.8a
    poly_contact_implant = 100,      # npc enclosure of licon
    contact_tap_end      = 120,      # licon.7
    li_end               = 80,       # li.5
    mcon                 = 170,      # ct.1
    mcon_space           = 190,      # ct.2
    m1_mcon_enclosure    = 30,       # m1.4
    m1_mcon_end          = 60,       # m1.5
    met1_space           = 140,      # m1.2
    via                  = 150,      # via.1a
    via_space            = 170,      # via.2
    via_enclosure        = 55,       # via.4a, m2.4
    via_end              = 85,       # via.5a, m2.5
    implant_enclosure    = 125,      # nsd.5a, psd.5a
    well_enclosure       = 330,      # diff/tap.17, diff/tap.19
    marker_enclosure     = 330,
    tap_to_diff          = 700,      # diff/tap.15b
    tap_reach            = 15000,    # LU.2, diffusion to its tap
)

# MIM capacitor cap_mim_m3_1, in nm, from sky130A_mr.drc and Magic's sky130A.tech.
# max_side is the 20 um that capm.6 of sky130A.lydrc states. That deck only flags
# capm over 40 um, and the sign-off decks do not check a side at all.
MIM = MimRules(
    bottom_layer       = "met3",
    top_layer          = "met4",
    cut_layer          = "via3",
    tie_layer          = "via3",
    min_side           = 1000,     # capm.1
    max_side           = 20000,    # capm.6
    capm_space         = 840,      # capm.2a
    plate_space        = 1200,     # capm.2b
    plate_enclosure    = 140,      # capm.3
    via_enclosure      = 140,      # capm.4
    via_clearance      = 140,      # capm.5
    via                = 200,      # via3.1
    cut_space          = 200,      # via3.2
    met3_via_enclosure = 60,       # via3.4
    met3_via_end       = 90,       # via3.5
    met4_via_enclosure = 65,       # m4.3
    met4_width         = 300,      # m4.1
    met4_space         = 300,      # m4.2
    met4_capm_space    = 0,        # no rule
)

# Rules of the 2 kOhm/sq poly resistor (res_xhigh_po, Magic's uhrpoly), in nm.
# The deck's rpm.* rules are written for rpm and are kept here on urpm. The
# contact slot starts at the edge of poly.res, as in Magic's own output, so
# the head reaches 2.08 um past the marker.
POLY_RES_RULES = PolyResRules(
    widths               = (350, 690, 1410, 2850, 5730),  # res_xhigh_po_0p35 to _5p73
    min_width            = 350,      # res_xhigh_po_0p35
    max_width            = 5730,     # res_xhigh_po_5p73
    min_length           = 500,      # lmin of Magic's res_xhigh_po devices
    strip_space          = 480,      # poly.9
    head_length          = 2080,     # licon.1c + li.5, less 80 under poly.res
    slot_width           = 190,      # licon.1b
    slot_length          = 2000,     # licon.1c
    slot_space           = 510,      # licon.2c
    slot_enclosure       = 80,       # licon.8a
    slot_offset          = 0,
    pad_enclosure        = 80,       # li.5
    urpm_enclosure       = 200,      # rpm.3
    urpm_width           = 1270,     # urpm.1a
    psdm_enclosure       = 110,      # rpm.4
    psdm_space           = 380,      # psdm.1
    npc_enclosure        = 95,       # rpm.5
    salblock_enclosure   = 0,
    extblock_enclosure   = 0,
    tap_space            = 480,      # poly.9
    thick_oxide          = True,
)

# Block wiring, in nm, from the kit's technology LEF of sky130_fd_sc_hd at
# the nominal corner and the periphery rules it cites.  Current limits are
# the LEF's average DC figures at Tj = 90 C.  Spacing is left to DRC.
ROUTING = RoutingRules(
    metals=frozen_map({
        #              width  area(nm2)  mA/um
        "met1": Metal(   140,     83000,   2.8),   # m1.1, m1.6
        "met2": Metal(   140,     67600,   2.8),   # m2.1, m2.6
        "met3": Metal(   300,    240000,   6.8),   # m3.1, m3.6
        "met4": Metal(   300,    240000,   6.8),   # m4.1, m4.4a
    }),
    cuts=frozen_map({
        #                below   above  size  below end  above end    mA
        "via":  Cut("met1", "met2",  150,        85,        85, 0.29),   # via.1a, via.5a, m2.5
        "via2": Cut("met2", "met3",  200,        85,        65, 0.48),   # via2.1a, via2.4a, m3.4
        "via3": Cut("met3", "met4",  200,        90,        65, 0.48),   # via3.1, via3.5, m4.3
    }),
)

SKY130 = Kit(
    name="sky130",
    dbu_um=0.001,
    grid=5,
    layers=frozen_map(LAYERS),
    label_datatypes=frozen_map(LABELS),
    local_interconnect=True,
    size_suffix="",
    latchup_rule="LU.2",
    nfet="sky130_fd_pr__nfet_g5v0d10v5",
    pfet="sky130_fd_pr__pfet_g5v0d10v5",
    rules=RULES,
    mimcap="sky130_fd_pr__cap_mim_m3_1",
    mim=MIM,
    poly_res_model="sky130_fd_pr__res_xhigh_po",
    poly_res=POLY_RES_RULES,
    routing=ROUTING,
)
