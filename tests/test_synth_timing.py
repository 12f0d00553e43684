from pathlib import Path

import pytest

from benches import flow, synth_timing
from benches.flow import FlowBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "synth_timing"


def text(name):
    return (CASES / name).read_text()


# corner report of the synthesised netlist

def test_slacks_known_answer_in_ns():
    slacks, _ = flow.parse_corner_report(text("corners.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(0.036641)
    assert slacks[("slow", "min")] == pytest.approx(0.03519)
    assert slacks[("fast", "max")] == pytest.approx(0.281423)
    assert slacks[("fast", "min")] == pytest.approx(0.028829)


def test_worst_group_in_either_order():
    forward, _ = flow.parse_corner_report(text("corners.rpt"))
    backward, _ = flow.parse_corner_report(text("corners_reversed.rpt"))
    assert text("corners.rpt") != text("corners_reversed.rpt")
    assert forward == backward


def test_ideal_clock_paths_start_at_the_launch_pin():
    _, paths = flow.parse_corner_report(text("corners.rpt"))
    points = paths[("slow", "max", "derated")]
    assert points[0] == ("watchdog.idle[0]$_DFFE_PN0P_/CLK", 0.0)
    assert points[-1] == ("watchdog.fault_toggle$_DFFE_PN0P_/D", 0.0)
    assert flow.arc_sums(points) == pytest.approx((136.5, 0.0))


def test_derate_known_answer_from_cells():
    _, paths = flow.parse_corner_report(text("corners.rpt"))
    assert flow.derate_pct(paths, synth_timing.DERATE_ARCS) == pytest.approx(5.0)


def test_derate_of_nets_without_wires_fails():
    _, paths = flow.parse_corner_report(text("corners.rpt"))
    with pytest.raises(FlowBenchError):
        flow.derate_pct(paths)


@pytest.mark.parametrize("name", ["corners_no_fast_min.rpt", "corners_garbled.rpt", "corners_capture_early.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowBenchError):
        flow.parse_corner_report(text(name))


# Liberty files from the flow

def library_text(tmp_path, corners=("SLOW", "FAST")):
    lines = []
    for corner in corners:
        files = [tmp_path / f"{corner.lower()}_{part}.lib" for part in ("seq", "simple")]
        for path in files:
            path.write_text("library (x) {}\n")
        lines.append(f"{corner}_LIB_FILES: " + " ".join(map(str, files)))
    return "\n".join(lines) + "\n"


def test_libraries_by_corner(tmp_path):
    libraries = synth_timing.parse_libraries(library_text(tmp_path))
    assert set(libraries) == {"slow", "fast"}
    assert [Path(path).name for path in libraries["slow"]] == ["slow_seq.lib", "slow_simple.lib"]
    assert [Path(path).name for path in libraries["fast"]] == ["fast_seq.lib", "fast_simple.lib"]


@pytest.mark.parametrize("change", ["no fast", "garbled", "missing file", "twice"])
def test_bad_library_list_fails(tmp_path, change):
    listing = library_text(tmp_path)
    if change == "no fast":
        listing = library_text(tmp_path, ("SLOW",))
    elif change == "garbled":
        listing += "make: Nothing to be done\n"
    elif change == "missing file":
        listing = listing.replace("fast_seq.lib", "fast_none.lib")
    else:
        listing += listing.splitlines()[0] + "\n"
    with pytest.raises(FlowBenchError):
        synth_timing.parse_libraries(listing)


# whole bench

def run_main(capsys):
    with pytest.raises(SystemExit) as stop:
        synth_timing.main()
    assert stop.value.code not in (0, None)
    assert "synth_timing bench:" in str(stop.value.code)
    assert " = " not in capsys.readouterr().out


def test_bench_without_the_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    run_main(capsys)


@pytest.mark.parametrize("script", ["exit 2", "exit 0"])
def test_bench_fails_on_a_failed_or_empty_synthesis(tmp_path, monkeypatch, capsys, script):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"%:\n\t{script}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    run_main(capsys)


def test_bench_without_the_timer_fails(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("%.v:\n\tmkdir -p $(dir $@) && touch $@\nprint-%:\n\t@true\n")
    work = tmp_path / "run"
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(synth_timing, "parse_libraries", lambda text: {"slow": ["a.lib"], "fast": ["b.lib"]})
    monkeypatch.setattr(synth_timing, "TIMER", ["nosta"])
    with pytest.raises(FlowBenchError, match="the timer could not start"):
        synth_timing.run_bench(work)
