# ==============================================================================
# test_ring_netlist.py    Simulated netlist of the drawn ring
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import netlist  # noqa: E402

SCHEMATIC = """.subckt ring_well vring vint vss
Xiso vring vint vss isolbox w=80u l=140u
.ends ring_well
"""

EXTRACTED = """* ring, extracted
.subckt ring vint vring vss out
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.13u
X1 b g a vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.13u
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.26u
X3 a g c vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.13u
X4 out x vss cap_cmim w=6u l=6u
Cw0 a vss 1.5f
Rfloat0 n 0 1e15
.ends ring
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_join_with_either_diffusion_order():
    text, count = netlist.build(EXTRACTED, SCHEMATIC)
    joined = [words for words in devices(text) if "l=0.13u" in words and "b" in words]
    assert count == 3
    assert len(joined) == 1
    params = dict(word.split("=") for word in joined[0][6:])
    assert netlist.number(params["w"]) == pytest.approx(20e-6)
    assert netlist.number(params["as"]) == pytest.approx(2e-12)
    assert params["ng"] == "2"


def test_other_length_or_net_stays_apart():
    text, _ = netlist.build(EXTRACTED, SCHEMATIC)
    assert sum("l=0.26u" in words for words in devices(text)) == 1
    assert sum("c" in words for words in devices(text)) == 1


def test_wires_capacitors_and_well_are_kept():
    text, _ = netlist.build(EXTRACTED, SCHEMATIC)
    assert "Cw0 a vss 1.5f" in text
    assert "X4 out x vss cap_cmim w=6u l=6u" in text
    assert "Xwell vring vint vss ring_well" in text
    assert text.index("Xwell") < text.index(".ends ring")
    assert ".subckt ring_well vring vint vss" in text


def test_missing_ring_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.build(EXTRACTED.replace("ring vint", "other vint"), SCHEMATIC)


def test_missing_well_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.build(EXTRACTED, "")


def test_device_without_width_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.build(EXTRACTED.replace(" w=10u l=0.26u", " l=0.26u"), SCHEMATIC)
