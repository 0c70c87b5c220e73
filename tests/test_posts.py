import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, folder, **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2", **extra)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", f"{name}.py")], env=environment,
                          capture_output=True, text=True)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# scan

def test_channels_ok_all_on_the_line():
    scan = load("scan_post")
    samples = 5 * scan.INPUTS + 0.01
    assert scan.channels_ok(scan.INPUTS, samples)[0] == 8


def test_channels_ok_one_outlier_either_side():
    scan = load("scan_post")
    for sign in (1, -1):
        samples = 5 * scan.INPUTS
        samples[3] += sign * 0.05  # 2.5% of the 2 V span
        assert scan.channels_ok(scan.INPUTS, samples)[0] == 7


def test_channels_ok_negative_slope_is_zero():
    scan = load("scan_post")
    assert scan.channels_ok(scan.INPUTS, -5 * scan.INPUTS)[0] == 0


# settling, from a synthetic waveform with a known answer

def settling_waveform(tau_rise, tau_fall):
    t = np.arange(0, 11.7e-6, 0.2e-9)
    edges = [(5.06e-6, 7.26e-6), (7.30e-6, 9.50e-6), (9.54e-6, 11.74e-6)]
    levels = [-1.0, 1.0, -1.0]
    en0 = np.zeros_like(t)
    en1 = np.zeros_like(t)
    vout = np.zeros_like(t)
    for (on, off), level, enable, tau in zip(edges, levels, (en0, en1, en0), (10e-9, tau_rise, tau_fall)):
        enable[(t >= on) & (t < off)] = 3.3
    for (on, _), level, tau in zip(edges, levels, (10e-9, tau_rise, tau_fall)):
        start = np.interp(on, t, vout)
        after = t >= on
        vout[after] = level + (start - level) * np.exp(-(t[after] - on) / tau)
    return {"time": t, "vout": vout, "en0": en0, "en1": en1, "vl": np.zeros_like(t), "vh": np.zeros_like(t)}


def test_settling_post_known(tmp_path):
    write_table(tmp_path / "settling.txt", settling_waveform(16e-9, 8e-9))
    result = run_post("settling_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_rise_ns"] == pytest.approx(16 * math.log(1000), rel=0.02)
    assert values["settle_fall_ns"] == pytest.approx(8 * math.log(1000), rel=0.02)
    assert values["settle_ns"] == pytest.approx(values["settle_rise_ns"])


def test_settling_post_worst_in_both_orders(tmp_path):
    write_table(tmp_path / "settling.txt", settling_waveform(8e-9, 16e-9))
    values = figures(run_post("settling_post", tmp_path).stdout)
    assert values["settle_ns"] == pytest.approx(16 * math.log(1000), rel=0.02)
    assert values["settle_ns"] == pytest.approx(values["settle_fall_ns"])


def test_settling_post_missing_edge(tmp_path):
    data = settling_waveform(16e-9, 8e-9)
    data["en1"][:] = 0
    write_table(tmp_path / "settling.txt", data)
    result = run_post("settling_post", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_settling_post_missing_file(tmp_path):
    result = run_post("settling_post", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


# start-up

def test_last_exit_known():
    startup = load("startup_post")
    t = np.linspace(0, 25e-6, 25001)
    v = 2.0 * (1 - np.exp(-t / 2e-6))
    expected = -2e-6 * math.log(0.01)
    assert startup.last_exit(t, v, 0.01) == pytest.approx(expected, rel=1e-3)


def test_last_exit_falling_node():
    startup = load("startup_post")
    t = np.linspace(0, 25e-6, 25001)
    v = 1.0 + 2.0 * np.exp(-t / 1e-6)
    expected = -1e-6 * math.log(0.005)
    assert startup.last_exit(t, v, 0.01) == pytest.approx(expected, rel=1e-3)


def test_startup_post_counts_enables(tmp_path):
    t = np.linspace(0, 25e-6, 2501)
    columns = {"time": t}
    for name in ("vl", "vh", "vm", "outp", "outn"):
        columns[name] = np.full_like(t, 1.5)
    for index in range(8):
        columns[f"en{index}"] = np.zeros_like(t)
    columns["en5"] = np.where((t > 3e-6) & (t < 3.1e-6), 3.0, 0.0)
    write_table(tmp_path / "startup.txt", columns)
    values = figures(run_post("startup_post", tmp_path).stdout)
    assert values["enables_high"] == 1
    assert values["settle_us"] == 0


# crosstalk

def test_crosstalk_post_known(tmp_path):
    t = np.arange(0, 4.4e-6, 1e-9)
    vout = np.where(t < 1.6e-6, 1.0, -1.0)
    vout = vout + np.where((t > 3.1e-6) & (t < 4.1e-6), 0.002, 0.0) + np.where(t > 4.1e-6, -0.001, 0.0)
    write_table(tmp_path / "crosstalk.txt", {"time": t, "vout": vout, "en3": np.full_like(t, 3.3)})
    values = figures(run_post("crosstalk_post", tmp_path).stdout)
    assert values["error_rise_pct"] == pytest.approx(0.1)
    assert values["error_fall_pct"] == pytest.approx(0.15)
    assert values["error_pct"] == pytest.approx(0.15)


# restart, from a synthetic scan that follows the deck's schedule

RESTART_SLOTS = [(0, 80, 280), (1, 320, 480), (0, 540, 1060), (1, 1100, 1260), (0, 1380, 1900),
                 (1, 1940, 2100), (0, 2380, 2900), (1, 2940, 3100), (0, 3740, 4260), (1, 4300, 4460),
                 (0, 6500, 7020), (1, 7060, 7260), (0, 7660, 8180), (1, 8220, 8460), (0, 8660, None)]


def restart_waveform(taus, slots=RESTART_SLOTS):
    """Channel 0 at +1 V and channel 1 at -1 V, with taus[k] for the k-th channel 0 slot after the first."""
    t = np.arange(0, 10910.5, 1.0) * 1e-9
    enables = {0: np.zeros_like(t), 1: np.zeros_like(t)}
    events = []
    channel0_count = 0
    for channel, on, off in slots:
        end = t[-1] + 1e-9 if off is None else off * 1e-9
        enables[channel][(t >= on * 1e-9) & (t < end)] = 3.3
        if channel == 0:
            tau = 10e-9 if channel0_count == 0 else taus[channel0_count - 1]
            channel0_count += 1
        else:
            tau = 10e-9
        events.append((on * 1e-9, 1.0 if channel == 0 else -1.0, tau))
        if off is not None:
            events.append((off * 1e-9, 0.0, 40e-9))
    vout = np.zeros_like(t)
    for index, (start, level, tau) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else t[-1] + 1e-9
        segment = (t >= start) & (t < stop)
        begin = vout[t < start][-1]
        vout[segment] = level + (begin - level) * np.exp(-(t[segment] - start) / tau)
    return {"time": t, "vout": vout, "en0": enables[0], "en1": enables[1]}


def test_restart_post_known(tmp_path):
    taus = [16e-9] * 7
    taus[2] = 30e-9
    write_table(tmp_path / "restart.txt", restart_waveform(taus))
    result = run_post("restart_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["restart_ns"] == pytest.approx(30 * math.log(1000), rel=0.02)
    assert values["restart_240ns_ns"] == pytest.approx(values["restart_ns"])
    for name in ("restart_20ns_ns", "restart_80ns_ns", "restart_600ns_ns", "restart_2us_ns", "empty_mask_ns",
                 "settle_10mhz_ns"):
        assert values[name] == pytest.approx(16 * math.log(1000), rel=0.02)
    assert values["step_v"] == pytest.approx(1 + math.exp(-200 / 40), rel=1e-3)


def test_restart_post_empty_mask_is_the_worst(tmp_path):
    taus = [16e-9] * 7
    taus[5] = 40e-9
    write_table(tmp_path / "restart.txt", restart_waveform(taus))
    values = figures(run_post("restart_post", tmp_path).stdout)
    assert values["restart_ns"] == pytest.approx(40 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("slots, taus, named", [
    ([slot for slot in RESTART_SLOTS if slot[1] != 3740], [16e-9] * 6, "MeasureError"),
    (RESTART_SLOTS[:-2] + [(1, 8220, 8420), (0, 8460, None)], [16e-9] * 7, "settle_10mhz"),
], ids=["missing_edge", "clock_not_slowed"])
def test_restart_post_schedule_broken(tmp_path, slots, taus, named):
    write_table(tmp_path / "restart.txt", restart_waveform(taus, slots))
    result = run_post("restart_post", tmp_path)
    assert result.returncode != 0
    assert named in result.stderr
    assert " = " not in result.stdout


def test_restart_post_never_settles(tmp_path):
    taus = [16e-9] * 7
    taus[4] = 200e-9
    write_table(tmp_path / "restart.txt", restart_waveform(taus))
    result = run_post("restart_post", tmp_path)
    assert result.returncode != 0
    assert "restart_2us" in result.stderr
    assert " = " not in result.stdout


# overload_stop, from a synthetic run that follows the deck's schedule

OVERLOAD_STOP_SLOTS = [(0, 80, 2280), (1, 2400, 4600), (0, 4640, 6840), (1, 7120, 9320), (0, 9360, 11560),
                       (1, 11600, None)]


def overload_stop_waveform(taus, slots=OVERLOAD_STOP_SLOTS, overload=3.2, vm_kicks=(0.0, 0.0, 0.0)):
    """Channel 0 at overload and channel 1 at -1 V, with taus[k] for the k-th channel 1 slot, and VM
    kicked down by vm_kicks[k] (relaxing over 1 us) as the k-th channel 0 slot ends."""
    t = np.arange(0, 13790.5, 1.0) * 1e-9
    enables = {0: np.zeros_like(t), 1: np.zeros_like(t)}
    events = []
    vm = np.full_like(t, 1.65)
    channel1_count = 0
    channel0_count = 0
    for channel, on, off in slots:
        end = t[-1] + 1e-9 if off is None else off * 1e-9
        enables[channel][(t >= on * 1e-9) & (t < end)] = 3.3
        if channel == 1:
            events.append((on * 1e-9, -1.0, taus[channel1_count]))
            channel1_count += 1
        else:
            events.append((on * 1e-9, overload, 10e-9))
            if off is not None:
                after = t >= off * 1e-9
                vm[after] -= vm_kicks[channel0_count] * np.exp(-(t[after] - off * 1e-9) / 1e-6)
            channel0_count += 1
        if off is not None:
            events.append((off * 1e-9, 0.0, 20e-9))
    vout = np.zeros_like(t)
    for index, (start, level, tau) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else t[-1] + 1e-9
        segment = (t >= start) & (t < stop)
        begin = vout[t < start][-1]
        vout[segment] = level + (begin - level) * np.exp(-(t[segment] - start) / tau)
    return {"time": t, "vout": vout, "en0": enables[0], "en1": enables[1], "vm": vm, "vl": np.zeros_like(t)}


def test_overload_stop_post_known(tmp_path):
    write_table(tmp_path / "overload_stop.txt", overload_stop_waveform([16e-9, 30e-9, 20e-9],
                                                                       vm_kicks=(0.01, 0.02, 0.005)))
    result = run_post("overload_stop_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # stops start from the idle output (about 0 V), the scan from the overloaded one
    assert values["stop_80ns_ns"] == pytest.approx(16 * math.log(1000), rel=0.02)
    assert values["stop_240ns_ns"] == pytest.approx(30 * math.log(1000), rel=0.02)
    assert values["scan_ns"] == pytest.approx(20 * math.log(1000), rel=0.02)
    assert values["settle_ns"] == pytest.approx(values["stop_240ns_ns"])
    assert values["stop_240ns_error_250ns_mv"] == pytest.approx(1e3 * math.exp(-250 / 30), rel=0.02)
    assert values["scan_overload_v"] == pytest.approx(3.2, rel=1e-3)
    # VM 250 ns after the channel 1 edge, against its value at the end of the slot
    assert values["stop_80ns_vm_250ns_mv"] == pytest.approx(-10 * (math.exp(-370 / 1000) - math.exp(-2310 / 1000)),
                                                            rel=0.01)
    assert values["stop_240ns_vm_250ns_mv"] == pytest.approx(-20 * (math.exp(-530 / 1000) - math.exp(-2470 / 1000)),
                                                             rel=0.01)
    assert values["scan_vl_250ns_mv"] == 0


def test_overload_stop_post_worst_in_both_orders(tmp_path):
    for taus in ([40e-9, 16e-9, 16e-9], [16e-9, 16e-9, 40e-9]):
        write_table(tmp_path / "overload_stop.txt", overload_stop_waveform(taus))
        values = figures(run_post("overload_stop_post", tmp_path).stdout)
        assert values["settle_ns"] == pytest.approx(max(values["stop_80ns_ns"], values["scan_ns"]))
        assert values["settle_ns"] > 200


@pytest.mark.parametrize("slots, overload, named", [
    ([slot for slot in OVERLOAD_STOP_SLOTS if slot[1] != 4640], 3.2, "MeasureError"),
    (OVERLOAD_STOP_SLOTS[:3] + [(1, 6960, 9320)] + OVERLOAD_STOP_SLOTS[4:], 3.2, "stop_240ns"),
    (OVERLOAD_STOP_SLOTS, 1.0, "not overloaded"),
], ids=["missing_edge", "short_stop", "not_overloaded"])
def test_overload_stop_post_schedule_broken(tmp_path, slots, overload, named):
    write_table(tmp_path / "overload_stop.txt", overload_stop_waveform([16e-9] * 3, slots, overload))
    result = run_post("overload_stop_post", tmp_path)
    assert result.returncode != 0
    assert named in result.stderr
    assert " = " not in result.stdout


def test_overload_stop_post_slow_tail(tmp_path):
    # the final value comes 2.19 us after the edge, where a 400 ns tail still leaves 0.42%
    write_table(tmp_path / "overload_stop.txt", overload_stop_waveform([16e-9, 400e-9, 16e-9]))
    values = figures(run_post("overload_stop_post", tmp_path).stdout)
    left = math.exp(-2190 / 400)
    assert values["settle_ns"] == pytest.approx(400 * math.log(1 / (left + 1e-3 * (1 - left))), rel=0.02)


def test_overload_stop_post_missing_file(tmp_path):
    result = run_post("overload_stop_post", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
