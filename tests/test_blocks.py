"""Block testbenches for the sense amplifier and the headers, and tests of the ngspice helper."""

import os
from pathlib import Path

import pytest

import spice_models
from spice_models import SpiceError, measures, parse_crossing, run_deck

BLOCKS = Path(__file__).parent / "cases" / "blocks"

# BLOCK_CROSSING (PROCESS/PASSIVES/VDD/TEMP, for example ff/wcs/1.08/85) moves the block
# testbenches from typical to one crossing of the corners; `make crossings` sets it.
CROSSING = parse_crossing(os.environ["BLOCK_CROSSING"]) if os.environ.get("BLOCK_CROSSING") else None
VDD = CROSSING["vdd"] if CROSSING else 1.2
HEADER_TEMPS = [CROSSING["temp"]] if CROSSING else [27, 85]


def run_block(deck, temp=27):
    if CROSSING is None:
        return measures(run_deck(deck, temp=temp))
    return measures(run_deck(deck, corner=CROSSING["corner"], temp=CROSSING["temp"], params={"vdd": VDD},
                             cap=CROSSING["cap"], res=CROSSING["res"]))


def report(title, figures, names):
    print(f"\n{title}")
    for name in names:
        print(f"  {name:22s} {figures[name]:.4g}")


# helper

RC_DECK = """rc step, 1 kohm into 1 pF
R1 in out 1k
XC1 out 0 cparasitic c=1p
V1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
.param tstop=10n
.tran 1p {tstop}
.meas tran t_half TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran v_end FIND v(out) AT=9n
.end
"""


def write_deck(folder, text, name="deck.sp"):
    path = Path(folder, name)
    path.write_text(text)
    return path


def test_rc_known_answer(tmp_path):
    figures = measures(run_deck(write_deck(tmp_path, RC_DECK)))
    assert figures["t_half"] == pytest.approx(0.693e-9, rel=0.02)
    assert figures["v_end"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("cap, scale", [("bcs", 0.9), ("wcs", 1.1)])
def test_cap_corner_scales_the_capacitor(tmp_path, cap, scale):
    figures = measures(run_deck(write_deck(tmp_path, RC_DECK), cap=cap, res=cap))
    assert figures["t_half"] == pytest.approx(0.693e-9 * scale, rel=0.02)


def test_unknown_cap_corner_raises(tmp_path):
    with pytest.raises(SpiceError, match="cap corner"):
        run_deck(write_deck(tmp_path, RC_DECK), cap="nokit")


def test_crossing_is_read():
    assert parse_crossing("ff/wcs/1.08/85") == {"corner": "ff", "cap": "wcs", "res": "wcs", "vdd": 1.08, "temp": 85}
    assert parse_crossing("ss/bcs/1.08/-20")["temp"] == -20


@pytest.mark.parametrize("text", ["ff/wcs/1.08", "slow/wcs/1.08/85", "ff/nokit/1.08/85", "ff/wcs/high/85",
                                  "ff/wcs/1.08/850", ""])
def test_garbled_crossing_raises(text):
    with pytest.raises(SpiceError, match="crossing"):
        parse_crossing(text)


def test_failed_measure_raises(tmp_path):
    deck = RC_DECK.replace("AT=9n", "AT=9n\n.meas tran never WHEN v(out)=2 RISE=1")
    with pytest.raises(SpiceError, match="never"):
        run_deck(write_deck(tmp_path, deck))


def test_measure_past_the_run_raises(tmp_path):
    with pytest.raises(SpiceError, match="v_end"):
        run_deck(write_deck(tmp_path, RC_DECK), params={"tstop": "5n"})


def test_ngspice_error_raises(tmp_path):
    deck = RC_DECK.replace("XC1 out 0 cparasitic", "XC1 out 0 no_such_subckt")
    with pytest.raises(SpiceError):
        run_deck(write_deck(tmp_path, deck))


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        run_deck(tmp_path / "absent.sp")


def test_missing_include_raises(tmp_path):
    deck = RC_DECK.replace("R1 in out 1k", ".include no_such_cell.spice\nR1 in out 1k")
    with pytest.raises(SpiceError, match="does not exist"):
        run_deck(write_deck(tmp_path, deck))


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(SpiceError, match="vdd"):
        run_deck(write_deck(tmp_path, RC_DECK), params={"vdd": 1.08})


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(SpiceError, match="corner"):
        run_deck(write_deck(tmp_path, RC_DECK), corner="typical")


def test_deck_with_its_own_models_raises(tmp_path):
    deck = RC_DECK.replace("R1 in out 1k", ".lib cornerMOSlv.lib mos_ff\nR1 in out 1k")
    with pytest.raises(SpiceError, match="corner models"):
        run_deck(write_deck(tmp_path, deck))


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice not found"):
        run_deck(write_deck(tmp_path, RC_DECK))


def test_missing_pdk_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="models not found"):
        run_deck(write_deck(tmp_path, RC_DECK))


MISMATCH_DECK = """one small NMOS, drain voltage moves with its mismatch draw
VDD vdd 0 1.2
VG g 0 0.6
R1 vdd d 20k
XN1 d g 0 0 sg13_lv_nmos w=0.15u l=0.13u
.tran 1n 10n
.meas tran v_drain FIND v(d) AT=10n
.end
"""


def test_mismatch_seed(tmp_path):
    deck = write_deck(tmp_path, MISMATCH_DECK)
    first = measures(run_deck(deck, mismatch=True, seed=3))["v_drain"]
    again = measures(run_deck(deck, mismatch=True, seed=3))["v_drain"]
    other = measures(run_deck(deck, mismatch=True, seed=4))["v_drain"]
    nominal = measures(run_deck(deck))["v_drain"]
    assert first == again
    assert first != other
    assert abs(first - nominal) > 1e-4 or abs(other - nominal) > 1e-4


def test_measures_parsing():
    log = (
        "  Measurements for Transient Analysis\n\n"
        "tres                =  4.391e-10 targ=  1.5e-08 trig=  1.46e-08\n"
        "q_low               = -2.5e-03\n"
        "Stack = 0 bytes.\n"
        "Total analysis time (seconds) = 2.7\n"
    )
    assert measures(log) == {"tres": pytest.approx(4.391e-10), "q_low": pytest.approx(-2.5e-3)}


def test_measures_on_empty_log_raises():
    with pytest.raises(SpiceError, match="no measures"):
        measures("Circuit: nothing measured\n")


def test_error_lines_are_caught():
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice_models.check_log("doAnalyses: TRAN:  Timestep too small\n", 0, "deck")
    with pytest.raises(SpiceError, match="status 1"):
        spice_models.check_log("", 1, "deck")


# sense amplifier

@pytest.fixture(scope="module")
def senseamp():
    return run_block(BLOCKS / "senseamp_tb.sp")


def test_senseamp_splits(senseamp):
    report("senseamp, bitline split at SAE (V)", senseamp,
           ["split_small_bl", "split_small_blb", "split_full_bl", "split_full_blb"])
    for case in ("split_small_bl", "split_small_blb"):
        # The bench's pull-down is fixed, so the split it leaves depends on the pair's kickback.
        assert 0.04 <= senseamp[case] <= 0.08, f"{case} is {senseamp[case]*1e3:.1f} mV, not a small split"
    for case in ("split_full_bl", "split_full_blb"):
        assert senseamp[case] >= 1.0, f"{case} is {senseamp[case]:.3f} V, not a full split"


@pytest.mark.parametrize("case, high", [
    ("q_small_bl", False), ("q_small_bl_held", False),
    ("q_small_blb", True), ("q_small_blb_held", True),
    ("q_full_bl", False), ("q_full_bl_held", False),
    ("q_full_blb", True),
])
def test_senseamp_reads(senseamp, case, high):
    q = senseamp[case]
    if high:
        assert q >= 0.9 * VDD, f"{case}: Q = {q:.3f} V, expected 1 (BL above BLB)"
    else:
        assert q <= 0.1 * VDD, f"{case}: Q = {q:.3f} V, expected 0 (BLB above BL)"


def test_senseamp_timing(senseamp):
    names = ["tres_small_bl", "tres_small_blb", "tres_full_bl", "tres_full_blb", "tq_small_bl", "tq_small_blb"]
    report("senseamp, SAE at 50 % to outputs 600 mV apart (tres) and to Q (tq), s", senseamp, names)
    report("senseamp, VDDP charge of one read at a small and a full split (C)", senseamp,
           ["q_vddp_small", "q_vddp_read"])
    # SAE to Q has 1.0 ns in the read access budget (StrongARM 0.4 ns, latch and output 0.6 ns)
    for name in ("tq_small_bl", "tq_small_blb"):
        assert senseamp[name] <= 1.0e-9, f"{name} = {senseamp[name]*1e9:.2f} ns exceeds the 1.0 ns budget"


def test_senseamp_iso(senseamp):
    assert senseamp["q_iso"] <= 0.05 * VDD, f"ISO=1 leaves Q at {senseamp['q_iso']:.3f} V"
    assert senseamp["q_iso_released"] >= 0.9 * VDD, "Q does not return to the held 1 after ISO falls"


def test_senseamp_vddp_off(senseamp):
    report("senseamp, VDDP collapsed with ISO=1", senseamp, ["vddp_off", "q_off_max", "i_vdd_off"])
    assert senseamp["vddp_off"] <= 0.1, f"VDDP only fell to {senseamp['vddp_off']:.3f} V"
    assert senseamp["q_off_max"] <= 0.05 * VDD, f"Q rose to {senseamp['q_off_max']:.3f} V while VDDP collapsed"
    # a conducting path would draw microamperes, the stage must draw leakage only
    assert abs(senseamp["i_vdd_off"]) <= 50e-12, f"output stage draws {senseamp['i_vdd_off']*1e12:.1f} pA from VDD"


# headers

@pytest.fixture(scope="module", params=HEADER_TEMPS, ids=[f"{temp:g}C" for temp in HEADER_TEMPS])
def headers(request):
    figures = run_block(BLOCKS / "headers_tb.sp", temp=request.param)
    figures["temp"] = request.param
    return figures


def test_headers_break_before_make(headers):
    report(f"headers at {headers['temp']} C, gaps (s) and overlap current (A)", headers,
           ["gap_entry", "gap_wake", "shoot_entry", "shoot_wake"])
    gap = min(headers["gap_entry"], headers["gap_wake"])
    print(f"  minimum gap            {gap*1e9:.3f} ns")
    assert gap >= 0.1e-9, f"HA and HR are less than 0.1 ns apart (gap {gap*1e9:.3f} ns)"
    # real overlap would pass hundreds of microamperes from VDD into VRET
    peak = max(headers["shoot_entry"], headers["shoot_wake"])
    assert peak <= 1e-6, f"{peak*1e6:.2f} uA flows through HA and HR together"


def test_headers_wake(headers):
    report(f"headers at {headers['temp']} C, wake to 2 % of VDD (s)", headers,
           ["t_wake_vdda", "t_wake_vddp", "t_wake_vddc"])
    for rail in ("vdda", "vddp", "vddc"):
        took = headers[f"t_wake_{rail}"]
        assert took <= 10e-9, f"{rail.upper()} takes {took*1e9:.2f} ns to wake"


def test_headers_active_load(headers):
    report(f"headers at {headers['temp']} C, active rails (V)", headers,
           ["vdda_min", "vdda_before_edge", "vddp_min", "vddp_before_edge", "vddc_min", "vddc_before_edge"])
    for name in ("vdda_before_edge", "vddp_before_edge", "vddc_before_edge"):
        assert headers[name] >= 0.98 * VDD, f"{name} = {headers[name]:.3f} V, not within 2 % of VDD"
    for name in ("vdda_min", "vddp_min", "vddc_min"):
        assert headers[name] >= 0.9 * VDD, f"{name} = {headers[name]:.3f} V droops more than 10 %"


def test_headers_retention(headers):
    report(f"headers at {headers['temp']} C, retention (A, V, C)", headers,
           ["i_ha_off", "i_hp_off", "i_hc_off", "i_hr_ret", "vdda_above_vret", "q_return"])
    assert abs(headers["vdda_above_vret"]) <= 0.01, (
        f"VDDA sits {headers['vdda_above_vret']*1e3:.1f} mV from VRET 2.3 us after entry")
    if headers["temp"] <= 27:
        assert headers["i_ha_off"] <= 1e-9, f"HA leaks {headers['i_ha_off']*1e9:.2f} nA"
        assert headers["i_hp_off"] <= 1e-9, f"HP leaks {headers['i_hp_off']*1e9:.2f} nA"
        assert headers["i_hc_off"] <= 1e-9, f"HC leaks {headers['i_hc_off']*1e9:.2f} nA"
