# ============================================================================
# ducat/sizing/passives.py : MiM and poly resistor values from the models
# ============================================================================
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

__all__ = ["PassiveCorner", "mim_capacitance", "poly_resistance", "model_folder"]

# Passive corner names of the locked configurations, by kit
RES_CORNERS = {"sky130": ("typical", "high", "low"), "sg13g2": ("typical", "wcs", "bcs")}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# res_xhigh_po in models_resistors.spice of SKY130
XHIGH_LENGTH_OFFSET = 0.0592
XHIGH_WIDTH_OFFSET  = 0.056
XHIGH_CROWDING      = 0.0672
XHIGH_HEAD          = 188.2
XHIGH_HEAD_WIDTH    = 1.41
XHIGH_BODY_TC2      = 2.7e-6
XHIGH_HEAD_TC1      = -4.3e-4
XHIGH_HEAD_TC2      = -1.3e-5
XHIGH_TNOM          = 25.0

# cmim_core of SG13G2, per um of perimeter
CMIM_PERIMETER = 40e-18


@dataclass(frozen=True)
class PassiveCorner:
    """Process, passive corners and temperature of one locked corner."""

    process: str = "tt"
    res: str = "typical"
    cap: str = "typical"
    temp: float = 27.0


def model_folder(kit: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the passive models can't be read")
    if kit == "sky130":
        return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if kit == "sg13g2":
        return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    raise ValueError(f"no passive models for kit {kit!r} (known: sky130, sg13g2)")


def check_corner(kit: str, corner: PassiveCorner) -> None:
    names = RES_CORNERS.get(kit)
    if names is None:
        raise ValueError(f"no passive models for kit {kit!r} (known: sky130, sg13g2)")
    if corner.process not in PROCESSES:
        raise ValueError(f"unknown process corner {corner.process!r}")
    for field in ("res", "cap"):
        if getattr(corner, field) not in names:
            raise ValueError(f"unknown {field} corner {getattr(corner, field)!r} on {kit} (known: {', '.join(names)})")


def read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"can't read the model file {path}: {error}") from None


def number(text: str, pattern: str, where: str) -> float:
    found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"{where} no longer matches {pattern}")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# SKY130
# ----------------------------------------------------------------------------
def sky130_parameter(file: str, name: str) -> float:
    """Value of a .param line of the continuous models, corner term included."""
    path = model_folder("sky130") / file
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      read(path), re.MULTILINE)
    if not found:
        raise ValueError(f"no value of {name} in {path}")
    return float(found.group(1)) + float(found.group(2))


def sky130_file(kind: str, corner: str) -> str:
    return f"parameters_{kind}_{'nom' if corner == 'typical' else corner}.spice"


def xhigh_po_resistance(width: float, length: float, segments: int, corner: PassiveCorner) -> float:
    sheet = sky130_parameter(sky130_file("res", corner.res), "sw_sky130_fd_pr__res_xhigh_po_rs")
    head_scale = sky130_parameter(sky130_file("res", corner.res), "sw_poly_head_res")
    polycd = sky130_parameter(f"parameters_fet_{corner.process}.spice", "sw_polycd") * 1e6
    drawn = width - XHIGH_WIDTH_OFFSET + 2 * polycd - XHIGH_CROWDING * max(0.69 - width, 0)
    body = sheet * (length - XHIGH_LENGTH_OFFSET) / drawn
    head = XHIGH_HEAD / (drawn + XHIGH_HEAD_WIDTH) * head_scale
    step = corner.temp - XHIGH_TNOM
    body_tc1 = -1.47e-3 - 5e-7 * sheet
    body *= 1 + body_tc1 * step + XHIGH_BODY_TC2 * step ** 2
    head *= 1 + XHIGH_HEAD_TC1 * step + XHIGH_HEAD_TC2 * step ** 2
    return segments * (body + 2 * head)


def cap_mim_capacitance(side: float, units: int, corner: PassiveCorner) -> float:
    file = sky130_file("cap", corner.cap)
    area = sky130_parameter(file, "sw_cap_mim_ca")
    grow = sky130_parameter(file, "sw_cap_mim_dw") * 1e6
    return units * area * (side + grow) ** 2


# ----------------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------------
def model_block(text: str, start: str, end: str, where: str) -> str:
    found = re.search(rf"^\s*{re.escape(start)}\b(.*?)^\s*{re.escape(end)}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError(f"no {start} ... {end} block in {where}")
    return found.group(1)


def sg13g2_section(corner: str) -> str:
    return {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}[corner]


def rppd_parameters(corner: str) -> dict[str, float]:
    """rppd's parameters as its model files set them at one corner, widths in um."""
    folder = model_folder("sg13g2")
    library = read(folder / "resistors_mod.lib")
    device = model_block(library, ".subckt rppd", ".ends rppd", "resistors_mod.lib")
    card = device[device.lower().index(".model res_rppd"):]
    section = sg13g2_section(corner)
    block = model_block(read(folder / "cornerRES.lib"), f".LIB res_{section}", f".ENDL res_{section}", "cornerRES.lib")
    verilog = folder.parents[1] / "verilog-a" / "r3_cmc" / "r3_cmc.va"

    compact = re.sub(r"\s+", "", device)
    for form in ("postsim=0", "leff=(b+1)*l+", "rz=rzspec/w-(postsim>0)*rqrc/w", "res_rppdL=leffW=weff",
                 "c1=1c2=1", "rc=rz"):
        if form not in compact:
            raise ValueError(f"rppd in resistors_mod.lib no longer reads {form}")
    if re.search(r"^\+\s*tnom\s*=", card, re.MULTILINE):
        raise ValueError("res_rppd sets its own tnom")
    return {
        "rsh":    number(block, r"\.param\s+rsh_rppd\s*=\s*([-+0-9.eE]+)", "cornerRES.lib"),
        "dw":     number(device, r"^\+weff\s*=\s*w\s*\+\s*([-+0-9.eE]+)", "rppd") * 1e6,
        "xw":     number(card, r"^\+xw\s*=\s*([-+0-9.eE]+)", "res_rppd"),
        "rzspec": number(device, r"^\+rzspec\s*=\s*([-+0-9.eE]+)", "rppd") * 1e6,
        "tc1":    number(card, r"^\+tc1\s*=\s*([-+0-9.eE]+)", "res_rppd"),
        "tc2":    number(card, r"^\+tc2\s*=\s*([-+0-9.eE]+)", "res_rppd"),
        "tc1rc":  number(card, r"^\+tc1rc\s*=\s*([-+0-9.eE]+)", "res_rppd"),
        "tnom":   number(read(verilog), r"MPRcc\(\s*tnom\s*,\s*([-+0-9.eE]+)", "r3_cmc.va"),
    }


def rppd_resistance(width: float, length: float, segments: int, corner: PassiveCorner) -> float:
    kit = rppd_parameters(corner.res)
    step = corner.temp - kit["tnom"]
    body = kit["rsh"] * length / (width + kit["dw"] + kit["xw"])
    contacts = 2 * kit["rzspec"] / width
    body *= 1 + kit["tc1"] * step + kit["tc2"] * step ** 2
    contacts *= 1 + kit["tc1rc"] * step
    return segments * (body + contacts)


def cmim_capacitance(side: float, units: int, corner: PassiveCorner) -> float:
    folder = model_folder("sg13g2")
    section = sg13g2_section(corner.cap)
    block = model_block(read(folder / "cornerCAP.lib"), f".LIB cap_{section}", f".ENDL cap_{section}", "cornerCAP.lib")
    found = re.search(r"\.param\s+cap_carea\s*=\s*(?:([-+0-9.eE]+)\s*\*\s*)?([-+0-9.eE]+)", block)
    if not found:
        raise ValueError(f"no cap_carea in section cap_{section} of cornerCAP.lib")
    area = float(found.group(1) or 1) * float(found.group(2))
    model = read(folder / "capacitors_mod.lib")
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, re.MULTILINE | re.IGNORECASE)
    if not card:
        raise ValueError("no cmim_core card in capacitors_mod.lib")
    tc1 = number(card.group(1), r"TC1\s*=\s*([-+0-9.eE]+)", "cmim_core")
    tc2 = number(card.group(1), r"TC2\s*=\s*([-+0-9.eE]+)", "cmim_core")
    tnom = number(card.group(1), r"TNOM\s*=\s*([-+0-9.eE]+)", "cmim_core")
    step = corner.temp - tnom
    unit = area * side ** 2 + CMIM_PERIMETER * 4 * side
    return units * unit * (1 + tc1 * step + tc2 * step ** 2)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def positive(name: str, value: float) -> None:
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def count(name: str, value: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")


def mim_capacitance(kit: str, side_um: float, units: int, corner: PassiveCorner = PassiveCorner()) -> float:
    """TOP to BOT of units square MiM units of side_um, in farads, without wiring."""
    check_corner(kit, corner)
    positive("MiM unit side", side_um)
    count("MiM unit count", units)
    if kit == "sky130":
        return cap_mim_capacitance(side_um, units, corner)
    return cmim_capacitance(side_um, units, corner)


def poly_resistance(kit: str, width_um: float, length_um: float, segments: int,
                    corner: PassiveCorner = PassiveCorner()) -> float:
    """A to B of the precision poly resistor's segments, in ohms, without wiring.

    The temperature terms are the model's own. On SKY130 ngspice drops the
    body terms of res_xhigh_po, so a simulation keeps the 27 C value.
    """
    check_corner(kit, corner)
    positive("resistor width", width_um)
    positive("resistor length", length_um)
    count("resistor segment count", segments)
    if kit == "sky130":
        return xhigh_po_resistance(width_um, length_um, segments, corner)
    return rppd_resistance(width_um, length_um, segments, corner)
