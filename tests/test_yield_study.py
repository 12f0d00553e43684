"""The yield study's distributions, its reading of the seed tables and of runs that failed."""

import math

import pytest

from pllsim import mismatch, yield_study
from pllsim.spice import SimulationError


def test_distribution_of_a_known_set():
    spread = yield_study.distribution([1.0, 2.0, 3.0, 4.0])
    assert spread.mean == pytest.approx(2.5)
    # the sample sigma, not the population one (1.118)
    assert spread.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (spread.least, spread.greatest) == (1.0, 4.0)
    assert (spread.low, spread.high) == pytest.approx((2.5 - 3 * math.sqrt(5 / 3), 2.5 + 3 * math.sqrt(5 / 3)))


@pytest.mark.parametrize("values", [[7.0, 3.0, 5.0], [3.0, 7.0, 5.0]])
def test_least_and_greatest_in_either_order(values):
    spread = yield_study.distribution(values)
    assert (spread.least, spread.greatest) == (3.0, 7.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_too_few_or_garbled_values_fail(values):
    with pytest.raises(yield_study.YieldError):
        yield_study.distribution(values)


# signoff names a crossing's run folder after its settings
FOLDERS = {"cold": "ss_temp_-40.0_vdd_0.665", "hot": "ff_temp_125.0_vdd_0.665", "passive_low": "ss_cscale_0.8_rscale_0.8",
           "passive_high": "ff_cscale_1.2_rscale_1.2"}


def write_case(study, bench, corner, rc, table=None, log=""):
    case = study / f"{bench}-{corner}"
    folder = case / "run" / "spec" / bench / FOLDERS.get(corner, corner)
    folder.mkdir(parents=True)
    (case / "rc").write_text(f"{rc}\n")
    (case / "commit").write_text("abc1234\n")
    (case / "log").write_text(log)
    if table is not None:
        (folder / yield_study.TABLES[bench]).write_text(table)


TABLES = {
    "model": "seed,code,rstep,up_ua,down_ua,icp_ua,bandwidth_mhz,phase_margin_deg\n1,20,0,20,21,20,6.0,62\n2,24,3,22,23,22,7.0,63\n",
    "cp": "seed,up_ua,down_ua\n1,20,21\n2,22,21\n",
    "offset": "seed,offset_pins_ps,offset_sources_ps,input_skew_ps,current_ua,runs\n1,-1.0,0,0,20,1\n2,2.0,0,0,20,1\n",
    "buffer": "seed,duty_pct,tap_duty_pct,frequency_hz,buffer_power_w\n0,50,50,4e9,1e-3\n1,49,50,4e9,1e-3\n2,51,50,4e9,1e-3\n",
}


def test_a_study_reads_every_table_and_names_a_failed_run(tmp_path):
    for bench in yield_study.BENCHES:
        for corner in yield_study.PLACES[bench]:
            if (bench, corner) == ("cp", "ff"):
                write_case(tmp_path, bench, corner, 1, log="row x, not measured\nreal 1m\nsys 0m6s\n")
                (tmp_path / "cp-ff" / "run" / "spec" / "cp" / "ff" / "command.log").write_text(
                    "Traceback (most recent call last):\npllsim.spice.SimulationError: seeds.sp exited 1\n")
            else:
                write_case(tmp_path, bench, corner, 0, TABLES[bench])
    results, commits = yield_study.collect(tmp_path)
    assert commits == ["abc1234"]
    # the buffer's seed 0 is the run without mismatch and stays out
    assert [row["seed"] for row in results[("buffer", "tt")][0]] == ["1", "2"]
    assert results[("cp", "ff")][0] is None
    text = yield_study.document(results, commits, "make yield")
    assert "cp at ff: the run exited 1 with no table of seeds: pllsim.spice.SimulationError: seeds.sp exited 1" in text
    assert "| model | closed-loop bandwidth (MHz) | tt | 2 | 6.5 |" in text
    assert "| model | closed-loop bandwidth (MHz) | hot | 2 | 6.5 |" in text
    assert "| model | filter resistor step | passive_low | 2 | 1.5 |" in text
    assert "- cold: bandwidth mean ± 3 sigma" in text
    assert ("cp", "hot") not in results


def test_a_crossing_with_two_run_folders_fails(tmp_path):
    write_case(tmp_path, "model", "hot", 0, TABLES["model"])
    (tmp_path / "model-hot" / "run" / "spec" / "model" / "ff_temp_125.0_vdd_0.7").mkdir()
    with pytest.raises(yield_study.YieldError):
        yield_study.run_folder(tmp_path, "model", "hot")


def test_a_missing_run_or_table_fails(tmp_path):
    with pytest.raises(yield_study.YieldError):
        yield_study.collect(tmp_path)
    write_case(tmp_path, "model", "tt", 0)
    with pytest.raises(yield_study.YieldError):
        yield_study.read_table(tmp_path / "model-tt" / "run" / "spec" / "model" / "tt" / "seeds.csv")


@pytest.mark.parametrize("text,seeds", [("1-3", [1, 2, 3]), ("3,7,21-23", [3, 7, 21, 22, 23]), ("5", [5])])
def test_seed_lists(text, seeds):
    assert mismatch.parse_seeds(text) == seeds


@pytest.mark.parametrize("text", ["", "0-3", "3-1", "1,1", "5,2", "a-b", "1-"])
def test_garbled_seed_lists_fail(text):
    with pytest.raises(SimulationError):
        mismatch.parse_seeds(text)


def test_benches_keep_their_seeds_without_the_variable(monkeypatch):
    monkeypatch.delenv(mismatch.SEEDS_VARIABLE, raising=False)
    assert mismatch.bench_seeds(range(1, 21)) == list(range(1, 21))
    monkeypatch.setenv(mismatch.SEEDS_VARIABLE, "1-200")
    assert mismatch.bench_seeds(range(1, 21)) == list(range(1, 201))


def test_a_run_that_missed_a_row_keeps_its_table(tmp_path):
    for bench in yield_study.BENCHES:
        for corner in yield_study.PLACES[bench]:
            missed = (bench, corner) == ("model", "ff")
            log = "row bandwidth_seeds_high, missed on the schematic: 10.1 MHz (at most 10) at ff\n" if missed else ""
            write_case(tmp_path, bench, corner, 1 if missed else 0, TABLES[bench], log)
    results, _ = yield_study.collect(tmp_path)
    rows, note = results[("model", "ff")]
    assert len(rows) == 2
    assert note == "row bandwidth_seeds_high, missed on the schematic: 10.1 MHz (at most 10) at ff"


def test_correlation_known_answers_and_garbled_input():
    assert yield_study.correlation([1, 2, 3, 4], [2, 4, 6, 8]) == pytest.approx(1.0)
    assert yield_study.correlation([1, 2, 3, 4], [8, 6, 4, 2]) == pytest.approx(-1.0)
    assert yield_study.correlation([1, 2, 3, 4], [1, 3, 2, 4]) == pytest.approx(0.8)
    for xs, ys in (([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 1], [1, 2, 3])):
        with pytest.raises(yield_study.YieldError):
            yield_study.correlation(xs, ys)


def test_a_study_of_the_model_bench_alone_says_so(tmp_path):
    for corner in yield_study.PLACES["model"]:
        write_case(tmp_path, "model", corner, 0, TABLES["model"])
    results, _ = yield_study.collect(tmp_path, ("model",))
    text = yield_study.document(results, ["abc1234"], "make yield")
    assert "did not include the cp, offset, buffer benches" in text
    assert "| model | closed-loop bandwidth (MHz) | passive_high | 2 | 6.5 |" in text
    assert "| cp |" not in text
    with pytest.raises(yield_study.YieldError):
        yield_study.collect(tmp_path)
    assert yield_study.main([str(tmp_path), "--out", str(tmp_path / "a.md"), "--plot", str(tmp_path / "a.png"),
                             "--benches", "cp"]) == 1
