"""Sign of the well current that the power-up bench reads from HR (the PSP model's ibe)."""

import pytest

from spice_models import measures, run_deck

JUNCTION_DECK = """one header-sized PMOS, source on VRET, well through an ammeter
VS s 0 0.58
VD d 0 0.58
VG g 0 0
VW w 0 {vwell}
VIW w b 0
.param vwell=0
XP d g s b sg13_lv_pmos w=2u l=0.5u
.save i(viw) @n.xp.nsg13_lv_pmos[ibe]
.tran 1n 10n
.meas tran i_ammeter find i(viw) at=5n
.meas tran i_body find @n.xp.nsg13_lv_pmos[ibe] at=5n
.end
"""


def junction(folder, vwell):
    path = folder / "junction.sp"
    path.write_text(JUNCTION_DECK)
    return measures(run_deck(path, corner="ff", temp=85, params={"vwell": vwell}))


def test_forward_well_current_is_positive(tmp_path):
    # well at 0 V under a source at 0.58 V: the junction conducts forward, out through the well
    figures = junction(tmp_path, 0)
    assert figures["i_ammeter"] < -1e-9
    assert figures["i_body"] == pytest.approx(-figures["i_ammeter"], rel=0.01)


def test_reverse_well_current_is_small_and_negative(tmp_path):
    figures = junction(tmp_path, 1.32)
    assert figures["i_body"] < 0
    assert abs(figures["i_body"]) < 1e-9
    assert figures["i_body"] == pytest.approx(-figures["i_ammeter"], rel=0.01)
