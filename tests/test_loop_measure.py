import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from edges import WaveformError, read_wrdata  # noqa: E402
from loop_measure import (MeasureError, measure_correction, measure_count,  # noqa: E402
                          measure_lock)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 8e-9
VCO_FREQUENCY = 4e9
EDGE = 40e-12
VDD = 1.8


# synthetic waveforms

def pulses(rises, width):
    corners = np.concatenate([[r - EDGE / 2, r + EDGE / 2, r + width - EDGE / 2, r + width + EDGE / 2]
                              for r in np.sort(rises)])
    return corners, np.tile([0.0, VDD, VDD, 0.0], len(rises))


def write_wrdata(path, end, signals, step=(5e-12, 60e-12), seed=1):
    """Write PWL signals sampled on an uneven grid that holds every corner."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(*step, int(end / step[0]) + 2)
    grid = np.cumsum(np.concatenate([[0.0], steps]))
    corners = np.concatenate([c for c, _ in signals.values()] + [grid[grid < end], [end]])
    time = np.unique(corners[(corners >= 0) & (corners <= end)])

    columns = [time] + [np.interp(time, c, v) for c, v in signals.values()]
    header = " ".join(["time"] + list(signals))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")
    return path


def lock_file(path, offsets, missing=(), extra=(), start=2e-9, tail=3e-9):
    refs = start + PERIOD * np.arange(len(offsets))
    keep = [k for k in range(len(offsets)) if k not in missing]
    fbs = np.concatenate([refs[keep] + np.asarray(offsets)[keep], extra])
    end = refs[-1] + tail
    # a quarter-period feedback pulse, so its falling edge is far from its rising edge
    return write_wrdata(path, end, {"v(ref)": pulses(refs, PERIOD / 2),
                                    "v(fb)": pulses(fbs, PERIOD / 4)})


def settling(cycles=150, start_offset=700e-12):
    k = np.arange(cycles)
    offsets = start_offset * np.exp(-k / 12) * np.cos(2 * np.pi * k / 40)
    offsets[-10:] = np.array([6, -9, 11, 4, -3, 8, -12, 5, 7, -2]) * 1e-12
    return offsets


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPTS / "loop_measure.py"), *map(str, args)],
                          capture_output=True, text=True)


def parse(stdout):
    results = {}
    for line in stdout.strip().splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return results


# lock

def test_lock_known_offsets(tmp_path):
    offsets = settling()
    path = lock_file(tmp_path / "lock.txt", offsets)
    result = run_cli("lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", 0.9)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["start_error_ps"] == pytest.approx(700, abs=1)
    assert values["lock_error_ps"] == pytest.approx(12, abs=1)
    assert values["final_offset_ps"] == pytest.approx(1.5, abs=0.1)
    assert values["compared_cycles"] == 150


def test_lock_feedback_leading(tmp_path):
    offsets = -settling(start_offset=550e-12)
    values = measure_lock(read_wrdata(lock_file(tmp_path / "lead.txt", offsets)), "ref", "fb", 0.9)
    assert values["start_error_ps"] == pytest.approx(550, abs=1)
    assert values["lock_error_ps"] == pytest.approx(12, abs=1)
    assert values["final_offset_ps"] == pytest.approx(-1.5, abs=0.1)


@pytest.mark.parametrize("position", [0, 9])
def test_lock_worst_at_either_end(tmp_path, position):
    offsets = settling(cycles=40)
    offsets[-10:] = 5e-12
    offsets[-10 + position] = -33e-12
    offsets[-10 + 9 - position] = 21e-12
    values = measure_lock(read_wrdata(lock_file(tmp_path / "worst.txt", offsets)), "ref", "fb", 0.9)
    assert values["lock_error_ps"] == pytest.approx(33, abs=1)


def test_lock_ignores_old_worst(tmp_path):
    offsets = settling(cycles=40)
    offsets[-11] = 90e-12
    values = measure_lock(read_wrdata(lock_file(tmp_path / "old.txt", offsets)), "ref", "fb", 0.9)
    assert values["lock_error_ps"] == pytest.approx(12, abs=1)


def test_lock_uses_rising_feedback_edge(tmp_path):
    offsets = np.full(20, 300e-12)
    offsets[-10:] = 10e-12
    path = lock_file(tmp_path / "rise.txt", offsets)
    values = measure_lock(read_wrdata(path), "ref", "fb", 0.9)
    assert values["start_error_ps"] == pytest.approx(300, abs=1)
    assert values["final_offset_ps"] == pytest.approx(10, abs=1)


def test_lock_starts_at_first_comparison(tmp_path):
    offsets = settling(cycles=30)
    path = lock_file(tmp_path / "late.txt", offsets, missing=(0, 1, 2))
    values = measure_lock(read_wrdata(path), "ref", "fb", 0.9)
    assert values["start_error_ps"] == pytest.approx(abs(offsets[3]) * 1e12, abs=1)
    assert values["compared_cycles"] == 27


def test_lock_missing_last_feedback_at_end(tmp_path):
    offsets = settling(cycles=30)
    path = lock_file(tmp_path / "end.txt", offsets, missing=(29,), tail=1e-9)
    values = measure_lock(read_wrdata(path), "ref", "fb", 0.9)
    assert values["compared_cycles"] == 29


def test_lock_missing_feedback_mid_run(tmp_path):
    path = lock_file(tmp_path / "gap.txt", settling(cycles=30), missing=(15,))
    with pytest.raises(MeasureError, match="has no feedback edge"):
        measure_lock(read_wrdata(path), "ref", "fb", 0.9)


def test_lock_missing_last_feedback_with_time_left(tmp_path):
    path = lock_file(tmp_path / "gap.txt", settling(cycles=30), missing=(29,), tail=5e-9)
    with pytest.raises(MeasureError, match="has no feedback edge"):
        measure_lock(read_wrdata(path), "ref", "fb", 0.9)


def test_lock_extra_feedback_edge(tmp_path):
    extra = [2e-9 + 20 * PERIOD + 4.5e-9]
    path = lock_file(tmp_path / "extra.txt", settling(cycles=30), extra=extra)
    result = run_cli("lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", 0.9)
    assert result.returncode != 0
    assert "has no reference edge" in result.stderr


def test_lock_too_few_cycles(tmp_path):
    path = lock_file(tmp_path / "short.txt", np.full(9, 10e-12))
    result = run_cli("lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", 0.9)
    assert result.returncode != 0
    assert "9 compared reference cycles" in result.stderr
    assert result.stdout == ""


LOCK_OPTIONS = ["--ref", "v(ref)", "--threshold", 0.9]


@pytest.mark.parametrize("path, fb, message", [
    (CASES / "not_there.txt", "v(fb)", "no such file"),
    (CASES / "missing_column.txt", "v(fbx)", "no column 'v(fbx)'"),
    (CASES / "text_in_row.txt", "v(fb)", "not a number"),
    (CASES / "empty.txt", "v(fb)", "empty file"),
])
def test_lock_garbled_input(path, fb, message):
    result = run_cli("lock", path, "--fb", fb, *LOCK_OPTIONS)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# count

def count_file(path, counts, delay=120e-12, jitter=0.0, ref_from=None, ref_offset=30e-12):
    """VCO and feedback waveforms; with REF_FROM a reference starts near feedback edge REF_FROM."""
    total = int(np.sum(counts)) + 4
    vco_rises = (np.arange(total) + 0.25) / VCO_FREQUENCY
    wobble = jitter * (-1.0) ** np.arange(len(counts) + 1)
    fb_rises = vco_rises[np.cumsum([1] + list(counts))] + delay + wobble
    end = vco_rises[-1] + 0.1e-9

    time = np.arange(0, end, 8e-12)
    phase = 2 * np.pi * (VCO_FREQUENCY * time - 0.25)
    signals = {"v(li_p)": (time, 0.9 + 0.45 * np.sin(phase)),
               "v(li_n)": (time, 0.9 - 0.45 * np.sin(phase)),
               "v(fb)": pulses(fb_rises, 2e-9)}
    if ref_from is not None:
        first = fb_rises[ref_from] + ref_offset
        signals["v(ref)"] = pulses(np.arange(first, end - 1e-9, PERIOD), PERIOD / 2)
    return write_wrdata(path, end, signals, step=(4e-12, 12e-12))


def count(path):
    return measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_n")


@pytest.mark.parametrize("ratio", [31, 32, 33])
def test_count_steady_ratio(tmp_path, ratio):
    values = count(count_file(tmp_path / f"div{ratio}.txt", [ratio] * 4))
    assert values["divide_ratio"] == ratio
    assert values["divide_ratio_min"] == ratio
    assert values["divide_ratio_max"] == ratio
    assert values["feedback_cycles"] == 4


@pytest.mark.parametrize("counts", [[32, 34, 32, 31], [32, 31, 32, 34]])
def test_count_reports_furthest_from_nominal(tmp_path, counts):
    values = count(count_file(tmp_path / "mixed.txt", counts))
    assert values["divide_ratio"] == 34
    assert values["divide_ratio_min"] == 31
    assert values["divide_ratio_max"] == 34


@pytest.mark.parametrize("delay", [0.0, 125e-12, 249e-12])
def test_count_feedback_edge_on_vco_edge(tmp_path, delay):
    path = count_file(tmp_path / "on_edge.txt", [32] * 5, delay=delay, jitter=1e-12)
    values = count(path)
    assert (values["divide_ratio_min"], values["divide_ratio_max"]) == (32, 32)


def test_count_feedback_edge_on_vco_edge_wrong_ratio(tmp_path):
    path = count_file(tmp_path / "on_edge.txt", [32, 32, 31, 32, 32], delay=0.0, jitter=1e-12)
    values = count(path)
    assert values["divide_ratio"] == 31
    assert (values["divide_ratio_min"], values["divide_ratio_max"]) == (31, 32)


def test_count_cli(tmp_path):
    path = count_file(tmp_path / "cli.txt", [32, 32, 33])
    result = run_cli("count", path, "--fb", "v(fb)", "--vco-p", "v(li_p)", "--vco-n", "v(li_n)",
                     "--threshold", 0.9)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["divide_ratio"] == 33


def test_count_swapped_vco_pair_keeps_ratio(tmp_path):
    path = count_file(tmp_path / "swap.txt", [32] * 3)
    values = measure_count(read_wrdata(path), "fb", 0.9, "li_n", "li_p")
    assert values["divide_ratio"] == 32


def test_count_too_few_cycles(tmp_path):
    path = count_file(tmp_path / "two.txt", [32, 32])
    result = run_cli("count", path, "--fb", "v(fb)", "--vco-p", "v(li_p)", "--vco-n", "v(li_n)",
                     "--threshold", 0.9)
    assert result.returncode == 1
    assert "2 complete feedback cycles" in result.stderr


def test_count_dead_vco(tmp_path):
    path = count_file(tmp_path / "dead.txt", [32] * 4)
    with pytest.raises(MeasureError, match="0 VCO edge"):
        measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_p")


def test_count_missing_column(tmp_path):
    path = count_file(tmp_path / "col.txt", [32] * 3)
    with pytest.raises(WaveformError, match="no column 'lq_p'"):
        measure_count(read_wrdata(path), "fb", 0.9, "lq_p", "li_n")


# correction

def correction_files(tmp_path, plus_offsets, minus_offsets, plus_charge, minus_charge,
                     shift=40e-12, cycles=12, plus_start=0.9):
    k = np.arange(cycles)
    refs = 2e-9 + PERIOD * k
    base_offsets = np.full(cycles, 3e-12)
    end = refs[-1] + 3e-9

    def run(name, ref_shift, offsets, charge, start=0.9):
        shifted = refs + ref_shift
        c1 = (np.array([0, end]), start + np.array([0, 0.1e-3 + charge]))
        return write_wrdata(tmp_path / name, end, {"v(ref)": pulses(shifted, PERIOD / 2),
                                                   "v(fb)": pulses(shifted + offsets, PERIOD / 4),
                                                   "v(vc1)": c1})

    return (run("base.txt", 0, base_offsets, 0),
            run("plus.txt", shift, base_offsets + plus_offsets(k) * shift, plus_charge, plus_start),
            run("minus.txt", -shift, base_offsets - minus_offsets(k) * shift, minus_charge))


def pulled(k):
    return -np.exp(-k / 4)


def pushed(k):
    return -np.exp(k / 8)


def correction(paths):
    return measure_correction(*paths, "ref", "fb", 0.9, "vc1")


def test_correction_right_sign(tmp_path):
    paths = correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3)
    result = run_cli("correction", *paths, "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", 0.9,
                     "--charge", "v(vc1)")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["correction_sign"] == 1
    assert values["offset_plus_first_ps"] == pytest.approx(-40, abs=1)
    assert values["offset_plus_last_ps"] == pytest.approx(-40 * np.exp(-11 / 4), abs=1)
    assert values["offset_minus_first_ps"] == pytest.approx(40, abs=1)
    assert values["offset_minus_last_ps"] == pytest.approx(40 * np.exp(-11 / 4), abs=1)
    assert values["charge_plus_mv"] == pytest.approx(-2, abs=0.01)
    assert values["charge_minus_mv"] == pytest.approx(2, abs=0.01)


def test_correction_charge_is_change_over_run(tmp_path):
    values = correction(correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3, plus_start=0.95))
    assert values["charge_plus_mv"] == pytest.approx(-2, abs=0.01)
    assert values["correction_sign"] == 1


def test_correction_offset_growing(tmp_path):
    values = correction(correction_files(tmp_path, pushed, pushed, -2e-3, 2e-3))
    assert values["correction_sign"] == -1
    assert values["offset_plus_last_ps"] == pytest.approx(-40 * np.exp(11 / 8), abs=1)


@pytest.mark.parametrize("plus, minus", [(pushed, pulled), (pulled, pushed)])
def test_correction_one_side_wrong(tmp_path, plus, minus):
    assert correction(correction_files(tmp_path, plus, minus, -2e-3, 2e-3))["correction_sign"] == -1


@pytest.mark.parametrize("plus_charge, minus_charge", [(2e-3, 2e-3), (-2e-3, -2e-3)])
def test_correction_charge_same_sign(tmp_path, plus_charge, minus_charge):
    values = correction(correction_files(tmp_path, pulled, pulled, plus_charge, minus_charge))
    assert values["correction_sign"] == -1


def test_correction_files_swapped(tmp_path):
    base, plus, minus = correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3)
    result = run_cli("correction", base, minus, plus, "--ref", "v(ref)", "--fb", "v(fb)",
                     "--threshold", 0.9, "--charge", "v(vc1)")
    assert result.returncode == 1
    assert "PLUS reference is not later than BASE" in result.stderr


def test_correction_unshifted_run(tmp_path):
    base, plus, minus = correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3)
    with pytest.raises(MeasureError, match="PLUS reference is not later"):
        measure_correction(base, base, minus, "ref", "fb", 0.9, "vc1")


def test_correction_missing_charge_column(tmp_path):
    paths = correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3)
    result = run_cli("correction", *paths, "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", 0.9,
                     "--charge", "v(vc2)")
    assert result.returncode == 1
    assert "no column 'v(vc2)'" in result.stderr


def test_correction_missing_file(tmp_path):
    base, plus, _ = correction_files(tmp_path, pulled, pulled, -2e-3, 2e-3)
    with pytest.raises(WaveformError, match="no such file"):
        measure_correction(base, plus, tmp_path / "gone.txt", "ref", "fb", 0.9, "vc1")


# count from the reference's start

@pytest.mark.parametrize("ref_offset", [30e-12, -30e-12])
def test_count_from_reference_leaves_out_start(tmp_path, ref_offset):
    # a half count before the reference, as in a free-running start with the tank still growing
    path = count_file(tmp_path / "start.txt", [16, 32, 32, 32, 32], ref_from=1,
                      ref_offset=ref_offset)
    assert count(path)["divide_ratio"] == 16
    values = measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_n", ref="ref")
    assert values["divide_ratio"] == 32
    assert (values["divide_ratio_min"], values["divide_ratio_max"]) == (32, 32)
    assert values["feedback_cycles"] == 4


@pytest.mark.parametrize("counts", [[16, 32, 31, 32, 32], [16, 32, 32, 32, 33]])
def test_count_from_reference_keeps_a_later_miscount(tmp_path, counts):
    path = count_file(tmp_path / "late.txt", counts, ref_from=1)
    values = measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_n", ref="ref")
    assert values["divide_ratio"] == [c for c in counts[1:] if c != 32][0]
    assert values["feedback_cycles"] == 4


def test_count_from_reference_cli(tmp_path):
    path = count_file(tmp_path / "cli_ref.txt", [16, 32, 32, 32, 33], ref_from=1)
    result = run_cli("count", path, "--fb", "v(fb)", "--ref", "v(ref)", "--vco-p", "v(li_p)",
                     "--vco-n", "v(li_n)", "--threshold", 0.9)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert (values["divide_ratio_min"], values["divide_ratio_max"]) == (32, 33)


def test_count_from_reference_too_late(tmp_path):
    path = count_file(tmp_path / "too_late.txt", [16, 32, 32, 32], ref_from=2)
    with pytest.raises(MeasureError, match="2 complete feedback cycles"):
        measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_n", ref="ref")


def test_count_flat_reference(tmp_path):
    path = count_file(tmp_path / "flat.txt", [32] * 4)
    header = path.read_text().splitlines()[0]
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, np.column_stack([data, np.zeros(len(data))]), fmt="%.12e",
               header=header + " v(ref)", comments="")
    with pytest.raises(MeasureError, match="no reference edge"):
        measure_count(read_wrdata(path), "fb", 0.9, "li_p", "li_n", ref="ref")


def test_count_missing_reference_column(tmp_path):
    path = count_file(tmp_path / "noref.txt", [32] * 4)
    result = run_cli("count", path, "--fb", "v(fb)", "--ref", "v(ref)", "--vco-p", "v(li_p)",
                     "--vco-n", "v(li_n)", "--threshold", 0.9)
    assert result.returncode == 1
    assert "no column 'v(ref)'" in result.stderr
