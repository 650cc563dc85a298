import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from bench_run import BenchError  # noqa: E402
from model_fit import FitError  # noqa: E402
from noise_budget import (COLUMNS, SHARED, SOURCES, checked_source, device_parts, grid_error,  # noqa: E402
                          integrated, jitter, level_at, lock_point, log_grid, output_spectra, pump_current,
                          source_module, switched_density, transfers, worst_point, write_table)

CASES = Path(__file__).resolve().parent / "cases"

CARRIER = 4e9
OFFSETS = log_grid(10e3, 62.5e6)

# filter and gain near the fitted slow corner
LOOP = dict(icp=375e-6, kvco=240e6, r1=7.63e3, c1=93.8e-12, c2=1.01e-12, r3=1.45e3, c3=1.1e-12, ndiv=32,
            fref=125e6, delay=4e-9 + 0.84e-9 + 0.27e-9)


def white_jitter(level, low, high):
    return math.sqrt(level * (high - low)) / (2 * math.pi * CARRIER)


# integration

def test_white_phase_noise_gives_known_jitter():
    density = np.full(OFFSETS.size, 1e-12)
    assert jitter(OFFSETS, density, CARRIER) == pytest.approx(314.55e-15, rel=1e-3, abs=0)
    assert jitter(OFFSETS, density, CARRIER) == pytest.approx(white_jitter(1e-12, 10e3, 62.5e6), rel=1e-9, abs=0)


def test_factor_of_two_is_caught():
    reference = white_jitter(1e-12, 10e3, 62.5e6)
    doubled = jitter(OFFSETS, np.full(OFFSETS.size, 2e-12), CARRIER)
    assert doubled == pytest.approx(math.sqrt(2) * reference, rel=1e-6, abs=0)
    assert doubled != pytest.approx(reference, rel=0.1, abs=0)
    wide = log_grid(10e3, 125e6)
    assert jitter(wide, np.full(wide.size, 1e-12), CARRIER) != pytest.approx(reference, rel=0.1, abs=0)


def test_grid_ends_on_the_band_edges():
    assert OFFSETS[0] == pytest.approx(10e3, rel=1e-9, abs=0)
    assert OFFSETS[-1] == pytest.approx(62.5e6, rel=1e-9, abs=0)
    assert np.log10(OFFSETS[1] / OFFSETS[0]) <= 1 / 50 + 1e-12


def test_power_laws_integrate_exactly():
    low, high = OFFSETS[0], OFFSETS[-1]
    assert integrated(OFFSETS, 1e-6 / OFFSETS) == pytest.approx(1e-6 * math.log(high / low), rel=1e-9, abs=0)
    assert integrated(OFFSETS, 1e-3 / OFFSETS ** 2) == pytest.approx(1e-3 * (1 / low - 1 / high), rel=1e-9, abs=0)
    assert grid_error(OFFSETS, 1e-3 / OFFSETS ** 2, CARRIER) < 1e-9


def test_integration_refuses_bad_densities():
    with pytest.raises(BenchError):
        integrated(OFFSETS, np.zeros(OFFSETS.size))
    with pytest.raises(BenchError):
        integrated(OFFSETS[::-1], np.ones(OFFSETS.size))
    with pytest.raises(BenchError):
        integrated(OFFSETS, np.ones(OFFSETS.size - 1))


# loop transfer

def test_reference_sources_pass_inside_the_loop_band():
    reference, control, vco = transfers(LOOP, np.array([1e3, 1e9]))
    assert reference[0] == pytest.approx(32 ** 2, rel=0.01, abs=0)
    assert vco[0] < 1e-3
    assert reference[1] < 1e-3 * 32 ** 2
    assert vco[1] == pytest.approx(1, rel=0.01, abs=0)


def test_control_voltage_reaches_the_output_through_kvco():
    _, control, _ = transfers(LOOP, np.array([1e9]))
    assert control[0] == pytest.approx((240e6 / 1e9) ** 2, rel=0.01, abs=0)


def test_sources_are_referred_with_their_own_gains():
    ones = {name: np.full(2, 1e-20) for name in SOURCES}
    spectra = output_spectra(LOOP, np.array([1e3, 1e9]), ones)
    # inside the band the pump current is referred through 2*pi/Icp and then N
    assert spectra["pump"][0] == pytest.approx(1e-20 * (2 * math.pi / 375e-6) ** 2 * 32 ** 2, rel=0.01, abs=0)
    assert spectra["divider"][0] == pytest.approx(1e-20 * 32 ** 2, rel=0.01, abs=0)
    assert spectra["refbuf"][0] == pytest.approx(1e-20 * 32 ** 2, rel=0.01, abs=0)
    assert spectra["qvco"][1] == pytest.approx(1e-20, rel=0.01, abs=0)
    assert spectra["filter"][1] == pytest.approx(1e-20 * (240e6 / 1e9) ** 2, rel=0.01, abs=0)
    assert spectra["pfd"][0] == pytest.approx(1e-20 * 32 ** 2, rel=0.01, abs=0)
    assert np.all(spectra[SHARED] == 0)


def test_shared_bias_adds_in_amplitude_and_the_rest_in_power():
    offsets = np.array([1e3])
    sources = {name: np.full(1, 1e-20) for name in SOURCES}
    sources["pump"] = np.full(1, 1e-20 * (375e-6 / (2 * math.pi)) ** 2)
    shared = {"pump": sources["pump"] / 4, "divider": np.full(1, 0.25e-20)}
    spectra = output_spectra(LOOP, offsets, sources, shared)
    # both reach the output through N^2 inside the band, so each bias part is 0.25e-20 N^2 there
    assert spectra["pump"][0] == pytest.approx(0.75e-20 * 32 ** 2, rel=0.01, abs=0)
    assert spectra["divider"][0] == pytest.approx(0.75e-20 * 32 ** 2, rel=0.01, abs=0)
    assert spectra[SHARED][0] == pytest.approx(4 * 0.25e-20 * 32 ** 2, rel=0.01, abs=0)
    assert spectra[SHARED][0] != pytest.approx(2 * 0.25e-20 * 32 ** 2, rel=0.1, abs=0)
    together = spectra["pump"][0] + spectra["divider"][0] + spectra[SHARED][0]
    assert together == pytest.approx(2.5e-20 * 32 ** 2, rel=0.01, abs=0)


def test_shared_part_above_the_whole_fails():
    sources = {name: np.full(1, 1e-20) for name in SOURCES}
    with pytest.raises(BenchError):
        output_spectra(LOOP, np.array([1e3]), sources, {"qvco": np.full(1, 2e-20)})
    with pytest.raises(BenchError):
        output_spectra(LOOP, np.array([1e3]), sources, {"qvco": np.full(1, -1e-21)})


# pump gated by the reset pulse

PUMP_FREQUENCY = np.logspace(3, 11, 201)
DUTY = 190e-12 * 125e6


def test_white_noise_gated_by_the_pulse_gives_the_duty():
    white = np.full(PUMP_FREQUENCY.size, 1e-22)
    closed = switched_density(PUMP_FREQUENCY, white, OFFSETS, DUTY, 125e6)
    opened = switched_density(PUMP_FREQUENCY, white, OFFSETS, DUTY, 125e6, closed=False)
    assert closed == pytest.approx(np.full(OFFSETS.size, DUTY * 1e-22), rel=1e-9, abs=0)
    assert opened == pytest.approx(np.full(OFFSETS.size, (1 - DUTY) * 1e-22), rel=1e-9, abs=0)


def test_slow_noise_gated_by_the_pulse_gives_the_square_of_the_duty():
    # flicker far below the reference rate, with a white floor far below it
    density = 1e-16 / PUMP_FREQUENCY + 1e-30
    found = switched_density(PUMP_FREQUENCY, density, np.array([1e4, 1e5]), DUTY, 125e6)
    expected = DUTY ** 2 * np.array([1e-20, 1e-21])
    assert found == pytest.approx(expected, rel=0.01, abs=0)
    assert found[0] != pytest.approx(DUTY * 1e-20, rel=0.5, abs=0)


def test_noise_at_a_reference_harmonic_folds_down_with_its_sinc_weight():
    # noise from 2.4 to 2.6 GHz reaches 1 MHz from 2499 and 2501 MHz, each with d^2 sinc^2(20 d)
    frequency = np.logspace(3, 11, 8001)
    density = np.where((frequency > 2.4e9) & (frequency < 2.6e9), 1e-20, 1e-30)
    found = switched_density(frequency, density, np.array([1e6]), DUTY, 125e6)
    weight = (DUTY * np.sinc(20 * DUTY)) ** 2
    assert found[0] == pytest.approx(2 * weight * 1e-20, rel=1e-6, abs=0)
    assert found[0] != pytest.approx(2 * DUTY ** 2 * 1e-20, rel=0.01, abs=0)


def test_pump_states_take_their_own_gates():
    off = np.full(PUMP_FREQUENCY.size, 1e-24)
    on = np.full(PUMP_FREQUENCY.size, 1e-21)
    combined = pump_current(PUMP_FREQUENCY, off, on, 200e-12, 125e6, OFFSETS)
    assert combined[0] == pytest.approx(0.975 * 1e-24 + 0.025 * 1e-21, rel=1e-9, abs=0)
    swapped = pump_current(PUMP_FREQUENCY, on, off, 200e-12, 125e6, OFFSETS)
    assert swapped[0] != pytest.approx(combined[0], rel=0.1, abs=0)


@pytest.mark.parametrize("garble", ["duty", "short_sweep", "nan", "zero", "unpaired", "falling", "offsets"])
def test_gated_density_refuses_bad_input(garble):
    frequency, density, offsets, duty = PUMP_FREQUENCY.copy(), np.full(PUMP_FREQUENCY.size, 1e-22), OFFSETS, DUTY
    if garble == "duty":
        duty = 1.2
    elif garble == "short_sweep":
        frequency = np.logspace(3, 8, 201)
    elif garble == "nan":
        density[7] = float("nan")
    elif garble == "zero":
        density[7] = 0.0
    elif garble == "unpaired":
        density = density[:-1]
    elif garble == "falling":
        frequency = frequency[::-1]
    else:
        offsets = np.array([1e2, 1e6])
    with pytest.raises(BenchError):
        switched_density(frequency, density, offsets, duty, 125e6)


def test_device_parts_split_the_bias_from_the_rest():
    frequency, total, bias = device_parts(CASES / "pump_noise_parts.txt")
    assert frequency == pytest.approx([1e3, 1e6], rel=1e-12, abs=0)
    assert total == pytest.approx([25e-22, 1e-22], rel=1e-9, abs=0)
    assert bias == pytest.approx([9e-22, 0.36e-22], rel=1e-9, abs=0)
    _, _, pump = device_parts(CASES / "pump_noise_parts.txt", "xpump")
    assert pump == pytest.approx([16e-22, 0.64e-22], rel=1e-9, abs=0)


@pytest.mark.parametrize("garble", ["missing", "empty", "text", "short_row", "no_total", "sum", "nan_total"])
def test_device_parts_refuse_bad_files(tmp_path, garble):
    text = (CASES / "pump_noise_parts.txt").read_text()
    lines = text.split("\n")
    path = tmp_path / "pump_on.dat"
    if garble == "empty":
        path.write_text((CASES / "empty.txt").read_text())
    elif garble == "text":
        path.write_text(text.replace("6.0e-12", "x"))
    elif garble == "short_row":
        path.write_text("\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]]) + "\n")
    elif garble == "no_total":
        path.write_text(text.replace("onoise_spectrum", "onoise_other"))
    elif garble == "sum":
        path.write_text(text.replace("5.0e-11", "7.0e-11"))
    elif garble == "nan_total":
        path.write_text(text.replace("3.0e-11", "nan"))
    if garble != "missing":
        assert path.is_file()
    with pytest.raises(BenchError):
        device_parts(path)


# control window

def test_worst_point_is_taken_in_either_order():
    low, high = dict(jitter=0.5e-12, vctrl=0.4), dict(jitter=0.7e-12, vctrl=1.31)
    assert worst_point({"low": low, "high": high})[0] == "high"
    assert worst_point({"high": high, "low": low})[0] == "high"
    low["jitter"], high["jitter"] = high["jitter"], low["jitter"]
    assert worst_point({"low": low, "high": high})[0] == "low"
    assert worst_point({"high": high, "low": low})[0] == "low"
    with pytest.raises(BenchError):
        worst_point({})


def test_level_at_one_frequency():
    offsets = np.array([1e5, 1e6, 1e7])
    density = 2e-10 / offsets ** 2 * 1e8
    assert level_at(offsets, density, 1e6) == pytest.approx(10 * math.log10(1e-10 * 1e8 / 1e12), abs=1e-9)
    assert level_at(offsets, density, 3e6) == pytest.approx(10 * math.log10(1e-10 * 1e8 / 9e12), abs=1e-9)
    with pytest.raises(BenchError):
        level_at(offsets, density, 2e7)


def test_lock_point_takes_the_local_slope():
    voltage = np.linspace(0.3, 1.4, 60)
    band = dict(vctrl=voltage, frequency=4e9 + 240e6 * (voltage - 0.8), cv_voltage=voltage,
                cv_capacitance=1e-12 + 0.5e-12 * (voltage - 0.8))
    blocks = dict(bands={2: band}, pump=dict(up_fit=np.array([370e-6, 0, 0]), down_fit=np.array([380e-6, 0, 0])),
                  pfd=dict(reset_pulse=190e-12, clock_delay=0.27e-9), divider=dict(delay=0.84e-9))
    parameters = dict(filter_cctrl=20e-15, filter_r1=7.63e3, filter_c1=93.8e-12, filter_c2=1.01e-12, filter_r3=1.45e3)
    loop = lock_point(SimpleNamespace(vdd=1.71), blocks, parameters, 2, 0.9, 125e6, 32, 0.1)
    assert loop["kvco"] == pytest.approx(240e6, rel=1e-6, abs=0)
    assert loop["icp"] == pytest.approx(375e-6, rel=1e-9, abs=0)
    assert loop["port"] == pytest.approx(1.05e-12, rel=1e-6, abs=0)
    assert loop["c3"] == pytest.approx(1.07e-12, rel=1e-6, abs=0)
    assert loop["delay"] == pytest.approx(4e-9 + 0.84e-9 + 0.27e-9, rel=1e-9, abs=0)


# source answers

def good_answer():
    return {"offsets": OFFSETS.copy(), "s_phi": np.full(OFFSETS.size, 1e-14), "jitter_s": 1e-14}


def test_good_source_is_taken():
    assert np.all(checked_source("divider", good_answer(), OFFSETS)[0] == 1e-14)


def test_source_keeps_its_bias_part():
    answer = good_answer()
    answer["s_shared"] = np.full(OFFSETS.size, 0.4e-14)
    density, shared = checked_source("qvco", answer, OFFSETS)
    assert np.all(density == 1e-14) and np.all(shared == 0.4e-14)
    assert np.all(checked_source("refbuf", good_answer(), OFFSETS)[1] == 0)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "no_density", "no_offsets", "shifted", "zero",
                                    "shared_above", "shared_negative", "shared_short"])
def test_garbled_source_fails(garble):
    answer = good_answer()
    if garble == "nan":
        answer["s_phi"][5] = float("nan")
    elif garble == "negative":
        answer["s_phi"][5] = -1e-14
    elif garble == "zero":
        answer["s_phi"][5] = 0.0
    elif garble == "short":
        answer["s_phi"] = answer["s_phi"][:-1]
    elif garble == "no_density":
        del answer["s_phi"]
    elif garble == "no_offsets":
        del answer["offsets"]
    elif garble == "shared_above":
        answer["s_shared"] = np.full(OFFSETS.size, 2e-14)
    elif garble == "shared_negative":
        answer["s_shared"] = np.full(OFFSETS.size, -1e-16)
    elif garble == "shared_short":
        answer["s_shared"] = np.full(OFFSETS.size - 1, 1e-16)
    else:
        answer["offsets"] = answer["offsets"] * 2
    with pytest.raises(BenchError):
        checked_source("divider", answer, OFFSETS)


def test_source_that_is_not_a_dict_fails():
    with pytest.raises(BenchError):
        checked_source("qvco", None, OFFSETS)


def test_missing_source_module_fails():
    with pytest.raises(BenchError):
        source_module("noise_of_no_block")


# table

def test_table_holds_single_sideband_levels(tmp_path):
    offsets = np.array([1e4, 1e5])
    spectra = {name: np.array([2e-12, 2e-13]) for name in COLUMNS}
    path = tmp_path / "noise.csv"
    write_table(path, offsets, spectra, np.array([1e-11, 1e-12]))
    lines = path.read_text().split("\n")
    assert lines[0] == ("offset_hz,pump_dbc_hz,filter_dbc_hz,qvco_dbc_hz,divider_dbc_hz,refbuf_dbc_hz,"
                        "pfd_dbc_hz,bias_dbc_hz,total_dbc_hz")
    first = [float(field) for field in lines[1].split(",")]
    assert first[0] == pytest.approx(1e4, rel=1e-9, abs=0)
    assert first[1] == pytest.approx(-120.0, abs=1e-3)
    assert first[-1] == pytest.approx(-113.010, abs=1e-3)


def test_plot_reads_the_table_it_is_given(tmp_path):
    from plot_noise import read_noise
    path = tmp_path / "noise.csv"
    write_table(path, np.array([1e4, 1e5]), {name: np.array([2e-12, 2e-13]) for name in COLUMNS},
                np.array([1e-11, 1e-12]))
    assert read_noise(path)["pump_dbc_hz"] == pytest.approx([-120.0, -130.0], abs=1e-3)
    path.write_text(path.read_text().replace("-120.000", "x"))
    with pytest.raises(FitError):
        read_noise(path)
    with pytest.raises(FitError):
        read_noise(tmp_path / "none.csv")


def test_plot_title_names_the_extracted_cells(tmp_path):
    from plot_noise import netlists
    path = tmp_path / "spec" / "model" / "ss" / "noise.csv"
    path.parent.mkdir(parents=True)
    with pytest.raises(FitError):
        netlists(path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "pump.schematic.spice").write_text("")
    assert netlists(path) == "schematic netlists"
    (tmp_path / "netlists" / "div2_cml.spice").write_text("")
    assert netlists(path) == "div2_cml extracted, other cells schematic"


# the three control voltages run side by side

def stub_bench(monkeypatch, tmp_path, lock_fails=False):
    import noise_budget
    seen = {}
    monkeypatch.setattr(noise_budget, "lock_point", lambda corner, blocks, parameters, code, vctrl, *rest:
                        {"vctrl": vctrl})
    monkeypatch.setattr(noise_budget, "edge_noise", lambda corner, offsets: {"folder": corner.folder})

    def point(corner, loop, offsets, decay):
        if decay is None:
            if lock_fails:
                raise BenchError("lock point failed")
            return {"qvco_result": {"slow_decay": 83e-9}, "folder": corner.folder}
        seen[loop["vctrl"]] = decay()
        return {"qvco_result": {"slow_decay": None}, "folder": corner.folder}

    monkeypatch.setattr(noise_budget, "point_noise", point)
    # jitter grows with the control voltage, so the high end is the worst
    monkeypatch.setattr(noise_budget, "budget_at", lambda loop, offsets, edges, simulated: dict(
        vctrl=loop["vctrl"], jitter=loop["vctrl"] * 1e-12, terms={name: 1e-13 for name in COLUMNS},
        spectra={name: np.full(offsets.size, 1e-12) for name in COLUMNS}, total=np.full(offsets.size, 1e-11),
        qvco_l_1mhz=-100.0, folder=simulated["folder"], edges=edges["folder"]))
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8, name="ss")
    return noise_budget.noise_bench(corner, None, {"filter_r1": 4.1e3, "filter_c1": 1.9e-10, "filter_c2": 1e-12,
                                                   "filter_r3": 1.4e3}, 1, 0.9, 125e6, 32, 0.1, (0.4, 1.4)), seen


def test_window_ends_take_the_decay_of_the_lock_point(monkeypatch, tmp_path, capsys):
    worst, seen = stub_bench(monkeypatch, tmp_path)
    assert seen == {0.4: 83e-9, 1.4: 83e-9}
    assert worst == pytest.approx(1.4e-12)
    printed = capsys.readouterr().out
    assert "jitter_ps = 1.4000" in printed and "jitter_lock_ps = 0.9000" in printed
    for label in ("lock", "low", "high", "edges"):
        assert (tmp_path / label).is_dir()
    assert (tmp_path / "noise.csv").is_file()


def test_a_failed_lock_point_fails_the_ends_too(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="lock point failed"):
        stub_bench(monkeypatch, tmp_path, lock_fails=True)
