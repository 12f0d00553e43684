from pathlib import Path

import pytest

from pllsim import operating_point
from pllsim.operating_point import NOMINAL, SEEDS, Limits, figures, solve
from pllsim.spice import SimulationError, run_deck

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def circuit(name):
    return ["* operating point case", *(CASES / name).read_text().splitlines()]


# solving

def test_a_point_that_warns_during_gmin_stepping_is_found_with_its_voltages(tmp_path):
    point = solve(circuit("operating_point_gmin.spice"), tmp_path, VDD)
    # 1 uA into each branch, drawn from the supply
    assert point.currents == pytest.approx({"vsupply": -2e-6}, rel=1e-4)
    log = (tmp_path / "operating_point.log").read_text()
    assert "singular matrix" in log and "gmin stepping completed" in log
    assert point.voltages == pytest.approx({"nbias": 0.25, "pbias": 0.45, "vdd": 0.7, "xbias.tail": 0.1},
                                           abs=1e-6)
    assert point.unit_current == pytest.approx(1e-6, rel=1e-4)
    assert point.nbias == pytest.approx(0.25, abs=1e-6)
    assert point.pbias == pytest.approx(0.45, abs=1e-6)


def test_the_same_warning_still_fails_an_ordinary_deck(tmp_path):
    text = "\n".join(circuit("operating_point_gmin.spice") + [".control", "op", "echo DECK-END", ".endc", ".end"])
    with pytest.raises(SimulationError, match="singular matrix"):
        run_deck(text + "\n", tmp_path)


def test_a_point_with_no_solution_fails(tmp_path):
    with pytest.raises(SimulationError, match="source stepping failed"):
        solve(circuit("operating_point_no_solution.spice"), tmp_path, VDD)


def test_a_point_outside_its_ranges_fails_after_solving(tmp_path):
    narrow = Limits(unit_current=(1.1e-6, 2e-6), nbias=NOMINAL.nbias, pbias_drop=NOMINAL.pbias_drop)
    with pytest.raises(SimulationError, match="unit current is 1 uA"):
        solve(circuit("operating_point_gmin.spice"), tmp_path, VDD, limits=narrow)


def test_cases_are_solved_in_one_deck_from_a_start(tmp_path):
    cases = [("nominal", []), ("stronger", ["alter @r.xbias.rref[resistance]=50k"], SEEDS)]
    points = solve(circuit("operating_point_gmin.spice"), tmp_path, VDD, start={"nbias": 0.25, "pbias": 0.45},
                   cases=cases)
    # 1 uA over 50 kOhm, and the cubic element's 0.15 V above it
    assert points["stronger"].voltages["xbias.tail"] == pytest.approx(0.05, abs=2e-4)
    assert points["stronger"].nbias == pytest.approx(0.20, abs=2e-4)
    assert points["nominal"].nbias == pytest.approx(0.25, abs=1e-6)
    assert ".nodeset v(nbias)=0.25 v(pbias)=0.45" in (tmp_path / "operating_point.sp").read_text()


def test_each_case_is_judged_by_its_own_limits(tmp_path):
    # 2 uA at 50 kOhm: inside the nominal range, outside a case's own
    narrow = Limits(unit_current=(0.5e-6, 1.5e-6), nbias=NOMINAL.nbias, pbias_drop=NOMINAL.pbias_drop)
    cases = [("nominal", []), ("stronger", ["alter @r.xbias.rref[resistance]=50k", "alter @i.xbias.ipull[dc]=2u"],
                                            narrow)]
    with pytest.raises(SimulationError, match="stronger: unit current is 2 uA"):
        solve(circuit("operating_point_gmin.spice"), tmp_path, VDD, cases=cases)


def write_case(folder, tag, names, values):
    (folder / f"{tag}.txt").write_text(" ".join(names) + "\n" + " ".join(values) + "\n")


NAMES = ["nbias", "pbias", "unit_current", "xbias.tail"]


def test_cases_are_read_from_their_files(tmp_path):
    write_case(tmp_path, "seed01", NAMES, ["2.5e-01", "4.5e-01", "1.0e-06", "1.0e-01"])
    points = operating_point.read_points(tmp_path, {"seed01": SEEDS}, "xbias", VDD)
    assert points["seed01"].voltages == {"nbias": 0.25, "pbias": 0.45, "xbias.tail": 0.1}


@pytest.mark.parametrize("values, message", [
    (None, "seed01: the operating point wrote nothing"),
    (["2.5e-01", "4.5e-01", "1.0e-06"], "one row"),
    (["2.5e-01", "4.5e-01", "1.0e-06", "1.0e-"], "garbled"),
    (["2.5e-01", "4.5e-01", "1.0e-06", "nan"], "not finite"),
])
def test_a_case_missing_short_garbled_or_not_finite_fails(tmp_path, values, message):
    write_case(tmp_path, "nominal", NAMES, ["2.5e-01", "4.5e-01", "1.0e-06", "1.0e-01"])
    if values is not None:
        write_case(tmp_path, "seed01", NAMES, values)
    with pytest.raises(SimulationError, match=message):
        operating_point.read_points(tmp_path, {"nominal": NOMINAL, "seed01": SEEDS}, "xbias", VDD)


# judging

GOOD = {"unit_current": 1.0e-6, "nbias": 0.22, "pbias": 0.48, "xbias.tail": 0.059, "vdd#branch": -2e-6,
        "n.xbias.nref1#t": 0.61}


def judged(limits=NOMINAL, **changes):
    return figures({**GOOD, **changes}, "xbias", VDD, limits)


def test_a_good_point_keeps_its_nodes_and_source_currents_apart():
    point = judged()
    assert point.voltages == {"nbias": 0.22, "pbias": 0.48, "xbias.tail": 0.059}
    assert point.currents == {"vdd": -2e-6}
    assert point.unit_current == pytest.approx(1e-6)


@pytest.mark.parametrize("changes, figure", [
    ({"unit_current": 0.3e-6}, "unit current"),
    ({"unit_current": 3e-6}, "unit current"),
    ({"unit_current": 2e-9}, "unit current"),
    ({"nbias": 0.05}, "nbias"),
    ({"nbias": 0.6}, "nbias"),
    ({"pbias": 0.65}, "vdd - pbias"),
    ({"pbias": 0.15}, "vdd - pbias"),
])
def test_a_figure_outside_its_range_fails_on_either_side(changes, figure):
    with pytest.raises(SimulationError, match=figure):
        judged(**changes)


def test_the_zero_current_state_fails():
    # the bias disabled at tt: 2.4 nA, both gates at their rails
    with pytest.raises(SimulationError):
        judged(unit_current=2.4e-9, nbias=0.0, pbias=VDD)


def test_the_current_is_read_as_a_magnitude():
    assert judged(unit_current=-1.2e-6).unit_current == pytest.approx(1.2e-6)


def test_seed_ranges_hold_a_point_the_nominal_ranges_refuse():
    with pytest.raises(SimulationError):
        judged(unit_current=0.3e-6)
    assert judged(SEEDS, unit_current=0.3e-6).unit_current == pytest.approx(0.3e-6)


@pytest.mark.parametrize("missing", ["unit_current", "nbias", "pbias"])
def test_a_missing_figure_fails(missing):
    values = {key: value for key, value in GOOD.items() if key != missing}
    with pytest.raises(SimulationError, match=f"no figure for {missing}"):
        figures(values, "xbias", VDD, NOMINAL)


def test_the_figures_follow_the_bias_instance_path():
    values = {"unit_current": 1e-6, "xpll.nbias": 0.22, "xpll.pbias": 0.48, "nbias": 0.0, "pbias": VDD}
    point = figures(values, "xpll.xbias", VDD, NOMINAL)
    assert (point.nbias, point.pbias) == (0.22, 0.48)


# renaming

def test_prefixes_map_every_node_and_drop_the_rest():
    point = figures({"unit_current": 1e-6, "xpll.nbias": 0.22, "xpll.pbias": 0.48, "xpll.xbias.tail": 0.059,
                     "xpll.xcp.pref": 0.4, "xpll.xcp_amp.tail": 0.1, "vctrl": 0.35}, "xpll.xbias", VDD, NOMINAL)
    renamed = point.renamed({"xpll.xcp.": "xpump.", "xpll.xcp_amp.": "xbuffer.", "xpll.": ""})
    assert renamed == {"nbias": 0.22, "pbias": 0.48, "xbias.tail": 0.059, "xpump.pref": 0.4, "xbuffer.tail": 0.1}
    assert point.renamed()["vctrl"] == 0.35
    assert point.ic_line({"xpll.xcp.": "xpump."}) == ".ic v(xpump.pref)=0.4"
    assert point.nodeset_line({"xpll.n": "n"}) == ".nodeset v(nbias)=0.22"


def test_a_mapping_that_keeps_no_node_fails():
    with pytest.raises(SimulationError):
        judged().ic_line({"xpll.": ""})


# a case not found from the deck's start

class FakeDecks:
    """Stands in for ngspice: the first deck writes every case but `missing` and fails; a retry writes its
    case and passes unless `retry_fails`."""

    def __init__(self, missing, retry_fails=False):
        self.missing = missing
        self.retry_fails = retry_fails
        self.decks = []

    def __call__(self, text, folder, name="deck", fatal=None):
        self.decks.append((name, text))
        tags = [line.split()[1][:-len(".txt")] for line in text.splitlines() if line.startswith("wrdata ")]
        values = {"first": "2.5e-01", "middle": "2.4e-01", "last": "2.3e-01"}
        first_deck = len(self.decks) == 1
        for tag in tags:
            if first_deck and tag in self.missing or not first_deck and self.retry_fails:
                continue
            write_case(Path(folder), tag, NAMES, [values[tag], "4.5e-01", "1.0e-06", "1.0e-01"])
        if first_deck or self.retry_fails:
            error = SimulationError(f"{name}: 'Error: Transient op failed, timestep too small'")
            error.cpu_s = 2.0
            raise error
        return type("Run", (), {"cpu_s": 1.0})()


CASES_IN_ORDER = [("first", ["alter vfirst dc=1"]), ("middle", ["alter vmiddle dc=1"]), ("last", ["alter vlast dc=1"])]


def test_a_case_not_found_is_solved_again_from_the_case_before_it(tmp_path, monkeypatch):
    decks = FakeDecks(["middle"])
    monkeypatch.setattr(operating_point, "run_deck", decks)
    points = solve(["* circuit", "vdd vdd 0 0.7"], tmp_path, VDD, start={"nbias": 0.2}, cases=CASES_IN_ORDER)
    assert [name for name, _ in decks.decks] == ["operating_point", "operating_point_middle"]
    retry = decks.decks[1][1].splitlines()
    # from the first case's point, with the control lines of every case up to it, solving only it
    assert any(line.startswith(".nodeset") and "v(nbias)=0.25" in line for line in retry)
    assert retry.index("alter vfirst dc=1") < retry.index("alter vmiddle dc=1") < retry.index("wrdata middle.txt all")
    assert "alter vlast dc=1" not in retry and "wrdata first.txt all" not in retry
    assert points["middle"].nbias == pytest.approx(0.24)
    assert points["last"].nbias == pytest.approx(0.23)
    assert points["middle"].cpu_s == pytest.approx(3.0)


@pytest.mark.parametrize("missing, retry_fails", [(["first"], False), (["middle"], True),
                                                  (["first", "middle", "last"], False)])
def test_a_case_still_not_found_or_without_a_case_before_it_fails(tmp_path, monkeypatch, missing, retry_fails):
    monkeypatch.setattr(operating_point, "run_deck", FakeDecks(missing, retry_fails))
    with pytest.raises(SimulationError, match="Transient op failed"):
        solve(["* circuit"], tmp_path, VDD, cases=CASES_IN_ORDER)
