# ==============================================================================
# test_pcell_limits.py    Kit PCell limits in the netlist check
# ==============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import netcheck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pcell"


@pytest.fixture(scope="module")
def limits():
    return netcheck.read_pcell_limits(netcheck.tech_mod_path())


# ------------------------------------------------------------------------------
# limits file
# ------------------------------------------------------------------------------

def test_limits_read_from_the_kit(limits):
    assert limits["sg13_lv_nmos"]["ng"] == (1, 100)
    assert limits["rppd"]["l"] == pytest.approx((0.5e-6, 1e-3))
    assert limits["cap_cmim"]["c"][1] == pytest.approx(8e-12)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError, match="unreadable"):
        netcheck.read_pcell_limits(tmp_path / "nokit.json")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"pcells": {"nmos_maxNG": ')
    with pytest.raises(netcheck.NetlistError, match="unreadable"):
        netcheck.read_pcell_limits(path)


def test_limits_file_without_a_limit_fails(tmp_path):
    good = json.loads(netcheck.tech_mod_path().read_text())
    del good["pcells"]["rppd_maxL"]
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(good))
    with pytest.raises(netcheck.NetlistError, match="rppd_maxL"):
        netcheck.read_pcell_limits(path)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(netcheck.NetlistError, match="PDK_ROOT"):
        netcheck.tech_mod_path()


# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1m", 1e-3), ("0.34u", 0.34e-6), ("10meg", 1e7),
                                         ("2.5e-6", 2.5e-6), ("100", 100.0), ("8p", 8e-12)])
def test_spice_numbers(text, value):
    assert netcheck.spice_number(text) == pytest.approx(value)


def test_braced_expression_with_parameters():
    assert netcheck.spice_value("{2*(wn+0.34u)}", {"wn": 1e-6}) == pytest.approx(2.68e-6)
    assert netcheck.spice_value("{w2/4}", {"w2": 8e-6}) == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["{wq*2}", "{1u+}", "{__import__('os')}", "1.2.3u"])
def test_unreadable_values_fail(text):
    with pytest.raises(ValueError):
        netcheck.spice_value(text, {})


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

def test_devices_at_their_limits_pass(limits):
    netcheck.check_pcell_limits((CASES / "lawful.spice").read_text(), limits)


@pytest.mark.parametrize("case, says", [
    ("mos_fingers", "ng 101 over 100"),
    ("mos_finger_wide", "finger_w 1.05e-05 over"),
    ("mos_finger_narrow", "finger_w 1.4e-07 under"),
    ("mos_long", "l 1.05e-05 over"),
    ("mos_short", "l 1.2e-07 under"),
    ("rppd_long", "l 0.001001 over"),
    ("rppd_short", "l 4.5e-07 under"),
    ("rppd_narrow", "w 4e-07 under"),
    ("rppd_wide", "w 0.001001 over"),
    ("rppd_bends", "b 101 over"),
    ("rppd_space_narrow", "ps 1.5e-07 under"),
    ("rppd_space_wide", "ps 1e-05 over"),
    ("cmim_large", "c 8.027e-12 over"),
    ("cmim_narrow", "w 1.1e-06 under"),
    ("cmim_long", "l 0.001001 over"),
    ("isolbox_small", "w 9e-07 under"),
    ("isolbox_large", "l 0.01 over"),
    ("multiplier", "m=2"),
    ("cell_multiplier", "Xu: m=4"),
    ("override", "bad/Xs2/XMn: sg13_lv_nmos finger_w 1.2e-05 over"),
    ("unreadable", "cannot be read"),
])
def test_device_past_a_limit_fails(limits, case, says):
    with pytest.raises(netcheck.NetlistError) as error:
        netcheck.check_pcell_limits((CASES / (case + ".spice")).read_text(), limits)
    assert says in str(error.value)


def test_overrides_reach_the_devices_they_size(limits):
    with pytest.raises(netcheck.NetlistError) as error:
        netcheck.check_pcell_limits((CASES / "override.spice").read_text(), limits)
    assert "worse/Xd2/XMp: sg13_lv_pmos finger_w 1.2e-05 over" in str(error.value)
    assert "Xs1" not in str(error.value) and "Xd1" not in str(error.value)


@pytest.mark.parametrize("block", sorted(p.name for p in (ROOT / "spice").glob("*.sp")))
def test_every_block_is_drawable(limits, block):
    netcheck.check_pcell_limits((ROOT / "spice" / block).read_text(), limits)
