import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

SEARCH_CASES = [
    f"search_bands_{code}_{code + 1}_near_{near}"
    for code in range(7)
    for near in (code, code + 1)
]

CASES = [
    "registers",
    *SEARCH_CASES,
    "search_above_band_0",
    "search_below_band_7",
    "search_review_finding_3",
    "trial_counts",
    "out_of_range_above_band_0",
    "out_of_range_below_band_7",
    "no_lock_while_cal_fail",
    "lock_time",
    "lock_after_disturbed_first_window",
    "window_off_by_4_holds",
    "window_off_by_5_loses",
    "window_off_by_minus_5_loses",
    "running_sum_2_holds",
    "running_sum_3_loses",
    "running_sum_minus_3_loses",
    "slipping_loop",
    "slipping_from_close",
    "timeout_without_first_lock",
    "lock_timeout",
    "lock_timeout_relock",
    "stopped_reference",
    "reference_lost_30us_relock",
    "reference_gap_20us",
    "reference_starts_in_trial",
    "reference_pause_in_last_trial",
    "short_pause_in_trial",
    "late_reference",
    "reference_step_up_10_percent",
    "reference_step_down_10_percent",
    "manual",
    "watchdog_reg_clk_5mhz",
    "watchdog_reg_clk_50mhz",
    "loss_of_lock_reg_clk_5mhz",
    "recal",
    "frequency_monitor",
    "monitor_skew_plus",
    "monitor_skew_minus",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run_sequence_bench(work, rtl):
    compiled = work / "sequence.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(compiled), str(ROOT / "tests/logic/sequence_tb.sv"), *map(str, rtl)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def parse_cases(output):
    results = {}
    for line in output.splitlines():
        match = re.fullmatch(r"case (\S+) (pass|fail)(?:: (.*))?", line.strip())
        if match:
            assert match.group(1) not in results, f"case {match.group(1)} reported twice"
            results[match.group(1)] = (match.group(2), match.group(3) or "")
    return results


@pytest.fixture(scope="module")
def sequence_output(tmp_path_factory):
    return run_sequence_bench(tmp_path_factory.mktemp("sequence"), RTL)


@pytest.fixture(scope="module")
def sequence_results(sequence_output):
    return parse_cases(sequence_output)


@pytest.mark.parametrize("name", CASES)
def test_sequence_case(sequence_results, name):
    assert name in sequence_results, f"case {name} did not report"
    verdict, message = sequence_results[name]
    assert verdict == "pass", message


def test_sequence_summary(sequence_output, sequence_results):
    assert set(sequence_results) == set(CASES)
    failures = sum(verdict == "fail" for verdict, _ in sequence_results.values())
    assert re.search(rf"^failures = {failures}$", sequence_output, re.M)
    assert re.search(rf"^cases = {len(CASES)}$", sequence_output, re.M)


def test_parse_cases_reads_both_verdicts():
    results = parse_cases("case a pass\nnote x = 1\ncase b fail: band 3, expected 4\n")
    assert results == {"a": ("pass", ""), "b": ("fail", "band 3, expected 4")}


def test_parse_cases_rejects_a_repeated_case():
    with pytest.raises(AssertionError):
        parse_cases("case a pass\ncase a fail: lock\n")


# reset test

def reset_copy(tmp_path, edit=None):
    for folder in ("rtl", "tests/logic", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if edit:
        path, old, new = edit
        text = (tmp_path / path).read_text()
        assert old in text
        (tmp_path / path).write_text(text.replace(old, new))
    tool("iverilog")
    return subprocess.run(["sh", str(tmp_path / "scripts/logic_reset.sh")], capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"]})


def test_reset_clean(tmp_path):
    run = reset_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_reset_counts_a_register_left_unreset(tmp_path):
    run = reset_copy(tmp_path, ("rtl/sequencer.sv", "      band             <= '0;\n", ""))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1] == "unknown_outputs = 3"


def test_reset_fails_on_broken_rtl(tmp_path):
    run = reset_copy(tmp_path, ("rtl/sequencer.sv", "endmodule", "endmodul"))
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout


# synthesis and the d_cosim library

def test_logic_synth_has_no_warnings():
    tool("yosys")
    run = subprocess.run(["make", "-s", "logic-synth"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_cosim_smoke():
    tool("verilator")
    build = subprocess.run(["make", "-s", "logic-cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("ngspice"), "-b", "tests/logic/cosim_smoke.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(park_rise|band2_rise|cp_en_max|readback_\d)\s*=\s*(\S+)", run.stdout, re.M))
    assert len(values) == 7, run.stdout
    # 51 ns of reset, two cycles of reset synchroniser and 64 of bias wait
    expected = 51e-9 + 66 * 16e-9
    assert abs(float(values["park_rise"]) - expected) < 32e-9
    assert abs(float(values["band2_rise"]) - expected) < 32e-9
    assert float(values["cp_en_max"]) < 0.9
    # trial select written with 6 reads back as 0110 on r3 to r0
    readback = [float(values[f"readback_{bit}"]) > 0.9 for bit in (3, 2, 1, 0)]
    assert readback == [False, True, True, False]
