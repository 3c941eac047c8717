import math
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES
from column_readout.records import (RecordError, Run, cpu_minutes, differences, drawn_cells, finish_record, made_by, operating_points,
                                    printed_figures, read_summary, run_timed, signoff_sim, succeeded)
from column_readout.rst_tables import fallback_lines

CONFIG = """
[library]
cells = ["cds", "ota"]

[[bench]]
name = "trim"
command = "python3 -m column_readout.trim"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
"""


def test_every_figure_with_its_sign():
    figures = printed_figures("gain_error_pct = -0.3462\ndcgain_db = 51.945\ncode = 3\n")
    assert figures == {"gain_error_pct": [-0.3462], "dcgain_db": [51.945], "code": [3.0]}


def test_a_figure_printed_twice_keeps_both_values_in_order():
    figures = printed_figures("t_settle_max_ns = 152\nother = 1\nt_settle_max_ns = 297\n")
    assert figures["t_settle_max_ns"] == [152.0, 297.0]


def test_names_are_read_in_lower_case_and_trailing_words_are_dropped():
    figures = printed_figures("KPROBE_code0 = 0.400015 error_pct 0.00386422\n")
    assert figures == {"kprobe_code0": [0.400015]}


def test_lines_that_are_no_figure_are_left_out():
    assert printed_figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n") == {}


def test_garbled_value_and_failed_measure_become_nan():
    figures = printed_figures("gain = 4.0x1\nmeas tran tamp when v(amp)=0.6 rise=1 failed!\n")
    assert math.isnan(figures["gain"][0]) and math.isnan(figures["tamp"][0])


def test_value_of_a_garbled_figure_fails():
    run = Run("trim_hold", "tt", printed_figures("dcgain_db = 5x1.9\n"))
    with pytest.raises(RecordError, match="printed dcgain_db without a number"):
        run.value("dcgain_db")


def test_value_of_a_missing_figure_fails():
    with pytest.raises(RecordError, match="trim_hold at tt printed no figure code"):
        Run("trim_hold", "tt", {"dcgain_db": [51.9]}).value("code")


def test_summary_lines_name_bench_and_point():
    text = (CASES / "signoff_hold_ok" / "signoff.log").read_text()
    lines = read_summary(text, ["trim_hold"])
    assert [point for _, point, _ in lines] == ["tt code=3.0 temp=85.0 vdd=1.14", "tt code=3.0 temp=85.0 vdd=1.26"]


@pytest.mark.parametrize("summary, good", [
    ("code=3, corner_gain=3.9862, dcgain_db=51.945", True),
    ("fu=4.0303e+06..2.9151e+07, pm_cm_min_deg=73.143 and 1 more", True),
    ("the command of bench trim_hold exited with 2: Error: SIGNOFF_CODE is 9; see x/command.log", False),
    ("no line 'name = number' was printed", False),
    ("", False),
])
def test_failed_run_is_told_from_figures(summary, good):
    assert succeeded(summary) is good


def test_runs_read_again_from_their_logs():
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim_hold"], "tt", CASES / "signoff_hold_ok", simulate=False)
    assert [run.error for run in runs] == ["", ""]
    assert [run.conditions for run in runs] == [{"code": 3.0, "temp": 85.0, "vdd": 1.14}, {"code": 3.0, "temp": 85.0, "vdd": 1.26}]
    assert runs[0].value("gain_error_pct") == pytest.approx(-0.3462, abs=1e-9)
    assert runs[1].value("dcgain_db") == pytest.approx(52.479, abs=1e-9)


def test_failed_runs_carry_their_error_line():
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim_hold"], "tt", CASES / "signoff_hold_failed", simulate=False)
    assert len(runs) == 2 and not any(run.figures for run in runs)
    assert all("SIGNOFF_CODE is 9, outside the codes 0 to 7" in run.error for run in runs)


def test_missing_log_fails(tmp_path):
    shutil.copytree(CASES / "signoff_hold_ok", tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "spec" / "trim_hold" / "tt_code_3.0_temp_85.0_vdd_1.26")
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim_hold"], "tt", tmp_path / "runs", simulate=False)
    assert runs[0].error == "" and "no log in" in runs[1].error


def test_log_that_lacks_a_figure_that_signoff_read_fails(tmp_path):
    shutil.copytree(CASES / "signoff_hold_ok", tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "trim_hold" / "tt_code_3.0_temp_85.0_vdd_1.14" / "command.log"
    log.write_text(log.read_text().replace("dcgain_db = 51.945\n", ""))
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim_hold"], "tt", tmp_path / "runs", simulate=False)
    assert "lacks dcgain_db" in runs[0].error


def test_no_earlier_run_fails(tmp_path):
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim", "loopgain"], "tt", tmp_path, simulate=False)
    assert [run.bench for run in runs] == ["trim", "loopgain"] and all("no earlier run" in run.error for run in runs)


def test_signoff_that_fails_before_any_bench_fails_every_bench(tmp_path):
    (tmp_path / "signoff.log").write_text("signoff sim x.toml trim\nSIGNOFF ERROR: there is no bench trim\n")
    runs = signoff_sim("x.toml", ["trim"], "tt", tmp_path, simulate=False)
    assert runs[0].error == "signoff sim: SIGNOFF ERROR: there is no bench trim"


def test_same_benches_and_cells_pass(tmp_path):
    reference = tmp_path / "column.toml"
    reference.write_text(CONFIG)
    config = tmp_path / "sweep.toml"
    config.write_text(CONFIG + '\n[[bench]]\nname = "trim_hold"\ncommand = "true"\n')
    assert differences(config, reference, ["trim", "settle"]) == []


def test_a_changed_bench_or_library_is_found(tmp_path):
    reference = tmp_path / "column.toml"
    reference.write_text(CONFIG)
    config = tmp_path / "sweep.toml"
    config.write_text(CONFIG.replace("benches/settle.sp", "benches/other.sp").replace('"ota"', '"ota2"'))
    assert differences(config, reference, ["trim", "settle"]) == [
        f"[library] differs from {reference}", f"bench settle differs from the one in {reference}"]
    assert differences(config, reference, ["trim"]) == [f"[library] differs from {reference}"]


def test_a_bench_missing_from_sign_off_is_found(tmp_path):
    reference = tmp_path / "column.toml"
    reference.write_text(CONFIG)
    assert differences(reference, reference, ["psrr"]) == [f"bench psrr is not in {reference}"]


def test_drawn_cells_from_layout_entries(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG + '\n[[cell]]\nname = "ota"\nlayout = "build/layout/ota.gds"\n')
    assert drawn_cells(config) == (["ota"], ["cds"])
    config.write_text(CONFIG)
    assert drawn_cells(config) == ([], ["cds", "ota"])


def test_cpu_time_of_the_runs_in_minutes(tmp_path):
    for name, seconds in (("a", "90.00\n"), ("b", "30.00\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cpu_seconds").write_text(seconds)
    (tmp_path / "never_run").mkdir()
    assert cpu_minutes([tmp_path / "a", tmp_path / "b", tmp_path / "never_run"]) == pytest.approx(2.0)


def test_cpu_time_of_a_run_without_its_record_is_unknown(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "signoff.log").write_text("signoff sim x.toml trim\n")
    assert cpu_minutes([tmp_path / "a"]) is None


def test_garbled_cpu_time_fails(tmp_path):
    (tmp_path / "cpu_seconds").write_text("9.0.1\n")
    with pytest.raises(RecordError, match="cpu_seconds holds no number of seconds"):
        cpu_minutes([tmp_path])


def test_timed_run_counts_the_processes_that_the_command_waits_for():
    burn = "import time; sum(range(3 * 10**6)); print(f'{time.process_time():.3f}')"
    text, seconds = run_timed(["sh", "-c", f"{sys.executable} -c \"{burn}\"; echo done >&2"], ".")
    grandchild = float(text.split()[0])
    assert text.split()[1] == "done"
    assert grandchild <= seconds + 0.01 and seconds < grandchild + 0.5


def test_record_names_its_command_and_commit(tmp_path):
    written = made_by(tmp_path, "make trim-sweep")
    assert written["command"] == "make trim-sweep" and re.fullmatch(r"[0-9a-f]{7,}(-dirty)?", written["commit"])
    assert made_by(tmp_path) == written
    assert made_by(tmp_path / "none") is None


def test_record_names_uncommitted_files_and_those_that_changed_during_the_run(tmp_path):
    root, out = tmp_path / "project", tmp_path / "out"
    (root / "spice").mkdir(parents=True)
    for name in ("bias", "ota"):
        (root / "spice" / f"{name}.sp").write_text(f"* {name}\n")
    (root / "README.md").write_text("notes\n")
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "circuits"]):
        subprocess.run([*git, *command], cwd=root, check=True)
    (root / "spice" / "bias.sp").write_text("* bias, longer start-up device\n")
    (root / "spice" / "cds.sp").write_text("* cds\n")
    (root / "README.md").write_text("other notes\n")
    made = made_by(out, "make crossings", root)
    assert made["commit"].endswith("-dirty") and made["uncommitted"] == ["spice/bias.sp", "spice/cds.sp"]
    assert sorted(made["state"]) == ["spice/bias.sp", "spice/cds.sp", "spice/ota.sp"]
    (root / "spice" / "ota.sp").write_text("* ota, changed under way\n")
    assert finish_record(out, root)["changed_during_run"] == ["spice/ota.sp"]
    assert made_by(out)["changed_during_run"] == ["spice/ota.sp"]


def test_operating_points_from_the_transient_fallback_are_counted(tmp_path):
    analysis = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
    fallback = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    (tmp_path / "run.log").write_text(fallback + analysis + analysis + fallback + analysis)
    (tmp_path / "open_loop.log").write_text(analysis)
    (tmp_path / "run.sp").write_text(fallback)
    assert operating_points(tmp_path) == {"analyses": 4, "fallbacks": 2}


def test_runs_read_again_carry_their_counts():
    runs = signoff_sim("sweeps/trim_sweep.toml", ["trim_hold"], "tt", CASES / "signoff_hold_ok", simulate=False)
    assert [(run.analyses, run.fallbacks) for run in runs] == [(0, 0), (0, 0)]


def test_fallback_list_names_each_run_that_fell_back():
    runs = [("psrr at slow_cold_high_pixel", Run("psrr", "x", analyses=10, fallbacks=6)),
            ("psrr at fast_hot_low_supply", Run("psrr", "y", analyses=10)), ("settle at tt", None)]
    lines = fallback_lines(runs)
    assert lines[-1] == "- psrr at slow_cold_high_pixel: 6 of 10 analyses" and lines[-2] == ""
    assert sum(line.startswith("- ") for line in lines) == 1
    assert fallback_lines(runs[1:]) == ["Every analysis found its operating point without ngspice's transient fallback."]
