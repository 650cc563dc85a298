import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import noise_qvco  # noqa: E402
from bench_run import BenchError  # noqa: E402
from model_fit import FitError, crossings  # noqa: E402

PERIOD = 250e-12
SLOW = 60e-9


class Folder:
    def __init__(self, path):
        self.folder = path


def sine_edges(phase, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    value = np.sin(2 * math.pi * time / PERIOD + phase(time))
    return crossings(time, value, 0.0, True), crossings(time, value, 0.0, False)


def kicked_phase(kicks, steps, transient=0.0, slow=0.0):
    def phase(time):
        total = np.zeros_like(time)
        for kick, step in zip(kicks, steps):
            after = time >= kick
            elapsed = time[after] - kick
            total[after] += (step + transient * step * np.exp(-elapsed / 1e-9)
                             + slow * (1 - np.exp(-elapsed / SLOW)))
        return total
    return phase


# phase steps

def test_recovers_known_steps():
    kicks = np.array([10e-9, 16e-9, 22e-9, 28e-9])
    steps = np.array([2e-3, -1e-3, 0.5e-3, -3e-3])
    reference = sine_edges(lambda time: np.zeros_like(time))
    charges = np.full(4, 4e-15)
    kicked = sine_edges(kicked_phase(kicks, steps, transient=0.6, slow=0.3e-3))
    found, errors = noise_qvco.phase_steps(reference, kicked, PERIOD, kicks, (charges, 0.3e-3 / 4e-15, SLOW))
    assert found == pytest.approx(steps, abs=0.03e-3)
    assert np.max(errors) < 0.02e-3
    found, errors = noise_qvco.phase_steps(reference, kicked, PERIOD, kicks)
    assert found == pytest.approx(steps, abs=0.03e-3)
    assert np.max(errors) < 0.02e-3


def test_step_sign_is_advance():
    reference = sine_edges(lambda time: np.zeros_like(time))
    later = sine_edges(lambda time: np.where(time > 10e-9, -0.01, 0.0))
    shift = noise_qvco.phase_shift(reference[0], later[0], PERIOD)
    assert shift[-1] == pytest.approx(-0.01, rel=0.02)


def test_double_step_is_not_taken_for_the_step():
    kicks = np.array([10e-9, 16e-9])
    reference = sine_edges(lambda time: np.zeros_like(time))
    kicked = sine_edges(kicked_phase(kicks, [2e-3, 2e-3]))
    found, _ = noise_qvco.phase_steps(reference, kicked, PERIOD, kicks)
    assert found[1] == pytest.approx(2e-3, rel=0.02)
    assert abs(found[1] - 4e-3) > 1e-3


def test_crossings_too_far_apart_fail():
    reference = sine_edges(lambda time: np.zeros_like(time))
    kicked = sine_edges(lambda time: np.where(time > 10e-9, 2.0, 0.0))
    with pytest.raises(FitError):
        noise_qvco.phase_shift(reference[0], kicked[0], PERIOD)


def test_kicks_out_of_order_fail():
    reference = sine_edges(lambda time: np.zeros_like(time))
    with pytest.raises(FitError):
        noise_qvco.phase_steps(reference, reference, PERIOD, np.array([16e-9, 10e-9]))


def test_linearity_check():
    noise_qvco.check_linearity(2e-3, 1.02e-3)
    for half in (2e-3, 0.5e-3, -1e-3):
        with pytest.raises(BenchError):
            noise_qvco.check_linearity(2e-3, half)


def test_cycle_phase():
    rising = np.array([0.0, 1.0, 2.0])
    assert noise_qvco.cycle_phase(rising, [0.25, 1.75]) == pytest.approx([math.pi / 2, 1.5 * math.pi])
    with pytest.raises(FitError):
        noise_qvco.cycle_phase(rising, [2.5])


# isf

def test_isf_fit_and_rms():
    theta = 2 * math.pi * np.arange(6) / 6 + 0.3
    coefficients = noise_qvco.fit_isf(theta, 0.1 + np.cos(theta) - 0.4 * np.sin(2 * theta))
    assert coefficients == pytest.approx([0.1, 1.0, 0.0, 0.0, -0.4], abs=1e-9)
    assert noise_qvco.isf_rms([0.0, 1.0, 0.0]) == pytest.approx(math.sqrt(0.5))
    assert noise_qvco.isf_value(coefficients, [0.0]) == pytest.approx([1.1])


def test_isf_needs_spread_phases():
    with pytest.raises(FitError):
        noise_qvco.fit_isf(np.zeros(6), np.ones(6))


def test_white_noise_of_cosine_isf():
    # Gamma = cos(theta) in rad/C with a white current of 1e-22 A^2/Hz gives Gamma_rms^2 * S / (2 pi f)^2
    phases = 2 * math.pi * np.arange(12) / 12
    weighted = np.cos(phases) ** 2 * 1e-22
    found = noise_qvco.white_phase_noise(weighted, np.array([1e6, 2e6]))
    expected = 0.5 * 1e-22 / (2 * math.pi * np.array([1e6, 2e6])) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_white_noise_rejects_bad_input():
    with pytest.raises(FitError):
        noise_qvco.white_phase_noise(np.array([1.0, -1.0, 1.0, 1.0]), np.array([1e6]))
    with pytest.raises(FitError):
        noise_qvco.white_phase_noise(np.ones(12), np.array([0.0]))


# flicker

def test_flicker_mean_single_node():
    phases = 2 * math.pi * np.arange(12) / 12
    gamma = 1.0 + np.cos(phases)
    zero = np.zeros(12)
    value = noise_qvco.flicker_mean(gamma, zero, np.full(12, 4.0), zero, np.full(12, 4.0))
    assert value == pytest.approx(2.0)


def test_flicker_mean_pair_signs():
    phases = 2 * math.pi * np.arange(12) / 12
    gamma_p, gamma_n = 1.0 + np.cos(phases), 3.0 + np.cos(phases + math.pi)
    ones = np.ones(12)
    opposite = noise_qvco.flicker_mean(gamma_p, gamma_n, ones, ones, 0 * ones)
    same = noise_qvco.flicker_mean(gamma_p, gamma_n, ones, ones, 4 * ones)
    assert opposite == pytest.approx(1.0 - 3.0)
    assert same == pytest.approx(1.0 + 3.0)
    assert noise_qvco.flicker_mean(gamma_n, gamma_p, ones, ones, 0 * ones) == pytest.approx(3.0 - 1.0)


def test_power_law():
    found = noise_qvco.power_law((1e5, 1e6), (1e-10, 1e-11), np.array([1e7]))
    assert found == pytest.approx([1e-12])


# noise results

def test_generator_parts_by_kind():
    block = {"onoise_spectrum": 5.0, "onoise.m.x1.mtail": 5.0, "onoise.m.x1.mtail.id": 3.0,
             "onoise.m.x1.mtail.1overf": 4.0}
    assert noise_qvco.generator_parts(block, "white") == {"onoise.m.x1.mtail": 9.0}
    assert noise_qvco.generator_parts(block, "flicker") == {"onoise.m.x1.mtail": 16.0}
    with pytest.raises(BenchError):
        noise_qvco.generator_parts(block, "thermal")


def test_shared_devices_are_those_of_the_bias():
    assert noise_qvco.shared_device("onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8")
    assert noise_qvco.shared_device("onoise_r.xbias.xr1.rbody")
    assert not noise_qvco.shared_device("onoise.m.xvco.xi.xmtail.msky130_fd_pr__nfet_01v8")
    assert not noise_qvco.shared_device("onoise.m.xbiasing.xm1.msky130_fd_pr__nfet_01v8")


def test_slow_path_adds_the_isf_mean_and_the_slow_mode_of_each_device():
    # one device through the ISF mean alone, one through both with opposite signs
    devices = {"a": (3.0, 0.0), "b": (2.0, 1.0)}
    gain = np.array([0.0, -2.0, 1j])
    assert noise_qvco.slow_path(devices, gain) == pytest.approx([13.0, 9.0, 14.0])
    assert noise_qvco.slow_path(devices, gain, lambda device: device == "b") == pytest.approx([4.0, 0.0, 5.0])
    assert noise_qvco.slow_path({}, gain) == pytest.approx([0.0, 0.0, 0.0])


def test_light_kick_plan_has_three_kicks_a_node_and_no_half_kick():
    rising = np.arange(0, 200e-9, PERIOD)
    full = noise_qvco.kick_schedule(rising, PERIOD)
    light = noise_qvco.kick_schedule(rising, PERIOD, noise_qvco.LIGHT_KICKS_PER_NODE, False)
    assert len(full) == 25 and full[1][2] == pytest.approx(noise_qvco.KICK_CHARGE / 2)
    assert len(light) == 12
    assert all(charge == noise_qvco.KICK_CHARGE for _, _, charge in light)
    for node in noise_qvco.NODES:
        starts = np.array([start for start, name, _ in light if name == node])
        phases = np.sort(((starts - rising[0]) / PERIOD) % 1)
        assert np.diff(phases) == pytest.approx([1 / 3, 1 / 3], abs=0.01)


def test_generator_parts_by_device():
    block = {"frequency": 1e5, "onoise_spectrum": 5.0, "inoise_spectrum": 1.0,
             "onoise.m.x1.mnfet": 5.0, "onoise.m.x1.mnfet.id": 3.0, "onoise.m.x1.mnfet.1overf": 4.0,
             "onoise_r.x2.rbody": 1.0, "onoise_r.x2.rbody_thermal": 1.0, "onoise_r.x2.rbody_1overf": 0.0}
    assert noise_qvco.generator_parts(block) == {"onoise.m.x1.mnfet": 25.0, "onoise_r.x2.rbody": 1.0}
    assert noise_qvco.generator_parts(block, "flicker") == {"onoise.m.x1.mnfet": 16.0,
                                                             "onoise_r.x2.rbody": 0.0}


def test_nan_only_for_switch_channel():
    text = "marker 0 white\nonoise.m.x1.mnfet = 1.0\nonoise.m.x1.mnfet.id = -nan\nonoise.m.x1.mnfet.rd = 1.0\n"
    block = noise_qvco.noise_blocks(text)[(0, "white")]
    assert noise_qvco.generator_parts(block) == {"onoise.m.x1.mnfet": 1.0}
    for name in ("onoise.m.x1.mnfet", "onoise.m.x1.mnfet.1overf", "onoise_r.x2.rbody_thermal"):
        with pytest.raises(BenchError):
            noise_qvco.noise_blocks(f"marker 0 white\n{name} = nan\n")


def test_noise_blocks():
    text = "marker 0 white\nonoise_spectrum = 2.0e-09\nmarker 0 out_li_p 100000\nonoise_spectrum = 1.0e-09\n"
    blocks = noise_qvco.noise_blocks(text)
    assert blocks[(0, "white")]["onoise_spectrum"] == 2e-9
    assert blocks[(0, "out_li_p 100000")]["onoise_spectrum"] == 1e-9


@pytest.mark.parametrize("text", ["marker 0 white\nonoise_spectrum = 8.02e-\n",
                                  "marker 0 white\nChecking parameters\n",
                                  "marker 0 white\nonoise_spectrum = nan\n",
                                  "onoise_spectrum = 1.0\n"])
def test_garbled_noise_fails(text):
    with pytest.raises(BenchError):
        noise_qvco.noise_blocks(text)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(BenchError):
        noise_qvco.read_edges(Folder(tmp_path), "isf_reference.dat", "tank_i", 0.0)


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "isf_reference.dat").write_text(" time tank_i tank_q\n 0 0.1 0.2\n 1e-12 0.2 x\n")
    with pytest.raises(BenchError):
        noise_qvco.read_edges(Folder(tmp_path), "isf_reference.dat", "tank_i", 0.0)


def test_run_file_without_column_fails(tmp_path):
    (tmp_path / "isf_reference.dat").write_text(" time tank_q\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(BenchError):
        noise_qvco.read_edges(Folder(tmp_path), "isf_reference.dat", "tank_i", 0.0)


def test_subcircuit_opened():
    netlist = (".subckt qvco_core vdd vss outp outn\n"
               "XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad='int((nf+1)/2) * W/nf'\n"
               "Cw1 tail vss 1f m=1\n.ends qvco_core\n")
    ports, body = noise_qvco.subcircuit(netlist, "qvco_core")
    assert ports == ["vdd", "vss", "outp", "outn"]
    nodes = [node for line in body for node in noise_qvco.element_nodes(line.split())]
    assert set(nodes) - set(ports) == {"tail"}
    with pytest.raises(BenchError):
        noise_qvco.subcircuit(netlist, "qvco")


# pushing

def test_pushing_fit_recovers_fast_and_slow():
    time = np.arange(0, 120e-9, 125e-12)
    start, decay = 15e-9, 70e-9
    elapsed = np.clip(time - start, 0, None)
    shift = -4e5 * elapsed + 9e5 * (elapsed - decay * (1 - np.exp(-elapsed / decay)))
    fast, slow, found, error = noise_qvco.pushing_fit(time, shift, start)
    assert fast == pytest.approx(-4e5, rel=0.05)
    assert slow == pytest.approx(9e5, rel=0.1)
    assert found == pytest.approx(decay, rel=0.1)
    assert error < 1e-5


def test_pushing_fit_needs_crossings():
    with pytest.raises(FitError):
        noise_qvco.pushing_fit(np.linspace(0, 10e-9, 100), np.zeros(100), 15e-9)


def test_slow_gain():
    gain = noise_qvco.slow_gain(np.array([0.0, 1 / (2 * math.pi * 50e-9)]), 2e10, 50e-9)
    assert gain[0] == pytest.approx(2e10)
    assert abs(gain[1]) == pytest.approx(2e10 / math.sqrt(2))
    assert np.angle(gain[1]) == pytest.approx(-math.pi / 4)


@pytest.mark.parametrize("code, offsets", [(8, [1e6]), (2.5, [1e6]), (2, [0.0]), (2, [float("nan")])])
def test_bad_arguments_fail_before_any_run(code, offsets):
    with pytest.raises(BenchError):
        noise_qvco.qvco_phase_noise(None, code, 0.9, np.array(offsets))


def test_result_adds_white_and_flicker(monkeypatch):
    offsets = np.array([1e6, 1e7])
    sensitivity = dict(frequency=4e9, rms={}, dc={}, linearity=0.5, theta=[], gamma=[], nodes=[], fast=-1.0,
                       slow=2.0, decay=5e-8)
    noise = dict(white=np.array([1e-12, 1e-14]), flicker=np.array([3e-12, 3e-15]),
                 baseband=np.array([2e-12, 2e-14]), shared=np.array([1e-12, 1e-15]),
                 flicker_fast=np.array([1e-12, 1e-15]), psd=np.ones(12), shares={})
    monkeypatch.setattr(noise_qvco, "open_qvco", lambda corner: ("", []))
    monkeypatch.setattr(noise_qvco, "measure_isf", lambda *arguments: sensitivity)
    monkeypatch.setattr(noise_qvco, "device_noise", lambda *arguments: noise)
    result = noise_qvco.qvco_phase_noise(None, 2, 0.9, offsets)
    assert result["s_phi"] == pytest.approx([6e-12, 3.3e-14])
    assert result["s_shared"] == pytest.approx([1e-12, 1e-15])
    assert result["frequency"] == 4e9
    assert result["offsets"] is offsets or np.array_equal(result["offsets"], offsets)


def test_pushing_fit_with_a_given_time_constant():
    time = np.arange(0, 70e-9, 125e-12)
    start, decay = 20e-9, 70e-9
    elapsed = np.clip(time - start, 0, None)
    shift = -4e5 * elapsed + 9e5 * (elapsed - decay * (1 - np.exp(-elapsed / decay)))
    fast, slow, found, error = noise_qvco.pushing_fit(time, shift, start, [decay])
    assert fast == pytest.approx(-4e5, rel=1e-3)
    assert slow == pytest.approx(9e5, rel=1e-3)
    assert found == decay
    # a time constant half the true one leaves a worse fit and a different slow shift
    fast, slow, _, worse = noise_qvco.pushing_fit(time, shift, start, [decay / 2])
    assert worse > 100 * max(error, 1e-12)
    assert slow != pytest.approx(9e5, rel=0.1)
