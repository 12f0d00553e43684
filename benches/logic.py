"""Logic bench: pll_ctrl closed around a behavioural loop in Icarus, and its reset test."""

import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from pllsim.trim import (CEILING_DENOMINATOR, CEILING_NUMERATOR, FILTER_C1, FILTER_C2, FILTER_R, GAIN_CYCLES,
                         PROBE_CODE, fitting_step, rounded_code)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "logic"
TABLES = ROOT / "tests" / "cases" / "logic"
LIMITS = ROOT / "signoff" / "pll.limits.toml"

TARGET_GHZ = 4.0
WINDOW_EDGE = 0.2
PRESET_STEP = 0.05
UNIT_AMPS = 1e-6
FILTER = (FILTER_R, FILTER_C1, FILTER_C2)
WINDOW_NS = 256.0
GAP_NS = (40, 100, 2000)
GAP_CYCLES = (("search", 82), ("gain_low", 240), ("gain_high", 324), ("loop_gain", 500))
COLUMNS = ["code", "f_low_hz", "f_mid_hz", "f_high_hz"]
CODES = 32


class LogicBenchError(RuntimeError):
    """A compile, run or report that leaves the bench without a result."""


# tuning tables

def read_table(path):
    """Rows (code, f_low, f_mid, f_high) in GHz of a ring bench tuning.csv; lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no tuning table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or header[:len(COLUMNS)] != COLUMNS:
        raise LogicBenchError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader):
        try:
            code = int(row[0])
            values = [float(value) / 1e9 for value in row[1:4]]
        except (ValueError, IndexError) as error:
            raise LogicBenchError(f"{path}: garbled row {number + 1}: {row}") from error
        if code != number or not all(math.isfinite(value) and value > 0 for value in values):
            raise LogicBenchError(f"{path}: row {number + 1} is not code {number} with three positive frequencies")
        rows.append((code, *values))
    if len(rows) != CODES:
        raise LogicBenchError(f"{path}: {len(rows)} codes, expected {CODES}")
    return rows


def write_model_table(rows, path):
    with open(path, "w") as handle:
        for code, low, mid, high in rows:
            handle.write(f"{code} {low:.9f} {mid:.9f} {high:.9f}\n")


def ring_ghz(row, vctrl, vdd):
    """The model's tuning curve inside the window: a quadratic through the three points."""
    _, low, mid, high = row
    x = (vctrl - vdd / 2) / (vdd / 2 - WINDOW_EDGE)
    return mid + x * (high - low) / 2 + x * x * (high - 2 * mid + low) / 2


def scaled(rows, factor):
    return [(code, low * factor, mid * factor, high * factor) for code, low, mid, high in rows]


def placed(rows, code, column, ghz):
    """The table scaled so that one entry (column 1 low, 2 mid, 3 high) reads ghz."""
    return scaled(rows, ghz / rows[code][column])


def flattened(rows, share):
    return [(code, mid - share * (mid - low), mid, mid + share * (high - mid)) for code, low, mid, high in rows]


def reversed_gain(rows):
    return [(code, high, mid, low) for code, low, mid, high in rows]


def nearest_band(rows):
    return min(rows, key=lambda row: abs(row[2] - TARGET_GHZ))[0]


def gain_count(row, vdd):
    """count_high - count_low of one band, unrounded."""
    return GAIN_CYCLES * (ring_ghz(row, vdd / 2 + PRESET_STEP, vdd) - ring_ghz(row, vdd / 2 - PRESET_STEP, vdd))


def loop_gain_count(row, vdd, rscale=1.0, cscale=1.0):
    """M of one band from the loop model: Kvco at mid times the probe current and R, over four windows that each
    lose the part of the R step before the counter's window opens (2.5 div4 cycles after the force)."""
    resistor, c1, c2 = FILTER[0] * rscale, FILTER[1] * cscale, FILTER[2] * cscale
    _, low, _, high = row
    kvco = (high - low) / 2 / (vdd / 2 - WINDOW_EDGE) * 1e9
    share = c1 / (c1 + c2)
    tau = resistor * c1 * c2 / (c1 + c2) * 1e9
    lag = 2.5 * 4 / ring_ghz(row, vdd / 2, vdd)
    window = WINDOW_NS + 2 * tau - 2 * lag - 4 * tau * math.exp(-lag / tau)
    return kvco * PROBE_CODE * UNIT_AMPS * resistor * share * share * window * 1e-9


def trim_code(loop_gain, gain):
    """The logic's pump code and resistor step from whole counts M and G: the ceiling 4 c M <= 117 G, the
    smallest step whose code round(TRIM_PRODUCT (14 - s) / (14 M)) fits under it, and that code."""
    if loop_gain <= 0 or gain <= 0:
        raise ValueError(f"no code for M {loop_gain} and G {gain}")
    ceiling = min(63, CEILING_NUMERATOR * gain // (CEILING_DENOMINATOR * loop_gain))
    step = fitting_step(loop_gain, ceiling)
    return max(1, min(rounded_code(loop_gain, step), ceiling)), step


def model_code(row, vdd, rscale=1.0, cscale=1.0):
    return trim_code(round(loop_gain_count(row, vdd, rscale, cscale)), round(gain_count(row, vdd)))


def corners():
    """vdd, rscale and cscale of each corner, from the locked limits."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: (corner["vdd"], corner["params"]["rscale"], corner["params"]["cscale"])
            for corner in limits["corner"]}


# cases

@dataclass
class Case:
    name: str
    corner: str
    rows: list
    scenario: str = "lock"
    expect: str = "lock"
    options: dict = field(default_factory=dict)


def cases():
    tables = {corner: read_table(TABLES / f"tuning_{corner}.csv") for corner in ("tt", "ss", "ff")}
    tt = tables["tt"]
    vdd_tt = corners()["tt"][0]

    # one band step past each end of the bank: beyond the top of band 0, below the bottom of band 31
    step_low = tt[0][2] / tt[1][2]
    step_high = tt[30][2] / tt[31][2]
    between = math.sqrt(tt[14][2] * tt[15][2])
    manual = nearest_band(tt)
    manual_code, manual_step = model_code(tt[manual], vdd_tt)

    # Gaps start at a step cycle (from the first bias cycle) inside a counting window of each step. A 2 us gap
    # in the forced windows leaves the pump forced until vctrl reaches a rail, and the ring's return to mid in
    # the repeated probe preset reads as a second fault.
    gaps = [(place, cycle, gap_ns, 2 if (place, gap_ns) == ("loop_gain", 2000) else 1)
            for place, cycle in GAP_CYCLES for gap_ns in GAP_NS]

    return [
        Case("lock_tt", "tt", tt),
        Case("lock_ss", "ss", tables["ss"]),
        Case("lock_ff", "ff", tables["ff"]),
        Case("band_00000", "tt", placed(tt, 0, 2, TARGET_GHZ), options={"expect_band": 0}),
        Case("band_11111", "tt", placed(tt, 31, 2, TARGET_GHZ), options={"expect_band": 31}),
        Case("beyond_00000", "tt", placed(tt, 0, 3, TARGET_GHZ / step_low), expect="cal_error"),
        Case("beyond_11111", "tt", placed(tt, 31, 1, TARGET_GHZ * step_high), expect="cal_error"),
        Case("trim_ceiling", "tt", flattened(tt, 0.9), options={"expect_ceiling": 1}),
        Case("trim_ceiling_last_step", "tt", flattened(tt, 0.6), options={"expect_ceiling": 2}),
        Case("trim_rounded", "tt", flattened(tt, 2.0), options={"expect_ceiling": 0}),
        Case("pump_up_weak", "tt", tt, options={"up_scale": 0.8, "down_scale": 1.2}),
        Case("pump_down_weak", "tt", tt, options={"up_scale": 1.2, "down_scale": 0.8}),
        Case("flat_gain", "tt", scaled(flattened(tt, 0.05), TARGET_GHZ / between), expect="cal_error"),
        Case("reversed_gain", "tt", reversed_gain(tt), expect="cal_error"),
        Case("search_ends_at_31", "tt", placed(tt, 31, 2, TARGET_GHZ * 1.03), options={"expect_band": 31}),
        # A divider edge that lags the first reference edge after the release must come
        # within one divider period of it, so the slow start can lag by tens of ps only.
        Case("divider_leading", "tt", placed(tt, 14, 2, TARGET_GHZ * 1.015), options={"lead_ps": 1500}),
        Case("divider_lagging", "tt", placed(tt, 14, 2, TARGET_GHZ / 1.015), options={"lead_ps": -40}),
        Case("reference_stopped", "tt", tt, scenario="ref_stopped"),
        Case("loss_rule", "tt", tt, scenario="drop_rule"),
        Case("reset_in_search", "tt", tt, scenario="reset_in_search"),
        Case("register_restart", "tt", tt, scenario="register_restart"),
        Case("manual_mode", "tt", tt, scenario="manual",
             options={"manual_band": manual, "manual_icp": manual_code, "manual_rstep": manual_step}),
        *[Case(f"gap_{gap_ns}ns_{place}", "tt", tt, scenario="gap",
               options={"gap_ns": gap_ns, "gap_cycle": cycle, "expect_faults": faults})
          for place, cycle, gap_ns, faults in gaps],
        Case("gap_every_2us", "tt", tt, scenario="gap_repeat", expect="cal_error", options={"gap_ns": 40}),
        Case("late_reference", "tt", tt, scenario="late_reference"),
        Case("no_phase_ok", "tt", tt, scenario="no_phase_ok", expect="cal_error"),
    ]


# reports of the testbenches

CASE_LINE = re.compile(r"case (\S+) (PASS|MISS) lock_us=(-?\d+\.\d+) band=(\d+) icp=(\d+) rstep=(\d+) "
                       r"count_low=(\d+) count_high=(\d+) loop_gain=(-?\d+) faults=(\d+) cal_error=([01])")
CHECK_LINE = re.compile(r"check (\S+) (\S.*)")
END_LINE = re.compile(r"end (\S+)")
RESET_LINE = re.compile(r"reset outputs=(\d+) unknown_still=(\d+) unknown_running=(\d+)")


@dataclass
class Result:
    name: str
    passed: bool
    lock_us: float
    band: int
    icp: int
    rstep: int
    count_low: int
    count_high: int
    loop_gain: int
    faults: int
    cal_error: int
    checks: list


def parse_case_report(text, name):
    """The one case that a report holds; any line out of place fails."""
    lines = text.splitlines()
    if not lines:
        raise LogicBenchError(f"{name}: empty report")
    checks, result = [], None
    for number, line in enumerate(lines):
        where = f"{name} report line {number + 1}"
        match = CHECK_LINE.fullmatch(line)
        if match and result is None:
            if match.group(1) != name:
                raise LogicBenchError(f"{where}: check of case {match.group(1)}")
            checks.append(match.group(2))
            continue
        match = CASE_LINE.fullmatch(line)
        if match and result is None:
            if match.group(1) != name:
                raise LogicBenchError(f"{where}: result of case {match.group(1)}")
            result = match
            continue
        match = END_LINE.fullmatch(line)
        if match and result is not None and number == len(lines) - 1:
            if match.group(1) != name:
                raise LogicBenchError(f"{where}: end of case {match.group(1)}")
            passed = result.group(2) == "PASS"
            if passed == bool(checks):
                raise LogicBenchError(f"{name}: {result.group(2)} with {len(checks)} failed checks")
            return Result(name, passed, float(result.group(3)), *(int(result.group(k)) for k in range(4, 12)),
                          checks)
        raise LogicBenchError(f"{where} not understood: {line!r}")
    raise LogicBenchError(f"{name}: report ends before its end line")


def parse_reset_report(text):
    """Unknown output bits of the reset test, with the clocks still and running."""
    lines = text.splitlines()
    if len(lines) != 2:
        raise LogicBenchError(f"reset report has {len(lines)} lines, expected 2")
    match = RESET_LINE.fullmatch(lines[0])
    if not match or lines[1] != "end reset":
        raise LogicBenchError(f"reset report not understood: {lines!r}")
    outputs, still, running = (int(match.group(k)) for k in range(1, 4))
    if outputs == 0 or still > outputs or running > outputs:
        raise LogicBenchError(f"reset report counts do not fit: {lines[0]!r}")
    return still + running


# Icarus

def compile_testbench(folder, top, sources, name):
    output = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output), "-s", top] + [str(path) for path in sources]
    run(command, folder / f"{name}_compile.log", f"iverilog of {top}")
    if not output.is_file():
        raise LogicBenchError(f"iverilog wrote no {output}")
    return output


def run(command, log_path, what):
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, cwd=log_path.parent, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LogicBenchError(f"{command[0]} is not on PATH") from error
    if done.returncode != 0:
        raise LogicBenchError(f"{what} exited {done.returncode}; see {log_path}")


def simulate(program, folder, name, plusargs):
    report = folder / f"{name}.report"
    report.unlink(missing_ok=True)
    arguments = [f"+report={report}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    run(["vvp", "-n", str(program)] + arguments, folder / f"{name}.log", f"vvp of {name}")
    if not report.is_file():
        raise LogicBenchError(f"{name}: the testbench never reported; see {folder / (name + '.log')}")
    return report.read_text()


# Cases that miss for a known cause of the design. Each prints as a listed miss, stays out of the
# failures figure and stands in signoff/pending with its reason.
LISTED_MISSES = {}


def failures(results, listed=LISTED_MISSES):
    """Missed cases that are not listed, and listed cases that missed."""
    unlisted = [result.name for result in results if not result.passed and result.name not in listed]
    missed = [result.name for result in results if not result.passed and result.name in listed]
    return unlisted, missed


def describe(result):
    if result.passed:
        if result.cal_error:
            return f"PASS {result.name} (cal_error, band {result.band}, faults {result.faults})"
        return (f"PASS {result.name} (lock {result.lock_us:.2f} us, band {result.band}, icp {result.icp}, "
                f"rstep {result.rstep}, M {result.loop_gain}, faults {result.faults})")
    listed = " (listed: " + LISTED_MISSES[result.name] + ")" if result.name in LISTED_MISSES else ""
    return f"MISS {result.name}{listed}: " + "; ".join(result.checks)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise SystemExit(f"no RTL in {RTL}")
    settings = corners()

    try:
        closed = compile_testbench(folder, "tb_pll_ctrl", rtl + [TESTBENCH / "pll_analog_model.sv",
                                                               TESTBENCH / "tb_pll_ctrl.sv"], "closed")
        reset = compile_testbench(folder, "tb_reset", rtl + [TESTBENCH / "tb_reset.sv"], "reset")

        results = []
        for case in cases():
            vdd, rscale, cscale = settings[case.corner]
            table = folder / f"{case.name}.table"
            write_model_table(case.rows, table)
            plusargs = {"case": case.name, "scenario": case.scenario, "expect": case.expect, "table": table,
                        "vdd": vdd, "rscale": rscale, "cscale": cscale, "expect_faults": 0, **case.options}
            result = parse_case_report(simulate(closed, folder, case.name, plusargs), case.name)
            print(describe(result), flush=True)
            results.append(result)

        unknown = parse_reset_report(simulate(reset, folder, "reset", {}))
    except LogicBenchError as error:
        raise SystemExit(f"logic bench: {error}")

    names = {result.name for result in results}
    stale = sorted(set(LISTED_MISSES) - names)
    if stale:
        raise SystemExit(f"logic bench: listed misses name no case: {', '.join(stale)}")
    unlisted, missed = failures(results)
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(missed)}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
