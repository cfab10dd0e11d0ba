"""Offset search of the sense amplifier bench, on a known skew of its inputs."""

from pathlib import Path

import pytest

from spice_models import SpiceError, measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense_offset.sp"


def offset_deck(folder, skew=0.0, sae_fires=True):
    """The bench at 1.2 V, with BL raised by skew volts in series with its source."""
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = body.replace("../cells/", f"{ROOT}/cells/")
    body = body.replace("VBL bl_src 0 {vbl}", f"VBL bl_level 0 {{vbl}}\nVSKEW bl_src bl_level {skew}")
    if not sae_fires:
        body = body.replace("VSAE sae_src 0 PWL(0 0 1n 0 1.1n {vsup})", "VSAE sae_src 0 0")
    path = Path(folder, "sense_offset.sp")
    path.write_text(title + "\n.param vdd=1.2\n" + body)
    return path


def offset_mv(folder, **change):
    return measures(run_deck(offset_deck(folder, **change)))["offset_mv"]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return offset_mv(tmp_path_factory.mktemp("nominal"))


def test_resolution(tmp_path):
    figures = measures(run_deck(offset_deck(tmp_path)))
    assert figures["step_mv"] == pytest.approx(300 / 2**13, rel=1e-3)
    assert figures["offset_neg_mv"] == pytest.approx(-figures["offset_mv"], abs=1e-4)
    assert abs(figures["offset_mv"]) < 2, "the amplifier without mismatch should be within 2 mV of balance"


@pytest.mark.parametrize("skew_mv", [10, -10, 60])
def test_known_skew(tmp_path, nominal, skew_mv):
    # BL raised by the skew must be met by a split that much lower
    found = offset_mv(tmp_path, skew=skew_mv / 1000)
    assert found - nominal == pytest.approx(-skew_mv, abs=0.1)


def test_skew_outside_the_span_fails(tmp_path):
    with pytest.raises(SpiceError, match="status 1"):
        offset_mv(tmp_path, skew=0.2)


def test_dead_strobe_fails(tmp_path):
    with pytest.raises(SpiceError, match="status 1"):
        offset_mv(tmp_path, sae_fires=False)


def test_missing_cell_fails(tmp_path):
    path = offset_deck(tmp_path)
    path.write_text(path.read_text().replace(f"{ROOT}/cells/senseamp.spice", f"{ROOT}/cells/nocell.spice"))
    with pytest.raises(SpiceError):
        run_deck(path)
