# ============================================================================
# tests/test_inputs.py : parameter bounds, frozen fields and type hints
# ============================================================================
from __future__ import annotations

import dataclasses
import re
import typing

import pytest

import ducat.cli
from ducat.kits import Kit, MosRules, get_kit
from ducat.primitives import InterdigitatedMirror, MosArray

BASELINE = dict(kit="sky130", name="m", polarity="n", w=4.0, l=4.0,
                ratio=(2, 3, 9), diode=0, dummies=1)

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
# field, value just outside, bound the message must state
REFUSED = [
    ("w",        0.415,     "0.42 um"),
    ("l",        0.495,     "0.5 um"),
    ("w",        4.0025,    "0.005 um grid"),
    ("l",        4.001,     "0.005 um grid"),
    ("ratio",    (2, 0, 9), "at least 1"),
    ("ratio",    (2, -1),   "at least 1"),
    ("ratio",    (),        "non-empty"),
    ("diode",    3,         "0 to 2"),
    ("diode",    -1,        "0 to 2"),
    ("dummies",  -1,        "at least 0"),
    ("polarity", "x",       "'n' or 'p'"),
    ("kit",      "nokit",   "sky130"),
]

# field, value just inside
ACCEPTED = [
    ("w",       0.42),
    ("l",       0.5),
    ("w",       4.005),
    ("l",       4.005),
    ("ratio",   (1,)),
    ("diode",   2),
    ("dummies", 0),
]


@pytest.mark.parametrize("field, value, bound", REFUSED,
                         ids=[f"{field}={value!r}" for field, value, _ in REFUSED])
def test_value_outside_bound_is_refused(field, value, bound):
    with pytest.raises(ValueError) as refused:
        InterdigitatedMirror(**{**BASELINE, field: value})
    message = str(refused.value)
    assert re.search(rf"\b{field}\b", message), message
    assert bound in message, message


@pytest.mark.parametrize("field, value", ACCEPTED,
                         ids=[f"{field}={value!r}" for field, value in ACCEPTED])
def test_value_inside_bound_is_drawn(field, value):
    mirror = InterdigitatedMirror(**{**BASELINE, field: value})
    drawing = mirror.draw()
    assert drawing.devices
    if field in ("w", "l"):
        size = round(value / get_kit("sky130").dbu_um)
        assert {getattr(device, field) for device in drawing.devices} == {size}


def test_unknown_kit_names_known_kits():
    with pytest.raises(ValueError, match=r"nokit.*sky130"):
        get_kit("nokit")


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    status = ducat.cli.main(["views", "--kit", "nokit", "--out", str(tmp_path / "out")])
    assert status != 0
    assert "sky130" in capsys.readouterr().err
    assert list(tmp_path.rglob("*")) == []


# ----------------------------------------------------------------------------
# Frozen fields and type hints
# ----------------------------------------------------------------------------
MIRROR = InterdigitatedMirror(**BASELINE)
FROZEN = [(MIRROR, field.name) for field in dataclasses.fields(MIRROR)]
FROZEN += [(MIRROR.array(), field.name) for field in dataclasses.fields(MosArray)]


@pytest.mark.parametrize("instance, field", FROZEN,
                         ids=[f"{type(instance).__name__}.{field}" for instance, field in FROZEN])
def test_field_cannot_be_assigned(instance, field):
    with pytest.raises(dataclasses.FrozenInstanceError):
        setattr(instance, field, getattr(instance, field))


@pytest.mark.parametrize("cls", [InterdigitatedMirror, MosArray, Kit, MosRules],
                         ids=lambda cls: cls.__name__)
def test_every_field_has_type_hint(cls):
    hints = typing.get_type_hints(cls)
    missing = [field.name for field in dataclasses.fields(cls) if field.name not in hints]
    assert missing == []
