import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import channel as model_channel  # noqa: E402
from model import fit, scan  # noqa: E402
from model.channel import BiasLine, Channel, ModelError  # noqa: E402


def ideal(gain=5.0, **changes):
    values = dict(gain=gain, offset=0.0, cubic=0.0, tau=0.0, noise_white=0.0, noise_corner=0.0)
    values.update(changes)
    return Channel(**values)


def line(name="VH", tau=1.5e-6, sensitivity=-0.6, start=-5e-6, change=(50e-6,) * 8):
    return BiasLine(name=name, tau=tau, sensitivity=sensitivity, start=start, change=tuple(change))


def both_lines():
    return [line("VL", 0.5e-6, 0.6, 250e-6, (-130e-6, 60e-6, 80e-6, 75e-6, 55e-6, 90e-6, 115e-6, 335e-6)), line()]


# known answers of the model

def test_linear_channel_returns_gain_times_input():
    x = np.linspace(-0.2, 0.2, 17)
    channel = ideal(gain=5.03)
    assert np.array_equal(channel.static(x), 5.03 * x)
    assert np.array_equal(channel.settle(0.7, x, 260e-9), 5.03 * x)


def test_linear_scan_returns_gain_times_input():
    channels = [ideal(gain=4.0 + index / 8) for index in range(8)]
    tones = scan.default_tones(np.random.default_rng(3))
    inputs, outputs = scan.scan(channels, [], tones, 64 * 1024, scan.Timing())
    gains = np.array([channel.gain for channel in channels])
    assert np.array_equal(outputs, inputs * gains[None, :])


def test_cubic_gives_third_harmonic():
    # G A sin + a3 A^3 sin^3: fundamental G A + 3/4 a3 A^3, third harmonic a3 A^3 / 4
    gain, cubic, amplitude = 5.0, -2.0, 0.19
    channels = [ideal(gain=gain, cubic=cubic) for _ in range(8)]
    tones = [scan.Tone(cycles, amplitude if index == 0 else 0.0, 0.0)
             for index, cycles in enumerate(scan.TONE_CYCLES)]
    tones[1:] = [scan.Tone(tone.cycles, 1e-3, 0.0) for tone in tones[1:]]
    frames = 64 * 1024
    _, outputs = scan.scan(channels, [], tones, frames, scan.Timing())
    spectrum = np.abs(np.fft.rfft(outputs[:, 0])) * 2 / frames
    cycles = tones[0].cycles
    fundamental = gain * amplitude + 0.75 * cubic * amplitude ** 3
    assert spectrum[cycles] == pytest.approx(abs(fundamental), rel=1e-9)
    assert spectrum[3 * cycles] == pytest.approx(abs(cubic) * amplitude ** 3 / 4, rel=1e-6)
    result = scan.analyse(outputs, tones, 0, gain)
    expected = 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / abs(fundamental))
    assert result["spur_dbc"] == pytest.approx(expected, abs=1e-3)


def test_settling_error_at_hold():
    tau, hold = 20e-9, 260e-9
    channel = ideal(tau=tau)
    previous = channel.static(-0.2)
    held = channel.settle(previous, 0.2, hold)
    step = channel.static(0.2) - previous
    assert channel.static(0.2) - held == pytest.approx(step * math.exp(-hold / tau), rel=1e-12)


def test_settling_in_scan_is_crosstalk_from_the_previous_slot():
    tau = 40e-9
    timing = scan.Timing()
    keep = math.exp(-timing.hold / tau)
    channels = [ideal(tau=tau) for _ in range(8)]
    tones = scan.default_tones(np.random.default_rng(5))
    inputs, outputs = scan.scan(channels, [], tones, 64 * 1024, timing)
    flat_in, flat_out = inputs.ravel() * 5.0, outputs.ravel()
    assert flat_out[1] == pytest.approx(flat_in[1] + (flat_out[0] - flat_in[1]) * keep, rel=1e-12)


def test_line_from_idle_known():
    timing = scan.Timing()
    vh = line(change=tuple(10e-6 * (index + 1) for index in range(8)))
    levels = scan.line_levels(vh, 2, timing)
    hold, slot = math.exp(-timing.hold / vh.tau), math.exp(-timing.slot / vh.tau)
    assert levels[0, 0] == pytest.approx(vh.start * hold, rel=1e-12)
    assert levels[0, 1] == pytest.approx(levels[0, 0] * slot + vh.change[1] * hold, rel=1e-12)
    assert levels[1, 0] == pytest.approx(levels[0, 7] * slot + vh.change[0] * hold, rel=1e-12)


def test_line_settles_to_geometric_sum():
    # equal kicks k every slot: k exp(-hold / tau) / (1 - exp(-slot / tau))
    timing = scan.Timing()
    vh = line()
    levels = scan.line_levels(vh, 400, timing)
    steady = vh.change[0] * vh.decay(timing.hold) / (1 - vh.decay(timing.slot))
    assert levels[-1, 3] == pytest.approx(steady, rel=1e-9)
    assert scan.line_levels(vh, 1, timing, running=True)[0, 3] == pytest.approx(steady, rel=1e-12)


def test_running_scan_starts_where_a_scan_from_idle_ends():
    timing = scan.Timing()
    for item in both_lines():
        from_idle = scan.line_levels(item, 300, timing)
        running = scan.line_levels(item, 2, timing, running=True)
        assert np.allclose(running, from_idle[-2:], rtol=1e-9, atol=0)


def test_line_scales_the_held_output():
    timing = scan.Timing()
    channels = [ideal(gain=5.0) for _ in range(8)]
    lines = both_lines()
    driven = np.tile(np.asarray(scan.FRAME_INPUTS), (3, 1))
    factors = np.ones((3, 8)) + sum(item.sensitivity * scan.line_levels(item, 3, timing) for item in lines)
    assert np.allclose(scan.hold(channels, lines, driven, timing), 5.0 * driven * factors, rtol=0, atol=1e-15)
    assert np.array_equal(scan.hold(channels, [], driven, timing), 5.0 * driven)


def test_lines_carry_no_crosstalk():
    channels = [ideal(gain=5.0) for _ in range(8)]
    tones = scan.default_tones(np.random.default_rng(3))
    _, outputs = scan.scan(channels, both_lines(), tones, 64 * 1024, scan.Timing())
    for index in range(8):
        assert scan.analyse(outputs, tones, index, 5.0)["crosstalk_db"] < -200


def test_circuit_frames_take_the_strobe_falls(tmp_path):
    time = np.arange(0, 1.4e-6, 1e-9)
    holds = 100e-9 + np.arange(16) * 80e-9
    strobe = np.zeros_like(time)
    for edge in holds:
        strobe[(time > edge - 20e-9) & (time <= edge)] = 1.2
    vout = 0.001 * np.floor((time - 60e-9) / 80e-9 + 1)
    vl = 0.85 + np.where(time > 50e-9, 1e-4, 0.0)
    table = np.column_stack([time, vout, strobe, vl, np.full_like(time, 2.3)])
    path = tmp_path / "frames.txt"
    np.savetxt(path, table, header="time vout strobe vl vh", comments="")
    frames = scan.circuit_frames(path)
    assert frames["output"].shape == (2, 8)
    assert frames["output"][1, 7] == pytest.approx(0.016, abs=1e-12)
    assert frames["VL"][0, 0] == pytest.approx(1e-4, abs=1e-12)
    assert np.allclose(frames["VH"], 0.0)


def test_noise_is_seeded():
    channels = [ideal(tau=20e-9, noise_white=50e-9, noise_corner=200.0) for _ in range(8)]
    tones = scan.default_tones(np.random.default_rng(1))
    first = scan.scan(channels, both_lines(), tones, 64 * 1024, scan.Timing(), np.random.default_rng(7))[1]
    second = scan.scan(channels, both_lines(), tones, 64 * 1024, scan.Timing(), np.random.default_rng(7))[1]
    assert np.array_equal(first, second)


def test_white_noise_per_sample():
    channel = ideal(tau=20e-9, noise_white=100e-9)
    samples = scan.input_noise(np.random.default_rng(11), channel, 200000, scan.Timing())
    expected = 100e-9 * math.sqrt(1 / (4 * 20e-9))
    assert np.std(samples) == pytest.approx(expected, rel=0.01)


def test_tones_inside_range_and_apart():
    with pytest.raises(ModelError):
        scan.check_tones([scan.Tone(11, 0.25, 0.0)] + scan.default_tones(np.random.default_rng(1))[1:], 1 << 20)
    tones = scan.default_tones(np.random.default_rng(1))
    tones[1] = scan.Tone(33, 0.1, 0.0)
    with pytest.raises(ModelError):
        scan.check_tones(tones, 1 << 20)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    channels = [ideal(gain=5 + index * 1e-3, offset=1e-4, cubic=-0.5, tau=19e-9, noise_white=60e-9,
                      noise_corner=300.0) for index in range(8)]
    path = tmp_path / "parameters.json"
    model_channel.save_parameters(path, channels, both_lines(), "tt", "tests")
    corner, loaded, lines = model_channel.load_parameters(path)
    assert corner == "tt"
    assert loaded == channels
    assert lines == both_lines()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model_channel.load_parameters(tmp_path / "absent.json")


def valid_document():
    channels = [ideal(tau=19e-9, noise_white=60e-9, noise_corner=300.0) for _ in range(8)]
    return {"generated_by": "tests", "corner": "tt",
            "channels": [model_channel.channel_to_dict(channel) for channel in channels],
            "bias_lines": [model_channel.line_to_dict(item) for item in both_lines()]}


def drop(document, name):
    del document["channels"][2][name]


def set_quantity(document, name, key, value):
    document["channels"][5][name][key] = value


GARBLED = {
    "seven channels": lambda document: document["channels"].pop(),
    "no corner": lambda document: document.pop("corner"),
    "no channels": lambda document: document.pop("channels"),
    "missing quantity": lambda document: drop(document, "noise_corner"),
    "unknown quantity": lambda document: document["channels"][0].update(
        {"gain_trim": {"value": 1.0, "unit": "V/V"}}),
    "wrong unit": lambda document: set_quantity(document, "tau", "unit", "ns"),
    "value as text": lambda document: set_quantity(document, "gain", "value", "5.0"),
    "value not finite": lambda document: set_quantity(document, "offset", "value", float("nan")),
    "negative tau": lambda document: set_quantity(document, "tau", "value", -1e-9),
    "zero gain": lambda document: set_quantity(document, "gain", "value", 0.0),
    "quantity without unit": lambda document: document["channels"][1]["cubic"].pop("unit"),
    "no bias lines": lambda document: document.pop("bias_lines"),
    "one bias line": lambda document: document["bias_lines"].pop(),
    "bias line twice": lambda document: document["bias_lines"][0].update(name="VH"),
    "unknown bias line": lambda document: document["bias_lines"][0].update(name="VM"),
    "line tau zero": lambda document: document["bias_lines"][1]["tau"].update(value=0.0),
    "seven kicks": lambda document: document["bias_lines"][1]["change"]["value"].pop(),
    "kick as text": lambda document: document["bias_lines"][0]["start"].update(value="1e-4"),
    "line in mV": lambda document: document["bias_lines"][0]["start"].update(unit="mV"),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_parameter_file_fails(tmp_path, garble):
    document = valid_document()
    GARBLED[garble](document)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ModelError):
        model_channel.load_parameters(path)


def test_valid_document_loads(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(valid_document()))
    assert len(model_channel.load_parameters(path)[1]) == 8


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt", "channels": [', "\x00\xff"])
def test_unreadable_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ModelError, match="unreadable|no list"):
        model_channel.load_parameters(path)


def test_scan_record_on_failure(tmp_path):
    record = tmp_path / "scan.md"
    status = scan.main([str(tmp_path / "absent.json"), "--record", str(record)])
    assert status == 1
    assert "The scan failed" in record.read_text()


# fits to block runs

def test_transconductance_fit_known():
    x = np.linspace(-0.2, 0.2, 41)
    gm, offset, cubic = fit.fit_transconductance(x, 125e-6 * (x - 2e-3) - 3e-5 * x ** 3)
    assert gm == pytest.approx(125e-6, rel=1e-9)
    assert offset == pytest.approx(2e-3, rel=1e-6)
    assert cubic == pytest.approx(-3e-5, rel=1e-6)


def test_transimpedance_fit_known():
    current = np.linspace(-15e-6, 15e-6, 61)
    assert fit.fit_transimpedance(current, 1.65 - 40e3 * current) == pytest.approx(40e3, rel=1e-9)
    with pytest.raises(Exception):
        fit.fit_transimpedance(current, 1.65 + 40e3 * current)


def test_settling_constant_of_a_single_pole():
    tau, edge = 15e-9, 200e-9
    time = np.linspace(0, 1e-6, 200001)
    step = np.where(time < edge, -1.0, 1 - 2 * np.exp(-(time - edge) / tau))
    assert fit.settling_constant(time, step, edge) == pytest.approx(tau, rel=1e-3)


def test_line_kicks_fit_known():
    tau, events = 600e-9, np.array([0.3e-6, 0.62e-6, 0.94e-6, 1.22e-6])
    kicks = np.array([250e-6, 60e-6, -130e-6, -400e-6])
    time = np.linspace(0, 4e-6, 8001)
    line_level = 0.85 + sum(np.where(time >= edge, kick * np.exp(-(time - edge) / tau), 0.0)
                            for edge, kick in zip(events, kicks))
    # spikes on every edge, which the fit must leave out
    edges = np.concatenate([events, events[:-1] + 0.28e-6])
    for edge in edges:
        line_level[(time >= edge) & (time < edge + 30e-9)] += 5e-3
    fitted_tau, fitted, residue = fit.fit_line_kicks(time, line_level, events, edges)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert fitted == pytest.approx(kicks, rel=0.02, abs=2e-6)
    assert residue < 2e-6


def test_noise_fit_known():
    frequency = np.logspace(2, 4, 21)
    density = 40e-9 * np.sqrt(1 + 500 / frequency)
    white, corner = fit.fit_noise(frequency, density)
    assert white == pytest.approx(40e-9, rel=1e-9)
    assert corner == pytest.approx(500, rel=1e-9)


def test_noise_fit_rejects_nonsense():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(Exception):
        fit.fit_noise(frequency, -np.ones_like(frequency))


def test_integrated_white_noise():
    frequency = np.linspace(100, 10e3, 1001)
    assert fit.integrated_noise(frequency, np.full_like(frequency, 100e-9)) == pytest.approx(
        100e-9 * math.sqrt(9900), rel=1e-12)
