import shutil
from pathlib import Path

import pytest

from pllsim import study

CASES = Path(__file__).parent / "cases" / "study"


def row(name):
    return next(limit for limit in study.read_limits() if limit.name == name)


def test_margin_of_a_lower_limit():
    (side, margin, percent), = study.margins(row("band_margin"), 11.5)
    assert side == "min"
    assert margin == pytest.approx(6.5)
    assert percent == pytest.approx(130)


def test_margin_of_an_upper_limit_is_negative_when_missed():
    (side, margin, percent), = study.margins(row("lock"), 12.0)
    assert side == "max"
    assert margin == pytest.approx(-2.0)
    assert percent == pytest.approx(-20)


def test_two_sided_row_gives_the_tighter_side_both_ways():
    bandwidth = row("bandwidth")
    assert study.least(bandwidth, 9.65) == pytest.approx((0.35, 3.5))
    assert study.least(bandwidth, 4.2) == pytest.approx((0.2, 5.0))


def test_flags_show_met_or_missed():
    assert study.margin_text(row("ring_mode"), 1.0) == "met"
    assert study.margin_text(row("ring_mode"), 0.0) == "missed"
    assert study.margin_text(row("divide_count"), 15.0) == "missed"
    assert study.margin_text(row("band_margin"), 10.0) == "5 (+100%)"


def test_run_reads_figures_times_and_printed_lines():
    run = study.read_run(CASES / "wire" / "ring-tt")
    assert (run.bench, run.case, run.exit_code) == ("ring", "tt", 0)
    assert run.values == {"band_margin": 9.25, "ring_mode": 0.0}
    assert run.printed == {"speedup": 1.29, "mode_ok": 0.0}
    assert run.commit == "abc1234"
    assert run.wall_s == pytest.approx(1201.5)
    assert run.cpu_s == pytest.approx(1199.5)


def test_run_with_a_missed_row_keeps_its_figures():
    run = study.read_run(CASES / "wire" / "model-ss")
    assert run.exit_code == 1
    assert run.values == {"bandwidth": 10.5, "phase_margin": 50.5}
    assert run.error == ""


def test_failed_run_keeps_its_error_line():
    run = study.read_run(CASES / "wire" / "cp-ff")
    assert run.exit_code == 1
    assert run.values == {}
    assert "timestep too small" in run.error


def test_run_without_exit_code_fails(tmp_path):
    folder = tmp_path / "ring-tt"
    shutil.copytree(CASES / "wire" / "ring-tt", folder)
    (folder / "rc").unlink()
    with pytest.raises(study.StudyError, match="did not finish"):
        study.read_run(folder)


def test_run_without_its_commit_fails(tmp_path):
    folder = tmp_path / "ring-tt"
    shutil.copytree(CASES / "wire" / "ring-tt", folder)
    (folder / "commit").write_text("\n")
    with pytest.raises(study.StudyError, match="commit"):
        study.read_run(folder)


def test_log_without_time_report_fails(tmp_path):
    log = tmp_path / "log"
    log.write_text("real\t1m0.000s\nuser\t0m59.000s\n")
    with pytest.raises(study.StudyError, match="time report"):
        study.read_times(log)


def test_garbled_or_missing_values_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nband_margin,tt,eleven,%,schematic\n")
    with pytest.raises(study.StudyError, match="unreadable"):
        study.read_values(table)
    table.write_text("band_margin tt 11\n")
    with pytest.raises(study.StudyError, match="columns"):
        study.read_values(table)
    with pytest.raises(study.StudyError, match="missing"):
        study.read_values(tmp_path / "none.csv")


def test_successful_run_without_figures_fails(tmp_path):
    folder = tmp_path / "ring-tt"
    shutil.copytree(CASES / "wire" / "ring-tt", folder)
    (folder / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(study.StudyError, match="missing"):
        study.read_run(folder)


def test_worst_margin_is_found_in_either_order():
    limits = [row("phase_margin")]
    base = {("model", "phase_margin", "ss"): 51.9}
    low = study.Run("model", "ss", 0, "abc1234", 1, 1, {"phase_margin": 50.5}, {})
    high = study.Run("model", "ff", 0, "abc1234", 1, 1, {"phase_margin": 57.0}, {})
    for wire in ({("model", "ss"): low, ("model", "ff"): high}, {("model", "ff"): high, ("model", "ss"): low}):
        margin, percent, where = study.worst_margins(limits, base, wire, {})["phase_margin"]
        assert margin == pytest.approx(0.5)
        assert where == "ss, 0.30 fF, abc1234"


def test_crossing_is_judged_at_its_ci_corner_only():
    limits = [row("spur")]
    hot = study.Run("loop", "hot", 0, "abc1234", 1, 1, {"spur": -20.0}, {})
    cold = study.Run("loop", "cold", 0, "abc1234", 1, 1, {"spur": -80.0}, {})
    worst = study.worst_margins(limits, {}, {}, {("loop", "hot"): hot, ("loop", "cold"): cold})
    assert worst["spur"][2] == "crossing cold, abc1234"


def test_wire_document_lists_figures_misses_and_failures():
    base = study.read_base(CASES / "base")
    text = study.wire_document(study.read_study(CASES / "wire"), base, "the test base", "cases")
    assert '"band_margin", "≥ 5 %", "tt", "11.54", "6.54 (+131%)", "9.25", "4.25 (+85%)"' in text
    assert "- bandwidth at ss (model): 10.5 MHz" in text
    assert "- ring_mode at tt (ring): 0" in text
    assert '"1: cp: ngspice stopped: timestep too small"' in text
    assert "failed (exit 1)" in text
    assert "1, a row missed" in text


def test_command_line_fails_on_a_missing_study(tmp_path, capsys):
    assert study.main(["wire", str(tmp_path / "none"), str(CASES / "base")]) == 1
    assert "study:" in capsys.readouterr().err


def test_crossing_document_holds_the_offset_rows():
    base = {("offset", "static_offset", "ff"): 3.53, ("offset", "offset_seed_margin", "ff"): -30.8}
    text = study.crossing_document(study.read_study(CASES / "crossings"), base, "the test base", "cases")
    assert '"static_offset", "≤ 3 ps", "hot", "3.53", "-0.53 (-18%)", "3.75", "-0.75 (-25%)"' in text
    assert '"offset_seed_margin", "≥ 5 ps", "hot", "-30.8", "-35.8 (-716%)", "-36.5", "-41.5 (-830%)"' in text
    assert "- static_offset at hot (offset): 3.75 ps" in text
    assert "- offset_seed_margin at hot (offset): -36.5 ps" in text
    assert "- offset (" not in text


def test_offset_rows_at_a_crossing_judge_the_worst_margin():
    limits = [row("offset_seed_margin")]
    base = {("offset", "offset_seed_margin", "ff"): -30.8}
    crossings = study.read_study(CASES / "crossings")
    margin, _, where = study.worst_margins(limits, base, {}, crossings)["offset_seed_margin"]
    assert margin == pytest.approx(-41.5)
    assert where == "crossing hot, fff6666"


def test_limits_come_from_every_included_file_in_order(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "first.toml").write_text('[[spec]]\nname = "a"\nfigure = "ring.x"\nmin = 1\n')
    (tmp_path / "signoff" / "second.toml").write_text('[[spec]]\nname = "b"\nfigure = "model.y"\nmax = 2\n')
    config = tmp_path / "signoff" / "top.toml"
    config.write_text('include = ["signoff/first.toml", "signoff/second.toml"]\n'
                      '[[spec]]\nname = "c"\nfigure = "loop.z"\nmax = 3\n')
    assert [limit.name for limit in study.read_limits(config)] == ["a", "b", "c"]
    config.write_text('include = ["signoff/first.toml", "signoff/missing.toml"]\n')
    with pytest.raises(study.StudyError):
        study.read_limits(config)


def test_the_project_reads_the_mode_rows_beside_the_specification():
    names = [limit.name for limit in study.read_limits()]
    assert "band_margin" in names and "divider_modulus" in names and "ssc_locked" in names
