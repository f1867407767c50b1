# ==============================================================================
# test_sensitivity.py    Supply gain, header and temperature map runs
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sensitivity  # noqa: E402
import spicerun  # noqa: E402

HEADER = (ROOT / "tests" / "cases" / "header_tt.spice").read_text()


def test_header_takes_the_new_temperature_and_supply():
    text = sensitivity.header_text(HEADER, -40.0, 1.23)
    lines = text.splitlines()
    assert ".temp -40" in lines
    assert ".param vdd=1.23" in lines
    assert not any(line.startswith(".temp 25") or line == ".param vdd=1.2" for line in lines)
    kept = [line for line in HEADER.splitlines() if not line.startswith((".temp", ".param vdd"))]
    assert [line for line in lines if not line.startswith((".temp", ".param vdd"))] == kept


@pytest.mark.parametrize("drop", [".temp", ".param vdd"])
def test_header_without_temperature_or_supply_fails(drop):
    text = "\n".join(line for line in HEADER.splitlines() if not line.startswith(drop))
    with pytest.raises(spicerun.SimulationError):
        sensitivity.header_text(text, 125.0, 1.2)


def test_supply_gain_known_and_signed():
    # 3 % up over plus and minus 30 mV is ln(1.03) / 60 mV
    assert sensitivity.supply_gain(500e6, 515e6, 0.03) == pytest.approx(math.log(1.03) / 0.06)
    assert sensitivity.supply_gain(515e6, 500e6, 0.03) == pytest.approx(-math.log(1.03) / 0.06)


@pytest.mark.parametrize("values", [(0.0, 5e8, 0.03), (5e8, -1.0, 0.03), (5e8, 5.1e8, 0.0)])
def test_supply_gain_garbled_fails(values):
    with pytest.raises(ValueError):
        sensitivity.supply_gain(*values)


def test_conditions_run_the_corner_once():
    env = dict(temp=125.0, vdd=1.14)
    tags = [tag for tag, _, _ in sensitivity.conditions(env)]
    assert tags == ["corner", "supply_low", "supply_high", "temp_m40"]
    env = dict(temp=25.0, vdd=1.2)
    conditions = sensitivity.conditions(env)
    assert [c[0] for c in conditions] == ["corner", "supply_low", "supply_high", "temp_m40", "temp_125"]
    assert conditions[1][2] == pytest.approx(1.17) and conditions[2][2] == pytest.approx(1.23)


def test_temperature_map_pairs_each_point_with_its_corner_run(monkeypatch):
    # every code point runs at 100 MHz times its index at the corner, and
    # at -40 C half and at 125 C three times that
    points = {"n12": {}, "b0_level": {}, "b0_fast": {}}
    scale = {"corner": 1.0, "temp_m40": 0.5, "temp_125": 3.0}
    index = {"n12": 1, "b0_level": 3, "b0_fast": 7}

    def ring_at(env, condition, wanted, prefix):
        tag, temp, _ = condition
        assert not tag.startswith("supply")
        return [(tag, temp, label, 1e8 * index[label] * scale[tag], 0.9) for label in wanted]

    monkeypatch.setattr(sensitivity, "ring_at", ring_at)
    n20 = [("corner", 25.0, 5e8), ("supply_low", 25.0, 4.9e8), ("supply_high", 25.0, 5.1e8),
           ("temp_m40", -40.0, 3e8), ("temp_125", 125.0, 8e8)]
    rows, _, _ = sensitivity.temperature_map(dict(temp=25.0, vdd=1.2), points, n20)
    assert sorted(rows) == sorted([[-40.0, 1e8, 0.5e8], [-40.0, 3e8, 1.5e8], [-40.0, 7e8, 3.5e8],
                                   [-40.0, 5e8, 3e8], [125.0, 1e8, 3e8], [125.0, 3e8, 9e8],
                                   [125.0, 7e8, 21e8], [125.0, 5e8, 8e8]])


def test_temperature_map_without_a_corner_run_fails(monkeypatch):
    monkeypatch.setattr(sensitivity, "ring_at", lambda env, condition, wanted, prefix:
                        [(condition[0], condition[1], label, 1e8, 0.9) for label in wanted])
    with pytest.raises(KeyError):
        sensitivity.temperature_map(dict(temp=25.0, vdd=1.2), {"n12": {}}, [("temp_m40", -40.0, 3e8)])


def stopping_ring(monkeypatch, message):
    """Two code points; the second one's ring run fails with message."""
    monkeypatch.setattr(sensitivity, "at_condition", lambda env, tag, temp, vdd: env)
    monkeypatch.setattr(sensitivity.oscillator, "dac_levels",
                        lambda env, codes, name: [dict(vint=0.48, vbp=0.58) for _ in codes])

    def ring_point(env, band, vint, vbp, name, span=None):
        if name.endswith("b0_fast"):
            raise spicerun.SimulationError(message)
        return {"f_mhz": 400.0}

    monkeypatch.setattr(sensitivity.oscillator, "ring_point", ring_point)
    return {"n12": dict(band=2, coarse=30, fine=100), "b0_fast": dict(band=0, coarse=0, fine=0)}


def test_a_ring_stopped_at_the_other_temperature_reads_zero(monkeypatch):
    points = stopping_ring(monkeypatch, "x: the ring gave fewer than 4 spine cycles in 200 ns")
    runs = sensitivity.ring_at({}, ("temp_m40", -40.0, 1.14), points, "temp_map")
    assert runs == [("temp_m40", -40.0, "n12", 400e6, 0.48), ("temp_m40", -40.0, "b0_fast", 0.0, 0.48)]


@pytest.mark.parametrize("condition, message", [
    (("corner", 125.0, 1.14), "x: the ring gave fewer than 4 spine cycles in 200 ns"),
    (("supply_low", 125.0, 1.11), "x: the ring gave fewer than 4 spine cycles in 200 ns"),
    (("temp_m40", -40.0, 1.14), "x: ngspice ended with exit 1"),
])
def test_other_ring_failures_still_fail(monkeypatch, condition, message):
    points = stopping_ring(monkeypatch, message)
    with pytest.raises(spicerun.SimulationError):
        sensitivity.ring_at({}, condition, points, "temp_map")
