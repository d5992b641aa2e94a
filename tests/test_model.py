# ----------------------------------------------------------------------------
# test_model.py    Model fit on synthetic data, THD agreement, bad results
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from curdrop import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(0, 7, 141)
TONE = 100.0

# a stage-2-like stage, and its swing coefficients (A/V^k and C/V^k)
STAGE = model.Stage(gm=1.22e-3, go=9.1e-9, co=17.4e-12, mirror_pole=2.1e6, rf=1.2405e6, rg=39.38e3, cf=50e-15, cin=265e-15)
LOAD = model.STAGE2_LOAD
CONDUCTANCE = np.array([-1.1e-9, 4.6e-10, 3.8e-9, 6.4e-9])
CHARGE = np.array([3.3e-13, -1.9e-13])
LEVELS = (-0.087, -0.012, 0.063, 0.138, 0.213)
AMPLITUDE = 0.499


def model_thd_limit():
    with open(os.path.join(ROOT, "signoff", "curdrop.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "model_thd_agreement")


def synthetic_records(conductance=CONDUCTANCE, charge=CHARGE):
    records = []
    for level in LEVELS:
        phasors = np.zeros(5, dtype=complex)
        phasors[1] = 1
        phasors[2:5] = model.predict_harmonics(STAGE, LOAD, TONE, level, AMPLITUDE, conductance, charge)
        records.append((level, AMPLITUDE, phasors))
    return records


# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------

def test_stage_fit_recovers_a_known_stage():
    data = model.response(STAGE, FREQUENCY, LOAD)
    fitted, rms = model.fit_stage(FREQUENCY, data.gain, data.loop, data.impedance, STAGE.rg, LOAD)
    assert rms < 1e-6
    for name in ("gm", "go", "co", "mirror_pole", "rf", "cf", "cin"):
        assert getattr(fitted, name) == pytest.approx(getattr(STAGE, name), rel=0.01), name


@pytest.mark.parametrize("name, factor", [("gm", 2.0), ("co", 0.5), ("rf", 1.3), ("mirror_pole", 2.0)])
def test_stage_fit_follows_a_changed_stage(name, factor):
    changed = model.Stage(**{**STAGE.__dict__, name: getattr(STAGE, name) * factor})
    data = model.response(changed, FREQUENCY, LOAD)
    fitted, _ = model.fit_stage(FREQUENCY, data.gain, data.loop, data.impedance, STAGE.rg, LOAD)
    assert getattr(fitted, name) == pytest.approx(getattr(changed, name), rel=0.01)


def test_stage_with_no_positive_output_conductance_fails():
    data = model.response(STAGE, FREQUENCY, LOAD)
    with pytest.raises(model.ModelError, match="no positive"):
        model.fit_stage(FREQUENCY, data.gain, data.loop, data.impedance * 1.5, STAGE.rg, LOAD)


# ----------------------------------------------------------------------------
# Swing fit
# ----------------------------------------------------------------------------

def test_swing_fit_recovers_known_coefficients():
    conductance, charge = model.fit_swing(STAGE, LOAD, TONE, synthetic_records())
    assert conductance == pytest.approx(CONDUCTANCE, rel=1e-6)
    assert charge == pytest.approx(CHARGE, rel=1e-6)


def test_swing_fit_keeps_the_sign():
    conductance, charge = model.fit_swing(STAGE, LOAD, TONE, synthetic_records(-CONDUCTANCE, -CHARGE))
    assert conductance == pytest.approx(-CONDUCTANCE, rel=1e-6)
    assert charge == pytest.approx(-CHARGE, rel=1e-6)


def test_swing_fit_with_too_few_harmonics_fails():
    with pytest.raises(model.ModelError, match="harmonic values"):
        model.fit_swing(STAGE, LOAD, TONE, synthetic_records()[:1], harmonics=(2,))


# ----------------------------------------------------------------------------
# Rail terms
# ----------------------------------------------------------------------------

RAIL_HIGH = (1.0e-9, 0.09)
RAIL_LOW = (0.02e-9, 0.075)
EDGES = (-0.6, 0.7)


def rail_sweep(high=RAIL_HIGH, low=RAIL_LOW, supply=3.3, offset=1e-6):
    """A closed-loop DC sweep of stage 2 built backwards from known rail terms."""
    swing = np.linspace(-1.25, 1.3, 256)
    beta = STAGE.rg / (STAGE.rf + STAGE.rg)
    coefficients = dict(zip(model.CONDUCTANCE_ORDERS, CONDUCTANCE))
    current = (STAGE.go + 1 / (STAGE.rf + STAGE.rg)) * swing + LOAD[0] * (swing + supply / 2) \
        + model.bend(swing, *EDGES, coefficients) + model.rail(swing - EDGES[1], *high) - model.rail(EDGES[0] - swing, *low)
    sweep = current / STAGE.gm + beta * swing - offset
    return sweep, swing, coefficients


def test_rail_fit_recovers_known_terms():
    beyond = np.linspace(0.02, 0.6, 30)
    assert model.fit_rail(beyond, model.rail(beyond, *RAIL_HIGH)) == pytest.approx(RAIL_HIGH, rel=1e-3)


def test_rail_fit_with_too_few_points_fails():
    beyond = np.array([-0.1, 0.1, 0.2])
    with pytest.raises(model.ModelError, match="points past the swing edge"):
        model.fit_rail(beyond, model.rail(beyond, *RAIL_HIGH))


def test_rail_terms_from_a_dc_sweep_keep_their_sides():
    # the low side is the weaker one, so a swapped side or sign fails
    sweep, swing, coefficients = rail_sweep()
    high_side, low_side = model.rail_excess(sweep, swing, STAGE, LOAD, 3.3, 1e-6, *EDGES, coefficients)
    assert model.fit_rail(*high_side) == pytest.approx(RAIL_HIGH, rel=0.05)
    assert model.fit_rail(*low_side) == pytest.approx(RAIL_LOW, rel=0.05)


def test_harmonic_phasors_turn_back_the_tone_phase():
    time = np.linspace(0, 5 / TONE, 20001)
    phase = 2 * np.pi * TONE * time + 0.7
    signal = 0.06 + 0.5 * np.cos(phase) + 1e-5 * np.cos(2 * phase + 0.4) - 3e-6 * np.cos(3 * phase)
    dc, amplitude, phasors = model.harmonic_phasors(time, signal, TONE, 4, 4)
    assert dc == pytest.approx(0.06, abs=1e-12)
    assert amplitude == pytest.approx(0.5, rel=1e-9)
    assert phasors[2] == pytest.approx(2e-5 * np.exp(0.4j), rel=1e-4)
    assert phasors[3] == pytest.approx(-6e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Noise, reference, DC
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("exponent", [1.0, 1.12])
def test_noise_fit_recovers_white_and_flicker(exponent):
    frequency = np.logspace(0, 3, 31)
    white, flicker, fitted = model.fit_noise(frequency, 2.1e-15 + 3.4e-13 / frequency**exponent)
    assert white == pytest.approx(2.1e-15, rel=1e-4)
    assert flicker == pytest.approx(3.4e-13, rel=1e-4)
    assert fitted == pytest.approx(exponent, abs=1e-4)


def test_noise_fit_of_a_bad_density_fails():
    with pytest.raises(model.ModelError):
        model.fit_noise([1.0, 10.0], [1e-15, float("nan")])


def test_reference_fit():
    frequency = np.logspace(0, 4, 41)
    resistance, inductance = model.fit_reference(frequency, 5224 + 2j * np.pi * frequency * 2.3e-4)
    assert resistance == pytest.approx(5224, rel=1e-9)
    assert inductance == pytest.approx(2.3e-4, rel=1e-6)


def test_slope_and_value_at_zero():
    sweep = np.array([-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3])
    assert model.slope_and_value(sweep, 31.7 * sweep - 4e-3) == pytest.approx((31.7, -4e-3))
    with pytest.raises(model.ModelError):
        model.slope_and_value(sweep + 0.25e-3, sweep)


# ----------------------------------------------------------------------------
# THD agreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model_db", [-106.0, -98.0])
def test_thd_error_fails_both_ways(model_db):
    # a model that distorts too little must fail as well as one that distorts too much
    error = model.thd_error_db(model_db, -102.0)
    assert error == pytest.approx(4.0)
    assert error > model_thd_limit()


def test_thd_error_is_symmetric():
    assert model.thd_error_db(-101.0, -102.5) == model.thd_error_db(-102.5, -101.0) == pytest.approx(1.5)
    assert model.thd_error_db(-101.0, -102.5) <= model_thd_limit()


def test_thd_error_of_no_figure_fails():
    with pytest.raises(model.ModelError):
        model.thd_error_db(float("nan"), -102.0)


def test_model_thd_deck_keeps_the_analysis_only():
    title, body = model.deck_body(os.path.join(ROOT, "benches", "thd.sp"))
    kept = model.model_thd_body(body)
    start, end = model.control_lines(kept)
    assert [line.split()[0] for line in kept[start + 1:end]] == ["tran", "linearize", "write"]
    assert kept[:start] == body[:model.control_lines(body)[0]]
    with pytest.raises(model.ModelError, match="no tran"):
        model.model_thd_body([".control", "write x.raw v(out)", ".endc"])


def test_thd_tone_from_the_configuration():
    tone = model.thd_tone(os.path.join(ROOT, "signoff", "curdrop.toml"))
    assert (tone.frequency, tone.periods, tone.amplitude) == (100.0, 4, 0.5e-3)


# ----------------------------------------------------------------------------
# Missing and garbled block results
# ----------------------------------------------------------------------------

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_printed_figures_of_a_good_log():
    figures = model.printed(read_case("model_stage2_good.log"), model.STAGE2_NAMES, "stage2")
    assert figures["idd_stage2_ua"] == pytest.approx(158.8466)
    assert model.errors(read_case("model_stage2_good.log")) == []


def test_garbled_figure_fails():
    with pytest.raises(model.ModelError, match="idd_stage2_ua"):
        model.printed(read_case("model_stage2_garbled.log"), model.STAGE2_NAMES, "stage2")


def test_missing_figure_fails():
    text = read_case("model_stage2_good.log").replace("out_mv", "out_xx")
    with pytest.raises(model.ModelError, match="no figure out_mv"):
        model.printed(text, model.STAGE2_NAMES, "stage2")


def test_not_a_number_fails():
    text = read_case("model_stage2_good.log").replace("6.2319832787e+01", "nan")
    with pytest.raises(model.ModelError, match="out_mv is nan"):
        model.printed(text, model.STAGE2_NAMES, "stage2")


def test_errors_found_in_a_failed_log():
    found = model.errors(read_case("model_stage2_garbled.log"))
    assert any("timestep too small" in line.lower() for line in found)


def test_missing_and_truncated_raw_files_fail(tmp_path):
    runner = model.Runner(str(tmp_path), [], [], None)
    with pytest.raises(model.ModelError, match="no such raw file"):
        runner.raw("stage2_ac.raw")
    with open(os.path.join(CASES, "rc_tran_binary.rawfile"), "rb") as handle:
        data = handle.read()
    (tmp_path / "stage2_ac.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(model.ModelError):
        runner.raw("stage2_ac.raw")


def test_bench_without_its_files_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.chdir(ROOT)
    assert model.main() == 1
    assert "curdrop.model: error" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Verilog-A against the fit's own equations
# ----------------------------------------------------------------------------

def compiled_model(folder):
    """model/curdrop.va compiled by OpenVAF into folder, for ngspice's pre_osdi."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    osdi = folder / "curdrop.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(osdi), os.path.join(ROOT, "model", "curdrop.va")],
                   check=True, capture_output=True)
    return osdi


def test_compiled_model_follows_the_fit_equations(tmp_path):
    # Stage 1 is linear and the reference stiff, so the channel's gain is
    # the product of the two stage responses and its harmonics are stage 2's.
    osdi = compiled_model(tmp_path)
    stage1 = model.Stage(gm=1.46e-3, go=2.5e-8, co=60e-12, mirror_pole=3e6, rf=1.2e6, rg=39.24e3, cf=0.3e-12, cin=10e-12)
    parameters = {"ref_resistance": 1e-3, "ref_inductance": 0.0, "ref_offset": 0.0, "offset1": 0.0, "offset2": 0.0,
                  **{f"trim_weight{bit}": 0.0 for bit in range(6)},
                  **{f"swing1_{term}": 0.0 for term in ("g2", "g3", "g4", "g5", "c2", "c3")}}
    for number, stage in ((1, stage1), (2, STAGE)):
        parameters.update({f"{name}{number}": value for name, value in stage.__dict__.items()})
    parameters.update({"swing2_low": -0.6, "swing2_high": 0.6})
    parameters.update({f"swing2_g{order}": value for order, value in zip(model.CONDUCTANCE_ORDERS, CONDUCTANCE)})
    parameters.update({f"swing2_c{order}": value for order, value in zip(model.CHARGE_ORDERS, CHARGE)})
    deck = ["model channel", *model.model_card(parameters), f"ndut vdd 0 inp ref out 0 0 0 0 0 vdd 0 {model.CARD}",
            "vdd vdd 0 3.3", "vin inp ref dc 0 ac 1 sin(0 0.5m 100)", "rload out 0 10meg", "cload out 0 12p",
            ".options reltol=1e-6", ".control", f"pre_osdi {osdi}", "ac lin 1 100 100", "let gain = v(out) - v(ref)", "print gain",
            "tran 10u 50m 0 10u", "linearize v(out) v(ref)", f"write {tmp_path / 'tone.raw'} v(out) v(ref)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and not model.errors(done.stdout + done.stderr), done.stdout + done.stderr

    expected = model.response(stage1, [TONE]).gain[0] * model.response(STAGE, [TONE], LOAD).gain[0]
    line = next(line for line in done.stdout.splitlines() if line.lstrip().startswith("gain ="))
    real, imaginary = (float(word) for word in line.split("=")[1].replace(",", " ").split())
    assert complex(real, imaginary) == pytest.approx(expected, rel=1e-4)

    raw = model.rawfile.read(str(tmp_path / "tone.raw"))
    dc, amplitude, phasors = model.harmonic_phasors(raw["time"], raw["out"] - raw["ref"], TONE, 4, 4)
    predicted = model.predict_harmonics(STAGE, LOAD, TONE, dc, amplitude, CONDUCTANCE, CHARGE)
    for measured, wanted in zip(phasors[2:5], predicted):
        assert 20 * math.log10(abs(measured) / abs(wanted)) == pytest.approx(0, abs=0.3)
        assert abs(np.angle(measured / wanted)) < 0.05


def test_compiled_model_powers_down_with_pd_high(tmp_path):
    # pd high: the supply current drops to pd_current and ref and out go to
    # vss, as the transistor channel's power-down gives them; pd low again
    # brings ref back to vdd/2.
    osdi = compiled_model(tmp_path)
    readings = {}
    for state, level in (("awake", "0"), ("down", "3.3")):
        deck = ["model power-down", *model.model_card({}), f"ndut vdd 0 inp ref out 0 0 0 0 0 vdd pd {model.CARD}",
                "vdd vdd 0 3.3", f"vpd pd 0 {level}", "vterm tp ref dc 0", "rtp tp inp 20k", "ctp inp ref 50p",
                "rload out 0 10meg", ".control", f"pre_osdi {osdi}", "op",
                "let idd_na = -i(vdd) * 1e9", "let ref_mv = v(ref) * 1e3", "let out_mv = v(out) * 1e3",
                "print idd_na ref_mv out_mv", ".endc", ".end"]
        (tmp_path / f"{state}.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", str(tmp_path / f"{state}.sp")], capture_output=True, text=True, cwd=tmp_path)
        assert done.returncode == 0 and not model.errors(done.stdout + done.stderr), done.stdout + done.stderr
        readings[state] = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert readings["awake"]["idd_na"] == pytest.approx(372e3, rel=0.01)
    assert readings["awake"]["ref_mv"] == pytest.approx(1650, abs=5)
    assert readings["down"]["idd_na"] == pytest.approx(21.15, rel=0.01)
    assert abs(readings["down"]["ref_mv"]) < 1
    assert abs(readings["down"]["out_mv"]) < 1
