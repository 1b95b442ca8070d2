"""Every cell holds devices alone: no ideal source, switch, controlled source or behavioural element."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"

# Independent and controlled sources, behavioural sources, switches and XSPICE models
IDEAL = set("VIEFGHBSWA")


def elements(text):
    """Element names of a SPICE file, one per card. Continuation lines belong to the card above and are skipped."""
    names = []
    subckt = False
    for number, line in enumerate(text.splitlines(), 1):
        card = line.split("$", 1)[0].strip()
        if not card or card.startswith("*") or card.startswith("+"):
            continue
        if card.startswith("."):
            subckt |= card.lower().startswith(".subckt")
            continue
        if not re.match(r"[A-Za-z]\w*\s", card + " "):
            raise ValueError(f"line {number} is not a card: {line}")
        names.append(card.split()[0])
    if not subckt:
        raise ValueError("no .subckt in the file")
    return names


def ideal_elements(text):
    return [name for name in elements(text) if name[0].upper() in IDEAL]


def test_the_planted_ideal_elements_are_found():
    found = ideal_elements((CASES / "cell_ideal.spice").read_text())
    assert found == ["Vmeter", "Bdrive", "e1", "Sreset", "Aclock"]


def test_devices_comments_and_continuations_are_not_flagged():
    text = ".subckt ok a b\n* Vx\nxr a b res $ Vmeter\n+ Iin w=1\nC1 a b 1f\n.ends ok\n"
    assert elements(text) == ["xr", "C1"]
    assert ideal_elements(text) == []


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".subckt bad a\n1x a b\n.ends bad\n",
                                  ".subckt bad a\n%vdd a 0 1\n.ends bad\n"])
def test_a_garbled_or_empty_cell_fails(text):
    with pytest.raises(ValueError):
        elements(text)


def test_every_cell_holds_devices_alone():
    cells = sorted(CELLS.glob("*.spice"))
    assert CELLS / "channel.spice" in cells and CELLS / "csa_core.spice" in cells
    found = {cell.name: ideal_elements(cell.read_text()) for cell in cells}
    assert {name: ideal for name, ideal in found.items() if ideal} == {}
