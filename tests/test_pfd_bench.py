# ==============================================================================
# test_pfd_bench.py    Hold release and forced levels of the pfd bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"
FINGER = 2.5e-6
ISEL4 = 27 * FINGER
GLITCH = 1e-9
RESET = 200e-12


def run_pfd(tmp_path, **params):
    """The pfd bench on the stand-in cells, with their .params overridden."""
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_tt.spice").read_text()
                      + ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n")
    text = spicerun.deck_file(ROOT / "benches" / "pfd.sp", header, CASES / "pfd_standins.spice")
    lines = [".param %s = %g" % item for item in params.items()]
    text = text.replace("\n.end\n", "\n" + "\n".join(lines + [".end"]) + "\n")
    return spicerun.run(text, tmp_path, "pfd")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_pfd(tmp_path_factory.mktemp("pfd_clean"))


def test_forced_levels_are_the_end_settings_current_through_rp(clean):
    rp = clean["rp_kohm"] * 1e3
    for isel, fingers in ((0, 12), (7, 39)):
        current = fingers * FINGER
        assert clean["forced_up_ua_isel%d" % isel] == pytest.approx(current * 1e6, rel=0.01)
        assert clean["forced_dn_ua_isel%d" % isel] == pytest.approx(-current * 1e6, rel=0.01)
        assert clean["forced_up_mv_isel%d" % isel] == pytest.approx(current * rp * 1e3, rel=0.01)
        assert clean["forced_dn_mv_isel%d" % isel] == pytest.approx(-current * rp * 1e3, rel=0.01)


def test_clean_release_takes_no_charge(clean):
    assert abs(clean["release_charge_fc"]) < 0.01 * ISEL4 * GLITCH * 1e15
    assert clean["release_vp_mv"] < 0.02 * ISEL4 * GLITCH / (clean["cp_pf"] * 1e-12) * 1e3


def test_release_glitch_between_edges_is_the_worst(tmp_path):
    figures = run_pfd(tmp_path, glitch=GLITCH)
    charge = ISEL4 * GLITCH * 1e15
    assert figures["release_mid_charge_fc"] == pytest.approx(charge, rel=0.05)
    assert figures["release_edge_charge_fc"] == pytest.approx(charge * (1 - RESET / GLITCH), rel=0.05)
    assert figures["release_charge_fc"] == figures["release_mid_charge_fc"]
    step = charge * 1e-15 / (figures["cp_pf"] * 1e-12) * 1e3
    assert 0.7 * step < figures["release_vp_mv"] < step


def test_release_glitch_before_an_edge_is_the_worst_in_the_other_order(tmp_path):
    figures = run_pfd(tmp_path, glitch=GLITCH, low_ref=1)
    charge = ISEL4 * GLITCH * 1e15
    assert abs(figures["release_mid_charge_fc"]) < 0.05 * charge
    assert figures["release_charge_fc"] == figures["release_edge_charge_fc"]
    assert figures["release_charge_fc"] == pytest.approx(charge * (1 - RESET / GLITCH), rel=0.05)


def test_pump_without_its_rp_fails(tmp_path):
    text = (CASES / "pfd_standins.spice").read_text().replace("XRP ", "XRQ ")
    cells = tmp_path / "no_rp.spice"
    cells.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_tt.spice").read_text()
                      + ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(spicerun.deck_file(ROOT / "benches" / "pfd.sp", header, cells), tmp_path, "pfd")
