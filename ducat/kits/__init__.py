# ============================================================================
# ducat/kits/__init__.py : process kits known to the library
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass
from types import MappingProxyType
from typing import Mapping, Optional

__all__ = ["Cut", "Kit", "Layer", "Metal", "MimRules", "MosRules", "PolyResRules", "RoutingRules", "get_kit",
           "KNOWN_KITS"]


@dataclass(frozen=True)
class Layer:
    """GDS layer and datatype, with the LEF name for routing layers."""

    gds_layer: int
    datatype: int
    lef_name: str = ""


@dataclass(frozen=True)
class MosRules:
    """Drawing rules of one device family, in database units."""

    # device limits
    min_w: int
    min_l_n: int
    min_l_p: int
    max_w: int
    max_l: int

    # diffusion and poly
    poly_endcap: int
    poly_to_diff: int

    # contacts to diffusion, poly and taps
    contact: int
    contact_space: int
    contact_to_gate: int
    contact_diff_end: int
    contact_poly_end: int
    poly_contact_implant: int
    contact_tap_end: int

    # Local interconnect and first metals.  On a kit without local
    # interconnect the mcon fields describe the contact as first metal meets it.
    li_end: int
    mcon: int
    mcon_space: int
    m1_mcon_enclosure: int
    m1_mcon_end: int
    met1_space: int
    via: int
    via_space: int
    via_enclosure: int
    via_end: int

    # implants, wells and the thick-oxide marker
    implant_enclosure: int
    well_enclosure: int
    marker_enclosure: int
    tap_to_diff: int
    tap_reach: int


@dataclass(frozen=True)
class MimRules:
    """Layers and rules of the MIM capacitor, the rules in database units.

    The met3 and met4 fields hold the rules of the bottom-plate and top-plate
    metals, which are met3 and met4 on SKY130 and Metal5 and TopMetal1 on SG13G2.
    """

    # bottom and top plate metals, the cut on the capm, and the cut from the
    # top metal down to the bottom plate beside a capm
    bottom_layer: str
    top_layer: str
    cut_layer: str
    tie_layer: str

    # unit side
    min_side: int
    max_side: int

    # capm and its bottom plate
    capm_space: int
    plate_space: int
    plate_enclosure: int
    via_enclosure: int
    via_clearance: int

    # cuts and the top metal
    via: int
    cut_space: int
    met3_via_enclosure: int
    met3_via_end: int
    met4_via_enclosure: int
    met4_width: int
    met4_space: int
    met4_capm_space: int


@dataclass(frozen=True)
class PolyResRules:
    """Drawing rules of the precision poly resistor, in database units.

    A kit whose models are named by width lists its widths, and any other
    kit leaves ``widths`` empty and takes every width on the grid from
    ``min_width`` to ``max_width``.  Enclosures of layers that a kit does
    not have are 0.
    """

    # device limits
    widths: tuple[int, ...]
    min_width: int
    max_width: int
    min_length: int

    # body, heads and contacts
    strip_space: int
    head_length: int
    slot_width: int
    slot_length: int
    slot_space: int
    slot_enclosure: int
    slot_offset: int
    pad_enclosure: int

    # implant, markers and blocking layers around the poly
    urpm_enclosure: int
    urpm_width: int
    psdm_enclosure: int
    psdm_space: int
    npc_enclosure: int
    salblock_enclosure: int
    extblock_enclosure: int

    # substrate tie
    tap_space: int
    thick_oxide: bool


@dataclass(frozen=True)
class Metal:
    """Width and area rules of a routing metal, in database units, and its
    average DC current limit in mA per um of width."""

    width: int
    area: int
    current_ma_um: float


@dataclass(frozen=True)
class Cut:
    """A via between two metals: its size and the end enclosure (the larger
    of the two a rule gives) of each metal, in database units, and its
    average DC current limit."""

    below: str
    above: str
    size: int
    below_end: int
    above_end: int
    current_ma: float


@dataclass(frozen=True)
class RoutingRules:
    """Metals and cuts that block wiring is drawn with, lowest first."""

    metals: Mapping[str, Metal]
    cuts: Mapping[str, Cut]

    def metal(self, name: str) -> Metal:
        try:
            return self.metals[name]
        except KeyError:
            raise ValueError(f"{name} is not a routing metal") from None

    def cut(self, below: str, above: str) -> tuple[str, Cut]:
        for name, cut in self.cuts.items():
            if (cut.below, cut.above) == (below, above):
                return name, cut
        raise ValueError(f"no cut joins {below} to {above}")


@dataclass(frozen=True)
class Kit:
    """Layers, rules and device names that the generators draw with."""

    name: str
    dbu_um: float
    grid: int
    layers: Mapping[str, Layer]
    label_datatypes: Mapping[str, tuple[int, int]]
    local_interconnect: bool
    size_suffix: str
    latchup_rule: str
    nfet: str
    pfet: str
    rules: MosRules
    mimcap: str
    mim: Optional[MimRules]
    poly_res_model: str
    poly_res: Optional[PolyResRules]
    routing: Optional[RoutingRules] = None

    def layer(self, name: str) -> Layer:
        try:
            return self.layers[name]
        except KeyError:
            raise ValueError(f"kit {self.name} has no layer {name!r}") from None

    def has(self, name: str) -> bool:
        return name in self.layers

    def on_grid(self, value: int) -> bool:
        return value % self.grid == 0

    def mim_rules(self) -> MimRules:
        if self.mim is None:
            raise ValueError(f"the MIM capacitor is not drawn on {self.name} yet")
        return self.mim

    def poly_res_rules(self) -> PolyResRules:
        if self.poly_res is None:
            raise ValueError(f"the poly resistor is not drawn on {self.name} yet")
        return self.poly_res

    def poly_resistor(self, width: int) -> str:
        """Model of a resistor strip: ..._0p69 for a fixed width of 690 nm, else the kit's one model."""
        rules = self.poly_res_rules()
        if rules.widths:
            if width not in rules.widths:
                raise ValueError(f"{self.name} has no poly resistor of width {width * self.dbu_um:g} um")
            return f"{self.poly_res_model}_{width * self.dbu_um:.2f}".replace(".", "p")
        if not (rules.min_width <= width <= rules.max_width and self.on_grid(width)):
            raise ValueError(f"{self.name} has no poly resistor of width {width * self.dbu_um:g} um")
        return self.poly_res_model

    def routing_rules(self) -> RoutingRules:
        if self.routing is None:
            raise ValueError(f"block wiring is not drawn on {self.name} yet")
        return self.routing

    def device(self, polarity: str) -> str:
        if polarity == "n":
            return self.nfet
        if polarity == "p":
            return self.pfet
        raise ValueError(f"polarity must be 'n' or 'p', got {polarity!r}")


def frozen_map(mapping: dict) -> Mapping:
    return MappingProxyType(dict(mapping))


def get_kit(name: str) -> Kit:
    if name == "sky130":
        from ducat.kits.sky130 import SKY130

        return SKY130
    if name == "sg13g2":
        from ducat.kits.sg13g2 import SG13G2

        return SG13G2
    raise ValueError(f"kit {name!r} is unknown; known kits: {', '.join(KNOWN_KITS)}")


KNOWN_KITS: tuple[str, ...] = ("sky130", "sg13g2")
