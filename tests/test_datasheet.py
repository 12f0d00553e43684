import csv
import shutil
from pathlib import Path

import pytest

from pllsim import datasheet
from pllsim.study import StudyError

CASES = Path(__file__).parent / "cases" / "datasheet"
WIRE = CASES / "wire.rst"
CROSSINGS = CASES / "crossings.rst"
PENDING = CASES / "pending"


def write(run=CASES / "run", wire=WIRE, crossings=CROSSINGS):
    return datasheet.datasheet(run, "the test run", wire=wire, crossings=crossings, pending=PENDING)


def rows(text, first):
    """The csv-table rows of the document whose first cell is first."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f'   "{first}"')]
    return [next(csv.reader([line], skipinitialspace=True)) for line in lines]


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASES / "run", copy)
    return copy


def test_first_line_says_it_is_generated():
    assert write().splitlines()[0] == datasheet.FIRST_LINE


def test_rows_keep_their_corners_in_order():
    (row,) = rows(write(), "band_margin")[:1]
    assert row[3:7] == ["11.5", "13.5", "15.5", "yes"]
    (offset,) = rows(write(), "static_offset")[:1]
    assert offset[3:7] == ["0.75", "1.5", "3.5", "no, at ff"]


def test_corner_outside_a_row_shows_the_printed_figure_without_limit():
    (spur,) = rows(write(), "spur")[:1]
    assert spur[3:6] == ["-93.5 (no limit)", "-85.5", "-84.5 (no limit)"]
    (jitter,) = rows(write(), "jitter")[:1]
    assert jitter[3:6] == ["1.5", "no limit", "no limit"]
    assert "estimate" in jitter[8]


def test_stretch_row_is_marked():
    (speedup,) = rows(write(), "ffnsd_speedup")[:1]
    assert speedup[6] == "no, at tt (stretch)"


def test_row_without_figures_is_not_measured_with_its_reason():
    text = write()
    (slack,) = rows(text, "setup_slack_slow")[:1]
    assert slack[3] == "not measured"
    assert slack[1] == "worst setup slack of the routed logic at the slow corner, 5% derate"
    assert "- setup_slack_slow: the flow bench stopped before routing." in text
    assert "- hold_slack_slow: no figure in this run, and the row is not listed as pending." in text


def test_power_by_block_in_milliwatts_and_the_rest_as_a_difference():
    text = write()
    assert rows(text, "Divider")[0][1:4] == ["0.25", "0.125", "0.5"]
    assert rows(text, "Ring")[0][1:4] == ["1.25", "0.75", "2"]
    assert rows(text, "Rest of the PLL")[0][1:4] == ["2", "1.375", "2.5"]
    assert rows(text, "Total")[0][1:4] == ["4", "2.5", "6"]


def test_cpu_takes_the_total_where_printed_and_sums_the_benches():
    text = write()
    assert rows(text, "model")[-1][1:5] == ["80", "40", "30", "150"]
    assert rows(text, "loop")[-1][1:5] == ["1,000", "2,000", "3,000", "6,000"]
    assert rows(text, "flow")[-1][1:5] == ["791", "no corner", "no corner", "791"]
    assert rows(text, "synth_timing")[-1][1:5] == ["19", "no corner", "no corner", "19"]
    assert rows(text, "Sum")[0][1:5] == ["2,020", "2,270", "3,360", "7,650"]
    assert "The offset, divider, bias, cp, preset, lock_window, pump_fit, logic and buffer benches print no CPU figure" in text
    assert "verdict is OPEN" in text


def test_a_row_at_a_crossing_keeps_the_corner_run_apart():
    text = write()
    assert rows(text, "ring_divider")[-1][1:5] == ["30", "30", "30", "90"]
    (hot,) = rows(text, "ring_divider_bands_hot")[:1]
    assert hot[3:7] == ["0 (no limit)", "0 (no limit)", "1", "no, at ff"]


def test_lock_time_from_the_run():
    assert "measured 3.1, 3.2 and 3.3 µs from reset release to locked at tt, ss and ff" in write()


def test_start_up_steps_begin_where_the_previous_ends():
    steps = {row[0]: row for row in rows(write(), "Gain high") + rows(write(), "Track")}
    assert steps["Gain high"][2:4] == ["276", "1,104"]
    assert steps["Track"][2] == "on lock"


def test_pins_join_the_analog_top_and_the_logic():
    text = write()
    assert rows(text, "band[4:0]")[0][1:4] == ["pll_ctrl", "pll", "5"]
    assert rows(text, "div4")[0][1:3] == ["pll", "pll_ctrl"]
    assert rows(text, "ref_in")[0][1:3] == ["pll", "in"]


def test_study_figures_and_their_commits():
    text = write()
    wire, crossing = rows(text, "band_margin")[1:]
    assert wire[2:6] == ["11.25", "13.25", "15.25", "bbb2222"]
    assert crossing[2:7] == ["17.5", "8.5", "9.5", "13.75", "ddd4444, eee5555"]
    assert rows(text, "power (loop_full)")[0][2:5] == ["4.125", "2.625", "6.125"]
    assert rows(text, "ffnsd_speedup")[1][2] == "not in the study"
    assert rows(text, "static_offset")[2][2] == "not in the study"
    assert rows(text, "spur")[2][2] == "not run"
    assert "beside the CI run of commit aaa1111" in text


def replace_value(run, old, new):
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace(old, new))


def replace_log(run, bench, corner, text):
    (run / "spec" / bench / corner / "command.log").write_text(text)


BROKEN_RUNS = {
    "missing values": (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv is missing"),
    "missing log": (lambda run: shutil.rmtree(run / "spec" / "divider" / "ss"),
                    "no command.log of the divider bench at ss"),
    "no power at tt": (lambda run: replace_log(run, "divider", "tt", "ratio_fast = 16\n"),
                       "divider bench printed no power_uw at tt"),
    "row missing at a corner": (lambda run: replace_value(run, "band_margin,ss,13.5,%,configured\n", ""),
                                "band_margin at tt, ff but not at ss"),
    "garbled value": (lambda run: replace_value(run, "13.5,%", "13..5,%"), "unreadable value"),
    "unread line": (lambda run: replace_value(run, "3.1,us,configured", "3.1,us,configured,extra"),
                    "unreadable line"),
    "garbled printed figure": (lambda run: replace_log(run, "ring", "ss", "power_mw = 0.7x5\n"),
                               "unreadable figure"),
    "no verdict": (lambda run: (run / "report.json").write_text('{"name": "pll"}'), "no verdict"),
}


@pytest.mark.parametrize("case", BROKEN_RUNS)
def test_broken_run_fails(run, case):
    breaking, message = BROKEN_RUNS[case]
    breaking(run)
    with pytest.raises(StudyError, match=message):
        write(run)


def test_study_row_missing_at_a_corner_fails(tmp_path):
    wire = tmp_path / "wire.rst"
    lines = WIRE.read_text().splitlines(True)
    wire.write_text("".join(line for line in lines if '"band_margin", "≥ 5 %", "ss"' not in line))
    with pytest.raises(StudyError, match="band_margin but not at ss"):
        write(wire=wire)


def test_missing_study_fails(tmp_path):
    with pytest.raises(StudyError, match="no study document"):
        write(crossings=tmp_path / "crossings.rst")


def test_command_line_exits_non_zero_with_a_message(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "--source", "nowhere"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_jitter_section_gives_both_methods():
    text = write()
    (first,) = rows(text, "Total, impulse-sensitivity method")
    (second,) = rows(text, "Total, ring white part from the transient-noise run")
    assert first[1] == "1.5" and second[1] == "1.6"
    assert "times 1.25" in second[2]
    assert "Both totals are estimates" in text


def test_jitter_section_without_the_transient_figure_fails(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("jitter_transient_ps")))
    with pytest.raises(StudyError, match="jitter_transient_ps"):
        write(run)
