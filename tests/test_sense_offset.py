"""Offset search of the sense amplifier bench, on a known skew of its inputs."""

import re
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


# kickback and noise benches, on stand-in amplifiers with known answers

KICK_DECK = ROOT / "benches" / "sense_kickback.sp"
NOISE_DECK = ROOT / "benches" / "sense_noise.sp"
KNOWN = ROOT / "tests" / "cases" / "sense" / "known_amplifier.spice"
LINE_FF = 100.0


def known_deck(deck, folder, amplifier, stand_ins=KNOWN, sae_fires=True):
    """The bench with a stand-in amplifier and, for the kickback bench, 100 fF lines for the column."""
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = body.replace("../cells/", f"{ROOT}/cells/")
    body = body.replace(f".include {ROOT}/cells/senseamp.spice",
                        f".include {ROOT}/cells/senseamp.spice\n.include {stand_ins}")
    body, count = re.subn(r"^(XSA bl blb sae iso q vddp vdd 0) senseamp$", rf"\1 {amplifier}", body, flags=re.M)
    assert count == 1, "the bench's amplifier line has changed"
    body = re.sub(r"^\.include \.\./build/crit/array_crit\.spice\n", "", body, flags=re.M)
    body = re.sub(r"^XARR .*\n(\+.*\n)*", f"XCBL bl 0 cparasitic c={LINE_FF}f\nXCBLB blb 0 cparasitic c={LINE_FF}f\n",
                  body, flags=re.M)
    body = re.sub(r"^\.ic v\(xarr\..*\n", "", body, flags=re.M)
    if not sae_fires:
        body, count = re.subn(r"^(VSAE sae_src 0 ).*$", r"\g<1>0", body, flags=re.M)
        assert count == 1
    path = Path(folder, deck.name)
    path.write_text(title + "\n.param vdd=1.2\n" + body)
    return path


@pytest.mark.parametrize("left_ff, right_ff", [(2, 1), (1, 2)])
def test_kickback_known_coupling(tmp_path, left_ff, right_ff):
    # SAE's swing from 10 % to the rail reaches each line through its coupling
    stand_ins = Path(tmp_path, "stand_ins.spice")
    text = KNOWN.read_text()
    text = text.replace("XCL SAE BL cparasitic c=2f", f"XCL SAE BL cparasitic c={left_ff}f")
    text = text.replace("XCR SAE BLB cparasitic c=1f", f"XCR SAE BLB cparasitic c={right_ff}f")
    stand_ins.write_text(text)
    figures = measures(run_deck(known_deck(KICK_DECK, tmp_path, "kick_amplifier", stand_ins)))
    step = 0.9 * 1.2 * (left_ff / (LINE_FF + left_ff) - right_ff / (LINE_FF + right_ff))
    assert figures["kickback_mv"] == pytest.approx(1000 * abs(step), rel=0.05)


def test_kickback_dead_strobe_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(known_deck(KICK_DECK, tmp_path, "kick_amplifier", sae_fires=False))


def test_noise_known_resistor(tmp_path):
    figures = measures(run_deck(known_deck(NOISE_DECK, tmp_path, "noise_amplifier")))
    # outputs fall 0.3 V of a 1.2 V swing through 1 ns: 288 ps after a step on SAE
    assert figures["t_integrate_ps"] == pytest.approx(288, rel=0.2)
    assert figures["c_read_ff"] == pytest.approx(5.0, rel=0.02)
    assert figures["c_fire_ff"] == pytest.approx(5.0, rel=0.02)
    boltzmann = 1.380649e-23
    density = 4 * boltzmann * 300.15 / 100e3 / 0.1e-3**2
    bandwidth = 1 / (2 * figures["t_integrate_ps"] * 1e-12) - 1
    assert figures["noise_uv"] == pytest.approx(1e6 * (density * bandwidth) ** 0.5, rel=0.03)


def test_noise_dead_strobe_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(known_deck(NOISE_DECK, tmp_path, "noise_amplifier", sae_fires=False))


def test_noise_missing_cell_fails(tmp_path):
    path = known_deck(NOISE_DECK, tmp_path, "noise_amplifier")
    path.write_text(path.read_text().replace(f".include {KNOWN}", ""))
    with pytest.raises(SpiceError):
        run_deck(path)
