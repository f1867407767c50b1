# ==============================================================================
# test_powerup.py    Deck of the power-up run
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import powerup   # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_deck_sets_the_ramp_and_drops_the_bench_analyses():
    deck = powerup.deck(ENV, 100, "run.dat")
    assert ".param t_ramp = 100u" in deck
    assert ".param t_ramp    = 1u" not in deck
    assert "tran 20n 700u" in deck
    assert "noise v(noise_c)" not in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")


def test_deck_keeps_the_ramped_copy():
    deck = powerup.deck(ENV, 20, "run.dat")
    assert "pwl(0 0 {t_ramp} {vdd})" in deck
    assert "wrdata run.dat v(vdd_r)" in deck
