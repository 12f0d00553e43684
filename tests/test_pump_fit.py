import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import pump_fit  # noqa: E402
from model.blocks_fit import CODES, FitError  # noqa: E402
from model.loop_model import ModelError  # noqa: E402
from pllsim import trim  # noqa: E402


def linear_pump(up_per_code=1e-6, down_per_code=1e-6):
    """Currents that grow by a fixed step a code, nothing at code 0."""
    up = [code * up_per_code for code in range(CODES)]
    down = [code * down_per_code for code in range(CODES)]
    return up, down


# offsets by code

def test_offset_known_answer():
    # 50 ps x (30 / 25 - 1) = 10 ps, whichever side is the stronger
    up, down = [None] * CODES, [None] * CODES
    up[20], down[20] = 30e-6, 25e-6
    up[21], down[21] = 25e-6, 30e-6
    offsets = pump_fit.code_offsets(50e-12, up, down, [20, 21])
    assert offsets[20] == pytest.approx(10e-12, rel=1e-12)
    assert offsets[21] == pytest.approx(10e-12, rel=1e-12)


def test_offset_follows_the_reset_pulse():
    up, down = linear_pump(1.1e-6, 1e-6)
    short = pump_fit.code_offsets(20e-12, up, down, [10])[10]
    long = pump_fit.code_offsets(40e-12, up, down, [10])[10]
    assert short == pytest.approx(2e-12, rel=1e-9)
    assert long == pytest.approx(2 * short, rel=1e-12)


def test_missing_code_fails():
    up, down = linear_pump()
    up[7] = None
    with pytest.raises(FitError, match="code 7"):
        pump_fit.code_offsets(50e-12, up, down, range(1, 10))
    up, down = linear_pump()
    down[3] = None
    with pytest.raises(FitError, match="code 3"):
        pump_fit.code_offsets(50e-12, up, down, range(1, 10))


def test_code_out_of_range_or_none_fails():
    up, down = linear_pump()
    with pytest.raises(FitError):
        pump_fit.code_offsets(50e-12, up, down, [CODES])
    with pytest.raises(FitError):
        pump_fit.code_offsets(50e-12, up, down, [])


def test_zero_current_fails():
    up, down = linear_pump()
    # code 0 carries no current, so it has no offset
    with pytest.raises(ModelError):
        pump_fit.code_offsets(50e-12, up, down, [0, 1])


# worst over codes

def test_worst_in_both_orders():
    values = {1: 2.5e-12, 2: 0.4e-12, 3: 1.1e-12, 17: 0.2e-12}
    forward = dict(sorted(values.items()))
    backward = dict(sorted(values.items(), reverse=True))
    assert pump_fit.worst(forward) == (1, 2.5e-12)
    assert pump_fit.worst(backward) == (1, 2.5e-12)
    values[17] = 3.5e-12
    assert pump_fit.worst(dict(sorted(values.items()))) == (17, 3.5e-12)
    assert pump_fit.worst(dict(sorted(values.items(), reverse=True))) == (17, 3.5e-12)


def test_worst_tie_takes_the_lowest_code():
    assert pump_fit.worst({9: 1e-12, 4: 1e-12, 6: 0.5e-12}) == (4, 1e-12)


# ceiling

def test_ceiling_known_answer():
    # 1 uA a code: 60 mV over 2.2 kOhm is 27.3 uA, and over 2.64 kOhm 22.7 uA
    up, down = linear_pump()
    assert pump_fit.ceiling(up, down, 1.0) == 27
    assert pump_fit.ceiling(up, down, 1.2) == 22
    # the mean of up and down counts, not the weaker side
    up, down = linear_pump(1.2e-6, 0.8e-6)
    assert pump_fit.ceiling(up, down, 1.0) == 27


def test_ceiling_needs_every_code():
    up, down = linear_pump()
    down[40] = None
    with pytest.raises(FitError, match="code 40"):
        pump_fit.ceiling(up, down, 1.0)


def test_ceiling_without_a_failing_code_fails():
    up, down = linear_pump(0.1e-6, 0.1e-6)
    with pytest.raises(trim.TrimError):
        pump_fit.ceiling(up, down, 1.0)


# the bench on stand-in fits

def stand_in_run(tmp_path, monkeypatch, capsys, up, down, reset_pulse=50e-12, rscale=1.0):
    monkeypatch.setattr(pump_fit, "fit_pump", lambda corner, folder: (up, down, 3.0))
    monkeypatch.setattr(pump_fit, "fit_pfd", lambda corner, folder: (reset_pulse, 37e-12, 2.0))
    pump_fit.run(SimpleNamespace(folder=tmp_path, rscale=rscale))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_run_judges_code_1_to_the_ceiling(tmp_path, monkeypatch, capsys):
    up, down = linear_pump()
    # a mismatch just above the ceiling (27) is left out, one at code 1 counts
    up[28] = 40e-6
    up[1], down[1] = 1.05e-6, 1e-6
    up[12] = 12.24e-6
    figures = stand_in_run(tmp_path, monkeypatch, capsys, up, down)
    assert figures["code_ceiling"] == 27
    assert figures["reset_pulse_ps"] == pytest.approx(50)
    assert figures["mismatch_offset_code"] == 1
    assert figures["mismatch_offset_ps"] == pytest.approx(2.5, rel=1e-5)
    assert figures["pump_cpu_s"] == 3 and figures["pfd_cpu_s"] == 2
    assert "cpu_s" in figures


def test_run_finds_the_worst_at_the_ceiling(tmp_path, monkeypatch, capsys):
    up, down = linear_pump()
    down[22] = 20e-6
    figures = stand_in_run(tmp_path, monkeypatch, capsys, up, down, rscale=1.2)
    assert figures["code_ceiling"] == 22
    assert figures["mismatch_offset_code"] == 22
    assert figures["mismatch_offset_ps"] == pytest.approx(50 * (22 / 20 - 1), rel=1e-5)
