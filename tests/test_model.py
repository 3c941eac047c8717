import math
import shutil

import pytest

from conftest import CASES
from column_readout.model import (
    CODES, ModelError, agreement_pct, at_trim_point, capacitances, chord_gain_db, compile_model, input_caps,
    model_gains, open_loop_sweep, output_limits, output_points, run_model, sample_errors, step_figures,
    open_loop_sweep_deck)
from column_readout.results import ResultError
from column_readout.search import nearest_code

ICARUS = shutil.which("iverilog") and shutil.which("vvp")


def replace_line(text, name, line):
    return "\n".join(line if row.split(" =")[0].strip() == name else row for row in text.splitlines()) + "\n"


# Capacitances from source currents
def test_capacitances_from_currents():
    caps = capacitances((CASES / "model_capacitance.log").read_text())
    assert caps["reset_cap_ff"] == pytest.approx(1000, rel=1e-5)
    assert caps["signal_cap_ff"] == pytest.approx(1000, rel=1e-5)
    assert caps["feedback_cap_plus_ff"] == pytest.approx(250, rel=1e-5)
    assert caps["feedback_cap_minus_ff"] == pytest.approx(250, rel=1e-5)
    assert caps["storage_cap_inn_ff"] == pytest.approx(1000, rel=1e-5)
    assert caps["storage_cap_inp_ff"] == pytest.approx(1000, rel=1e-5)
    for node in ("sumn", "sump", "inn", "inp"):
        assert caps[f"parasitic_cap_{node}_ff"] == pytest.approx(8, abs=0.01)
    assert caps["bottom_cap_ff"] == pytest.approx(40, abs=0.01)


def test_feedback_current_with_swapped_sign_fails():
    text = (CASES / "model_capacitance.log").read_text()
    line = next(row for row in text.splitlines() if row.startswith("current_sumn_outp"))
    with pytest.raises(ModelError, match="feedback_cap_plus_ff"):
        capacitances(text.replace(line, line.replace("= ", "= -")))


def test_missing_current_fails():
    text = "\n".join(row for row in (CASES / "model_capacitance.log").read_text().splitlines()
                     if not row.startswith("current_col_col"))
    with pytest.raises(ResultError, match="current_col_col"):
        capacitances(text)


def test_ota_input_capacitance():
    caps = input_caps((CASES / "model_input_cap.log").read_text())
    assert caps["ota_input_cap_inp_ff"] == pytest.approx(120, rel=1e-5)
    assert caps["ota_input_cap_inn_ff"] == pytest.approx(120, rel=1e-5)


def test_ota_input_in_phase_fails():
    text = (CASES / "model_input_cap.log").read_text()
    text = replace_line(text, "current_inn", "current_inn = -3.7699E-08")
    with pytest.raises(ModelError, match="ota_input_cap_inn_ff"):
        input_caps(text)


# Open-loop sweep
def test_open_loop_gain_and_error_table():
    errors, common_mode = open_loop_sweep((CASES / "model_open_loop.log").read_text(), CODES)
    assert common_mode == pytest.approx(0.6)
    for code in CODES:
        assert chord_gain_db(errors[code]) == pytest.approx(20 * math.log10(400 + 100 * code), abs=1e-3)
        assert errors[code][output_points().index(0.0)] == pytest.approx(2e-4, abs=1e-9)
    assert errors[0][0] < errors[0][-1]


def test_servo_off_target_fails():
    text = (CASES / "model_open_loop.log").read_text()
    text = replace_line(text, "sweep_code5_point20_vout", "sweep_code5_point20_vout = 0.39")
    with pytest.raises(ModelError, match="target of 0.4 V at code 5"):
        open_loop_sweep(text, CODES)


def test_summing_nodes_off_the_reset_common_mode_fail():
    text = (CASES / "model_open_loop.log").read_text()
    text = replace_line(text, "sweep_code2_point3_vcm", "sweep_code2_point3_vcm = 0.61")
    with pytest.raises(ModelError, match="from the reset common mode at code 2"):
        open_loop_sweep(text, CODES)


def test_garbled_sweep_value_fails():
    text = (CASES / "model_open_loop.log").read_text()
    text = replace_line(text, "sweep_code1_point4_vin", "sweep_code1_point4_vin = nan")
    with pytest.raises(ResultError, match="sweep_code1_point4_vin"):
        open_loop_sweep(text, CODES)


def test_sweep_deck_steps_over_the_range():
    deck = open_loop_sweep_deck("header.spice", "cells.spice", [3])
    assert "dc vtarget -0.6 0.6 0.05" in deck and "set num_threads=1" in deck
    assert "echo sweep_code3_point24_vin = $&vink" in deck


# Output limits, step and sampling switches
def test_output_limits_take_the_widest_side():
    assert output_limits((CASES / "model_limits.log").read_text()) == (0.01, 1.15)
    text = (CASES / "model_limits.log").read_text().replace("limit_rising_outp = 1.15", "limit_rising_outp = 1.13")
    assert output_limits(text) == (0.01, 1.14)


def test_stuck_outputs_fail():
    text = "limit_rising_outp = 0.62\nlimit_rising_outn = 0.58\nlimit_falling_outp = 0.58\nlimit_falling_outn = 0.62\n"
    with pytest.raises(ModelError, match="span only"):
        output_limits(text)


def test_step_time_constant_and_slew():
    tau, slew = step_figures((CASES / "model_step.log").read_text())
    assert tau == pytest.approx(40, rel=1e-6)
    assert slew == pytest.approx(5, rel=1e-6)


def test_sampling_switch_error_table():
    rows = sample_errors((CASES / "model_sample_error.log").read_text())
    assert len(rows) == 19
    column, error_reset, error_signal = rows[3]
    assert column == pytest.approx(0.5)
    assert error_reset == pytest.approx(-0.5) and error_signal == pytest.approx(-0.5)


def test_sampling_switch_that_does_not_track_fails():
    text = (CASES / "model_sample_error.log").read_text()
    text = replace_line(text, "sample_signal_error7_mv", "sample_signal_error7_mv = 120")
    with pytest.raises(ModelError, match="did not track"):
        sample_errors(text)


# Model bench output
def test_model_gains_from_the_bench_output():
    gains = model_gains((CASES / "model_bench.log").read_text(), CODES)
    for code in CODES:
        assert gains[code] == pytest.approx(3.991 + 0.004 * code, abs=1e-6)
    assert nearest_code(gains) == 2


def test_model_output_missing_fails():
    text = "\n".join(row for row in (CASES / "model_bench.log").read_text().splitlines()
                     if not row.startswith("output_code6_swing1"))
    with pytest.raises(ResultError, match="output_code6_swing1"):
        model_gains(text, CODES)


def test_model_output_garbled_fails():
    text = replace_line((CASES / "model_bench.log").read_text(), "output_code4_swing0", "output_code4_swing0 = -0.4x")
    with pytest.raises(ResultError, match="output_code4_swing0"):
        model_gains(text, CODES)


def test_agreement_is_never_negative():
    assert agreement_pct(4.01, 4.00) == pytest.approx(0.25)
    assert agreement_pct(4.00, 4.01) == pytest.approx(100 * (1 - 4.00 / 4.01))
    with pytest.raises(ModelError, match="transistor column"):
        agreement_pct(4.0, 0.0)


def test_trim_point():
    assert at_trim_point(27.0, 1.2, 3.3)
    assert not at_trim_point(-20.0, 1.14, 3.0)
    assert not at_trim_point(27.0, 1.2, 3.0)


# Model in Icarus
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if not ICARUS:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on the path")
    return compile_model(tmp_path_factory.mktemp("model"))


def test_model_gain_matches_the_closed_form(program):
    gains = model_gains(run_model(program, CASES / "model_ideal_parameters.txt"), CODES)
    for code in CODES:
        gain = 4.0 / (1 + (1000 + 250 + 50) / (250 * (400 + 100 * code)))
        assert gains[code] == pytest.approx(gain, rel=1e-6)


def test_model_stores_the_offset_in_reset(program, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(replace_line((CASES / "model_ideal_parameters.txt").read_text(), "input_offset_mv",
                                 "input_offset_mv = 5.0"))
    dark = float(run_model(program, path, 3, (0, 0, 1)).split("output_code3_swing0 = ")[1].split()[0])
    ideal = float(run_model(program, CASES / "model_ideal_parameters.txt", 3, (0, 0, 1))
                  .split("output_code3_swing0 = ")[1].split()[0])
    # Without the stored offset the dark level would move by the offset times the noise gain, 26 mV.
    assert dark == pytest.approx(ideal, abs=1e-4)


def test_model_clips_an_over_range_line(program):
    text = run_model(program, CASES / "model_ideal_parameters.txt", 3, (500, 0, 1))
    assert float(text.split("output_code3_swing0 = ")[1].split()[0]) == pytest.approx(1.15)


def test_model_missing_parameter_fails(program, tmp_path):
    path = tmp_path / "parameters.txt"
    text = (CASES / "model_ideal_parameters.txt").read_text()
    path.write_text("\n".join(row for row in text.splitlines() if not row.startswith("vrefp_v")) + "\n")
    with pytest.raises(ModelError, match="no line 'vrefp_v = value'"):
        run_model(program, path, 0)


def test_model_garbled_parameter_fails(program, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(replace_line((CASES / "model_ideal_parameters.txt").read_text(), "slew_rate_v_per_us",
                                 "slew_rate_v_per_us = 8.0x"))
    with pytest.raises(ModelError, match="slew_rate_v_per_us .* is garbled"):
        run_model(program, path, 0)


def test_model_missing_file_fails(program, tmp_path):
    with pytest.raises(ModelError, match="cannot open the parameter file"):
        run_model(program, tmp_path / "absent.txt", 0)
