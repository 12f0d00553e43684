import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from benches import logic
from benches.logic import LogicBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_tables", ROOT / "benches" / "logic" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def report(name):
    return (CASES / name).read_text()


# case reports

def test_pass_report_known_answer():
    result = logic.parse_case_report(report("report_pass.txt"), "lock_tt")
    assert result.passed and result.checks == []
    assert result.lock_us == pytest.approx(3.624)
    assert (result.band, result.icp, result.rstep, result.count_low, result.count_high) == (14, 26, 5, 235, 266)
    assert (result.loop_gain, result.faults, result.cal_error) == (39, 0, 0)
    assert logic.describe(result) == "PASS lock_tt (lock 3.62 us, band 14, icp 26, rstep 5, M 39, faults 0)"


def test_miss_report_keeps_its_checks_in_order():
    result = logic.parse_case_report(report("report_miss.txt"), "lock_tt")
    assert not result.passed
    assert result.checks == ["band 13, nearest at mid is 14", "edge error 31 ps in lock"]
    assert (result.loop_gain, result.faults) == (-4, 2)
    assert logic.describe(result).startswith("MISS lock_tt: band 13")


@pytest.mark.parametrize("name", ["report_no_end.txt", "report_garbled.txt", "report_pass_with_check.txt",
                                  "report_other_case.txt", "report_stray_line.txt", "report_no_loop_gain.txt"])
def test_bad_report_fails(name):
    with pytest.raises(LogicBenchError):
        logic.parse_case_report(report(name), "lock_tt")


def test_empty_report_fails():
    with pytest.raises(LogicBenchError):
        logic.parse_case_report("", "lock_tt")


# reset test

def test_reset_report_adds_both_counts():
    assert logic.parse_reset_report(report("reset_clean.txt")) == 0
    assert logic.parse_reset_report(report("reset_unknown.txt")) == 4


def test_garbled_reset_report_fails():
    with pytest.raises(LogicBenchError):
        logic.parse_reset_report(report("reset_garbled.txt"))
    with pytest.raises(LogicBenchError):
        logic.parse_reset_report(report("reset_clean.txt").splitlines()[0])


def test_reset_test_in_icarus(tmp_path):
    sources = sorted(logic.RTL.glob("*.sv")) + [logic.TESTBENCH / "tb_reset.sv"]
    program = logic.compile_testbench(tmp_path, "tb_reset", sources, "reset")
    assert logic.parse_reset_report(logic.simulate(program, tmp_path, "reset", {})) == 0


def test_testbench_that_never_reports_fails(tmp_path):
    program = logic.compile_testbench(tmp_path, "silent_tb", [CASES / "silent_tb.sv"], "silent")
    with pytest.raises(LogicBenchError, match="never reported"):
        logic.simulate(program, tmp_path, "silent", {})


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin endmodule\n")
    with pytest.raises(LogicBenchError):
        logic.compile_testbench(tmp_path, "broken", [broken], "broken")


# tuning tables

def test_table_known_values():
    rows = logic.read_table(CASES / "tuning_tt.csv")
    assert len(rows) == 32
    assert rows[14] == pytest.approx((14, 3.0001134, 3.9446264, 4.4616215))
    assert logic.nearest_band(rows) == 14


@pytest.mark.parametrize("name", ["tuning_short.csv", "tuning_garbled.csv", "absent.csv"])
def test_bad_table_fails(name):
    with pytest.raises(LogicBenchError):
        logic.read_table(CASES / name)


def test_nearest_band_either_side():
    base = [(code, 1.0, 1.0, 1.0) for code in range(32)]
    above = [row if row[0] not in (5, 6) else (row[0], 3.0, 4.0 + 0.05 * (row[0] == 5), 5.0) for row in base]
    below = [row if row[0] not in (5, 6) else (row[0], 3.0, 4.0 - 0.05 * (row[0] == 6), 5.0) for row in base]
    assert logic.nearest_band(above) == 6
    assert logic.nearest_band(below) == 5


def test_trim_code_rounds_under_the_ceiling():
    # M 40 rounds 1359 / 40 = 33.98 up to 34; G 60 allows 117 x 60 / 160 = 43.9, so the rounded code stands
    assert logic.trim_code(40, 60) == (34, 0)
    # 1359 / 68 = 19.99 rounds up, 1359 / 302 = 4.5 is a half and rounds up, 1359 / 303 = 4.49 rounds down
    assert logic.trim_code(68, 200) == (20, 0)
    assert logic.trim_code(302, 200) == (5, 0)
    assert logic.trim_code(303, 200) == (4, 0)
    # 1359 / 151 = 9 exactly
    assert logic.trim_code(151, 200) == (9, 0)


def test_trim_code_steps_the_resistor_where_the_ceiling_binds():
    # G 31 and M 39: the ceiling 117 x 31 / 156 = 23.25 is under the rounded 35; step 4 still rounds
    # 34.85 x 10 / 14 to 25, step 5 gives 34.85 x 9 / 14 = 22.4, so 22 at R x 14 / 9
    assert logic.trim_code(39, 31) == (22, 5)
    # the same M with twice the gain: ceiling 46, rounded 35
    assert logic.trim_code(39, 62) == (35, 0)
    # a tiny gain takes the last step and still leaves code 1
    assert logic.trim_code(1000, 1) == (1, 7)


@pytest.mark.parametrize("loop_gain, gain", [(0, 30), (-5, 30), (40, 0)])
def test_trim_code_without_a_positive_count_fails(loop_gain, gain):
    with pytest.raises(ValueError):
        logic.trim_code(loop_gain, gain)


def test_loop_gain_count_of_a_straight_ring():
    # 0.6 GHz over mid +/- 0.15 V is 4 GHz/V; 14 uA x 2.2 kOhm x 4 GHz/V x 256 ns less the R step and the C2 share
    rows = [(code, 3.4, 4.0, 4.6) for code in range(32)]
    tau = 2.2e3 * 70e-12 * 3e-12 / 73e-12 * 1e9
    lag = 2.5
    window = 256 + 2 * tau - 2 * lag - 4 * tau * math.exp(-lag / tau)
    expected = 4e9 * 14e-6 * 2.2e3 * (70 / 73) ** 2 * window * 1e-9
    assert logic.loop_gain_count(rows[0], 0.7) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(123.2 * 0.9195 * 0.2466, rel=2e-3)
    # rscale doubles R and tau; cscale alone changes only tau
    assert logic.loop_gain_count(rows[0], 0.7, rscale=2.0) > 1.9 * expected
    assert logic.loop_gain_count(rows[0], 0.7, cscale=2.0) < expected
    assert logic.gain_count(rows[0], 0.7) == pytest.approx(64 * 0.4)


def test_model_code_at_tt_steps_the_resistor():
    # ceiling 117 x 31 / 136 = 26; the rounded 40 needs step 5, 39.97 x 9 / 14 = 25.7
    rows = logic.read_table(CASES / "tuning_tt.csv")
    assert logic.model_code(rows[14], 0.7) == logic.trim_code(34, 31) == (26, 5)


def test_placed_and_reversed_tables():
    rows = logic.read_table(CASES / "tuning_tt.csv")
    assert logic.placed(rows, 0, 2, 4.0)[0][2] == pytest.approx(4.0)
    assert logic.placed(rows, 31, 1, 4.1)[31][1] == pytest.approx(4.1)
    assert logic.reversed_gain(rows)[3][1:] == (rows[3][3], rows[3][2], rows[3][1])


def test_generator_rewrites_each_corner(tmp_path):
    run = tmp_path / "run"
    for corner in tables.CORNERS:
        folder = run / "spec" / "ring" / corner
        folder.mkdir(parents=True)
        text = (CASES / f"tuning_{corner}.csv").read_text().split("\n", 1)[1]
        (folder / "tuning.csv").write_text(text)
    written = tables.rewrite(run, "a test run", tmp_path / "out")
    assert [path.name for path in written] == ["tuning_tt.csv", "tuning_ss.csv", "tuning_ff.csv"]
    first = written[0].read_text().splitlines()[0]
    assert "a test run" in first and "benches/logic/tables.py" in first
    assert logic.read_table(written[1]) == logic.read_table(CASES / "tuning_ss.csv")


def test_generator_fails_on_a_missing_corner(tmp_path):
    folder = tmp_path / "run" / "spec" / "ring" / "tt"
    folder.mkdir(parents=True)
    (folder / "tuning.csv").write_text((CASES / "tuning_tt.csv").read_text())
    with pytest.raises(LogicBenchError):
        tables.rewrite(tmp_path / "run", "a test run", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_bench_without_signoff_dir_fails():
    done = subprocess.run(["python3", "-m", "benches.logic"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_listed_miss_is_kept_out_of_failures_in_either_order():
    passed = logic.Result("a", True, 1.0, 1, 1, 0, 1, 1, 1, 0, 0, [])
    listed = logic.Result("b", False, 1.0, 1, 1, 0, 1, 1, 1, 0, 0, ["x"])
    unlisted = logic.Result("c", False, 1.0, 1, 1, 0, 1, 1, 1, 0, 0, ["y"])
    for results in ([passed, listed, unlisted], [unlisted, listed, passed]):
        assert logic.failures(results, {"b": "reason"}) == (["c"], ["b"])
    assert logic.failures([passed, listed], {}) == (["b"], [])


def test_listed_misses_name_cases_of_the_bench():
    assert set(logic.LISTED_MISSES) <= {case.name for case in logic.cases()}
