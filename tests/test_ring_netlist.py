# ==============================================================================
# test_ring_netlist.py    Simulated netlist of the drawn ring
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402
import spicerun  # noqa: E402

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


def fields(words):
    return dict(word.split("=") for word in words[6:])


def test_identical_fingers_join_with_either_diffusion_order():
    text, count = netlist.build(EXTRACTED, SCHEMATIC)
    joined = [words for words in devices(text) if "l=0.13u" in words and "b" in words]
    assert count == 3
    assert len(joined) == 1
    params = fields(joined[0])
    assert netlist.number(params["w"]) == pytest.approx(10e-6)
    assert netlist.number(params["as"]) == pytest.approx(1e-12)
    assert params["m"] == "2"
    assert "ng" not in params


def test_other_length_or_net_stays_apart():
    text, _ = netlist.build(EXTRACTED, SCHEMATIC)
    assert sum("l=0.26u" in words for words in devices(text)) == 1
    assert sum("c" in words for words in devices(text)) == 1


def test_unequal_junctions_stay_apart_and_follow_their_nets():
    extracted = EXTRACTED.replace("X1 b g a vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u",
                                  "X1 b g a vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u")
    text, count = netlist.build(extracted, SCHEMATIC)
    assert count == 4
    edge = [words for words in devices(text) if "ad=3p" in words or "as=3p" in words]
    assert len(edge) == 1
    params = fields(edge[0])
    drain, source = edge[0][1], edge[0][3]
    assert (params["ad"] if drain == "b" else params["as"]) == "3p"
    assert (params["as"] if drain == "b" else params["ad"]) == "1p"
    assert {drain, source} == {"a", "b"}


def test_a_joined_device_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.build(EXTRACTED.replace("w=10u l=0.26u", "w=10u l=0.26u ng=2"), SCHEMATIC)
    with pytest.raises(netlist.NetlistError):
        netlist.build(EXTRACTED.replace("w=10u l=0.26u", "w=10u l=0.26u m=2"), SCHEMATIC)


# ------------------------------------------------------------------------------
# drain capacitance of the kit's device, fingers against their joined form
# ------------------------------------------------------------------------------
# Five 10 um fingers as Magic writes them inside a row, one of them at the
# row's end with a larger source and drawn the other way round.
FINGERS = """.subckt fingers d g s b
X0 d g s b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X1 s g d b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X2 d g s b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X3 d g s b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X4 s g d b sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u
.ends fingers
"""

# The same five as one device of summed width, junctions and finger count.
NG_JOINED = """.subckt fingers d g s b
X0 d g s b sg13_lv_nmos ad=9.5p pd=51.9u as=11p ps=62.2u w=50u l=0.13u ng=5
.ends fingers
"""

AC_BENCH = """drain capacitance
.include {header}
.include cell.spice
vd d 0 dc 0.6 ac 1
vg g 0 dc {gate}
vs s 0 0
vb b 0 0
x1 d g s b fingers
.control
set num_threads=1
ac lin 1 10meg 10meg
let cd = -imag(i(vd)) / (2 * pi * 10e6)
echo "cd_f = $&cd"
quit
.endc
.end
"""


def drain_farads(tmp_path, cell, gate):
    folder = tmp_path / ("gate_%g" % gate)
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(cell)
    deck = AC_BENCH.format(header=ROOT / "tests" / "cases" / "header_tt.spice", gate=gate)
    return spicerun.run(deck, folder, "drain")["cd_f"]


def joined_cell(text):
    lines, count = netlist.merged(netlist.cell_lines(text, "fingers"))
    assert count == 2
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("gate", [0.0, 0.6])
def test_joined_fingers_keep_the_drain_capacitance(tmp_path, gate):
    fingers = drain_farads(tmp_path / "fingers", FINGERS, gate)
    joined = drain_farads(tmp_path / "joined", joined_cell(FINGERS), gate)
    assert 20e-15 < fingers < 200e-15
    assert joined == pytest.approx(fingers, rel=1e-6)


def test_fingers_joined_by_ng_lose_drain_capacitance(tmp_path):
    fingers = drain_farads(tmp_path / "fingers", FINGERS, 0.6)
    ng = drain_farads(tmp_path / "ng", NG_JOINED, 0.6)
    assert ng < 0.9 * fingers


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
