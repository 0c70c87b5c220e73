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


def failed_post(name, folder):
    """Runs a post that must fail, print no figure, and returns its result for the reason."""
    result = run_post(name, folder)
    assert result.returncode != 0
    assert " = " not in result.stdout
    return result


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


# settling, from a synthetic waveform that follows the deck's schedule
# Channel 0 sits at -1 V and channel 1 at +1 V (2.6 V in its overloaded slot). The output decays
# to zero with 40 ns after each slot.

SETTLING_SLOTS = [(0, 1060, 3260), (1, 3300, 5500), (0, 5540, 7740), (1, 7780, 7940), (0, 8000, 8520),
                  (1, 8560, 10720), (0, 10840, 11360), (1, 11400, 11560), (0, 11840, 12360), (1, 12400, 12560),
                  (0, 13200, 13720), (1, 13760, 13920), (0, 15960, 16480), (1, 16520, 16720), (0, 17120, 17640),
                  (1, 17680, 17920), (0, 18120, None)]
# The full-scale steps start 40 ns into the decay of the slot before, so a fraction (1 + 1/e)/2 of the
# step is left to settle.
STEP_LEFT = 1000 * (1 + math.exp(-1)) / 2
RESTART_NAMES = ["restart_20ns", "overload_80ns", "restart_240ns", "restart_600ns", "restart_2us", "empty_mask",
                 "settle_10mhz"]


def settling_waveform(taus=None, slots=SETTLING_SLOTS):
    """taus maps the index of a slot in slots to its time constant; every other slot takes 16 ns."""
    taus = taus or {}
    t = np.arange(0, 18700.5, 1.0) * 1e-9
    enables = {0: np.zeros_like(t), 1: np.zeros_like(t)}
    events = []
    for index, (channel, on, off) in enumerate(slots):
        end = t[-1] + 1e-9 if off is None else off * 1e-9
        enables[channel][(t >= on * 1e-9) & (t < end)] = 3.3
        level = -1.0 if channel == 0 else (2.6 if on == 8560 else 1.0)
        events.append((on * 1e-9, level, taus.get(index, 16e-9)))
        if off is not None:
            events.append((off * 1e-9, 0.0, 40e-9))
    vout = np.zeros_like(t)
    for index, (start, level, tau) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else t[-1] + 1e-9
        segment = (t >= start) & (t < stop)
        begin = vout[t < start][-1]
        vout[segment] = level + (begin - level) * np.exp(-(t[segment] - start) / tau)
    return {"time": t, "vout": vout, "en0": enables[0], "en1": enables[1]}


def settling_figures(tmp_path, data):
    write_table(tmp_path / "settling.txt", data)
    result = run_post("settling_post", tmp_path)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_settling_post_known(tmp_path):
    values = settling_figures(tmp_path, settling_waveform({0: 10e-9, 1: 20e-9, 2: 8e-9, 6: 30e-9}))
    assert values["settle_idle_ns"] == pytest.approx(10 * math.log(1000), rel=0.02)
    assert values["settle_rise_ns"] == pytest.approx(20 * math.log(STEP_LEFT), rel=0.02)
    assert values["settle_fall_ns"] == pytest.approx(8 * math.log(STEP_LEFT), rel=0.02)
    assert values["settle_ns"] == pytest.approx(values["settle_rise_ns"])
    assert values["step_v"] == pytest.approx(2.0, rel=1e-3)
    assert values["overload_80ns_ns"] == pytest.approx(30 * math.log(1000), rel=0.02)
    assert values["restart_ns"] == pytest.approx(values["overload_80ns_ns"])
    for name in RESTART_NAMES:
        if name != "overload_80ns":
            assert values[f"{name}_ns"] == pytest.approx(16 * math.log(1000), rel=0.02)


def test_settling_post_worst_in_both_orders(tmp_path):
    values = settling_figures(tmp_path, settling_waveform({1: 8e-9, 2: 20e-9}))
    assert values["settle_ns"] == pytest.approx(20 * math.log(STEP_LEFT), rel=0.02)
    assert values["settle_ns"] == pytest.approx(values["settle_fall_ns"])


def test_settling_post_restart_worst_in_both_orders(tmp_path):
    values = settling_figures(tmp_path, settling_waveform({12: 40e-9, 14: 25e-9}))
    assert values["restart_ns"] == pytest.approx(40 * math.log(1000), rel=0.02)
    assert values["restart_ns"] == pytest.approx(values["restart_2us_ns"])
    values = settling_figures(tmp_path, settling_waveform({12: 25e-9, 14: 40e-9}))
    assert values["restart_ns"] == pytest.approx(values["empty_mask_ns"])


def test_settling_post_slow_clock_kept_apart(tmp_path):
    values = settling_figures(tmp_path, settling_waveform({16: 30e-9}))
    assert values["settle_10mhz_ns"] == pytest.approx(30 * math.log(1000), rel=0.02)
    assert values["restart_ns"] == pytest.approx(16 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("slots, named", [
    ([slot for slot in SETTLING_SLOTS if slot[1] != 13200], "MeasureError"),
    (SETTLING_SLOTS[:-2] + [(1, 17680, 18080), (0, 18120, None)], "settle_10mhz"),
    (SETTLING_SLOTS[:5] + [(1, 8560, 10780), (0, 10840, 11360)] + SETTLING_SLOTS[7:], "overload_80ns"),
], ids=["missing_edge", "clock_not_slowed", "stop_too_short"])
def test_settling_post_schedule_broken(tmp_path, slots, named):
    write_table(tmp_path / "settling.txt", settling_waveform(slots=slots))
    result = failed_post("settling_post", tmp_path)
    assert named in result.stderr


def test_settling_post_never_settles(tmp_path):
    write_table(tmp_path / "settling.txt", settling_waveform({12: 200e-9}))
    result = failed_post("settling_post", tmp_path)
    assert "restart_2us" in result.stderr


def test_settling_post_missing_edge(tmp_path):
    data = settling_waveform()
    data["en1"][:] = 0
    write_table(tmp_path / "settling.txt", data)
    failed_post("settling_post", tmp_path)


def test_settling_post_missing_file(tmp_path):
    failed_post("settling_post", tmp_path)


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
    result = failed_post("overload_stop_post", tmp_path)
    assert named in result.stderr


def test_overload_stop_post_slow_tail(tmp_path):
    # the final value comes 2.19 us after the edge, where a 400 ns tail still leaves 0.42%
    write_table(tmp_path / "overload_stop.txt", overload_stop_waveform([16e-9, 400e-9, 16e-9]))
    values = figures(run_post("overload_stop_post", tmp_path).stdout)
    left = math.exp(-2190 / 400)
    assert values["settle_ns"] == pytest.approx(400 * math.log(1 / (left + 1e-3 * (1 - left))), rel=0.02)


def test_overload_stop_post_missing_file(tmp_path):
    failed_post("overload_stop_post", tmp_path)


# input charge, from pulses of known charge at the deck's edges

CHARGE_EDGES = {3: (1.001e-6, 2.201e-6), 4: (3.401e-6, 4.601e-6)}
CHARGES_FC = {("inp", 3): (27.0, -31.0), ("inn", 3): (30.0, -34.0),
              ("inp", 4): (11.0, -12.0), ("inn", 4): (45.0, -44.0)}


def charge_pulse(t, edge, charge, fast=1e-9, slow=5e-9):
    """Current that starts at edge and carries charge, rising with fast and falling with slow."""
    after = np.clip(t - edge, 0, None)
    return charge / (slow - fast) * (np.exp(-after / slow) - np.exp(-after / fast))


def charge_waveform(slow_tail=None, stop=5.8e-6):
    edges = [edge for pair in CHARGE_EDGES.values() for edge in pair]
    fine = [np.arange(edge - 30e-9, edge + 200e-9, 0.05e-9) for edge in edges]
    t = np.unique(np.round(np.concatenate([np.arange(0, stop, 5e-9), *fine, [stop]]), 13))
    t = t[t <= stop]
    columns = {"time": t}
    for (side, channel), (rise, fall) in CHARGES_FC.items():
        current = (charge_pulse(t, CHARGE_EDGES[channel][0], rise * 1e-15)
                   + charge_pulse(t, CHARGE_EDGES[channel][1], fall * 1e-15))
        if slow_tail == (side, channel):
            current += charge_pulse(t, CHARGE_EDGES[channel][0], 5e-15, fast=1e-9, slow=0.5e-6)
        columns[f"{side}{channel}"] = current
    for channel, (on, off) in CHARGE_EDGES.items():
        columns[f"en{channel}"] = np.interp(t, [0, on - 0.5e-9, on + 0.5e-9, off - 0.5e-9, off + 0.5e-9, 1],
                                            [0, 0, 3.3, 3.3, 0, 0])
    return columns


def test_input_charge_post_known(tmp_path):
    write_table(tmp_path / "input_charge.txt", charge_waveform())
    result = run_post("input_charge_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for (side, channel), (rise, fall) in CHARGES_FC.items():
        case = "zero" if channel == 3 else "full"
        assert values[f"charge_rise_{side}_{case}_fc"] == pytest.approx(rise, rel=1e-3)
        assert values[f"charge_fall_{side}_{case}_fc"] == pytest.approx(fall, rel=1e-3)
    assert values["charge_tail_fc"] < 1e-3
    assert values["charge_net_fc"] == pytest.approx(4.0, rel=1e-3)
    peak = 45e-15 / 4e-9 * (np.exp(-math.log(5) / 4) - np.exp(-5 * math.log(5) / 4))
    assert values["peak_current_ua"] == pytest.approx(peak * 1e6, rel=1e-3)


@pytest.mark.parametrize("slow_tail", [("inp", 3), ("inn", 4)])
def test_input_charge_post_tail_on_any_input(tmp_path, slow_tail):
    write_table(tmp_path / "input_charge.txt", charge_waveform(slow_tail))
    values = figures(run_post("input_charge_post", tmp_path).stdout)
    assert values["charge_tail_fc"] == pytest.approx(5 * (math.exp(-1) - math.exp(-2)), rel=0.01)


def test_input_charge_post_missing_edge(tmp_path):
    data = charge_waveform()
    data["en4"][:] = 0
    write_table(tmp_path / "input_charge.txt", data)
    failed_post("input_charge_post", tmp_path)


def test_input_charge_post_run_too_short(tmp_path):
    write_table(tmp_path / "input_charge.txt", charge_waveform(stop=5.4e-6))
    result = failed_post("input_charge_post", tmp_path)
    assert "leaves the run" in result.stderr


def test_input_charge_post_missing_file(tmp_path):
    failed_post("input_charge_post", tmp_path)


# noise operating point

NOISE_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
input_uvrms = 1.1336895851e+01
"""


def test_noise_post_dc_search(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    result = run_post("noise_post", tmp_path)
    assert result.returncode == 0, result.stderr


def test_noise_post_transient_start(tmp_path):
    log = NOISE_LOG.replace("Note: Source stepping completed",
                            "Warning: source stepping failed\nNote: Transient op started\n"
                            "Note: Transient op finished successfully")
    (tmp_path / "run.log").write_text(log)
    result = run_post("noise_post", tmp_path)
    assert result.returncode != 0
    assert "transient start" in result.stderr


def test_noise_post_no_figure(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("input_uvrms = 1.1336895851e+01\n", ""))
    assert run_post("noise_post", tmp_path).returncode != 0


def test_noise_post_missing_log(tmp_path):
    assert run_post("noise_post", tmp_path).returncode != 0


# acquisition, from a known recovery after the reconnection

def acquisition_waveform(tau=10e-9, late=0.0):
    t = np.round(np.arange(0, 1150.05e-9, 0.1e-9), 13)
    track = np.interp(t, [0, 450e-9, 450.1e-9, 850e-9, 850.1e-9, 1], [1, 1, 0, 0, 1, 1])
    en4 = np.interp(t, [0, 510e-9, 510.1e-9, 1], [0, 0, 3.3, 3.3])
    channel = np.where(t < 510e-9, -1.0, 1.0 - 2.0 * np.exp(-np.clip(t - 510e-9, 0, None) / (tau + late)))
    after = np.clip(t - 850.1e-9, 0, None)
    vout = np.where(t < 850.1e-9, channel, 1.0 - 2.0 * np.exp(-after / tau))
    vhold = np.where(t < 450e-9, vout, np.where(t < 850.1e-9, -1.0, vout))
    return {"time": t, "vout": vout, "vhold": vhold, "track": track, "en4": en4}


def test_acquisition_post_known(tmp_path):
    write_table(tmp_path / "acquisition.txt", acquisition_waveform())
    result = run_post("acquisition_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["acquisition_ns"] == pytest.approx(0.1 + 10 * math.log(1000), abs=0.05)
    assert values["span_v"] == pytest.approx(2.0, rel=1e-4)
    assert values["channel_on_ns"] == pytest.approx(340, abs=0.1)


def test_acquisition_post_channel_not_settled(tmp_path):
    write_table(tmp_path / "acquisition.txt", acquisition_waveform(late=40e-9))
    result = failed_post("acquisition_post", tmp_path)
    assert "has not settled" in result.stderr


def test_acquisition_post_missing_file(tmp_path):
    failed_post("acquisition_post", tmp_path)


# VM under load, from a known impedance and known shifts

VM_IMPEDANCE = 76e3
VM_CORNER = 200e3


def vm_sweep(path, currents, gain_curvature):
    rows = {"i-sweep": [], "vout": [], "vcm": [], "vmid": []}
    for level in (-0.2, 0.0, 0.2):
        vmid = 1.65 + VM_IMPEDANCE * currents
        rows["i-sweep"].append(currents)
        rows["vout"].append(5.0 * (1 - gain_curvature * (currents / 1e-6) ** 2) * level)
        rows["vcm"].append(vmid + 0.01)
        rows["vmid"].append(vmid)
    write_table(path, {name: np.concatenate(value) for name, value in rows.items()})


def vm_folder(folder, gain_curvature=1e-3):
    frequency = 10 ** np.arange(0, 8.05, 0.1)
    write_table(folder / "vm_impedance.txt",
                {"frequency": frequency, "zvm": VM_IMPEDANCE / np.sqrt(1 + (frequency / VM_CORNER) ** 2)})
    for name, step, stop in (("fine", 2e-9, 100e-9), ("coarse", 50e-9, 4e-6)):
        steps = np.arange(round(stop / step) + 1)
        vm_sweep(folder / f"vm_load_{name}_in.txt", steps * step, gain_curvature)
        vm_sweep(folder / f"vm_load_{name}_out.txt", -steps * step, gain_curvature)
    (folder / "run.log").write_text("vm_op = 1.65\n")


def test_vm_load_post_known(tmp_path):
    vm_folder(tmp_path)
    result = run_post("vm_load_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zvm_kohm"] == pytest.approx(76, rel=1e-4)
    assert values["zvm_dc_kohm"] == pytest.approx(76, rel=1e-4)
    assert values["zvm_corner_khz"] == pytest.approx(200, rel=0.02)
    assert values["cm_limit_in_na"] == pytest.approx(1.65e-3 / 76e3 * 1e9, rel=1e-4)
    assert values["cm_limit_out_na"] == pytest.approx(1.65e-3 / 76e3 * 1e9, rel=1e-4)
    assert values["gain_limit_in_ua"] == pytest.approx(1.0, rel=0.01)
    assert values["gain_limit_out_ua"] == pytest.approx(1.0, rel=0.01)
    assert values["load_limit_na"] == values["cm_limit_in_na"]


def test_vm_load_post_gain_never_moves(tmp_path):
    vm_folder(tmp_path, gain_curvature=0)
    result = failed_post("vm_load_post", tmp_path)
    assert "gain moves" in result.stderr


def test_vm_load_post_transient_start(tmp_path):
    vm_folder(tmp_path)
    (tmp_path / "run.log").write_text("Note: Transient op started\nvm_op = 1.65\n")
    failed_post("vm_load_post", tmp_path)


# wide-band noise, from a single pole on a white floor

NOISE_FLOOR = 27e-9
NOISE_POLE = 5e6


def noise_folder(folder, pole=NOISE_POLE):
    frequency = 100 * 10 ** (np.arange(141) / 20)
    output = 5 * NOISE_FLOOR / np.sqrt(1 + (frequency / pole) ** 2)
    write_table(folder / "noise_wide.txt", {"frequency": frequency, "onoise_spectrum": output,
                                            "inoise_spectrum": np.full_like(frequency, NOISE_FLOOR)})
    power = (5 * NOISE_FLOOR) ** 2 * pole * (math.atan(1e9 / pole) - math.atan(100 / pole))
    (folder / "run.log").write_text(f"output_uvrms = {math.sqrt(power) * 1e6:.10e}\n")
    return math.sqrt(power) / 5


def test_noise_wide_post_known(tmp_path):
    wide = noise_folder(tmp_path)
    result = run_post("noise_wide_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wide_uvrms"] == pytest.approx(wide * 1e6, rel=1e-4)
    assert values["band_uvrms"] == pytest.approx(NOISE_FLOOR * math.sqrt(9900) * 1e6, rel=1e-3)
    assert values["floor_nv"] == pytest.approx(27, rel=1e-4)
    assert values["noise_bandwidth_mhz"] == pytest.approx(5 * (math.atan(200) - math.atan(2e-5)), rel=0.01)
    assert values["lsb12_rms"] == pytest.approx(wide * 4096 / 0.4, rel=1e-3)
    assert values["bits16"] == pytest.approx(math.log2(0.4 / math.sqrt(12 * wide ** 2 + (0.4 / 65536) ** 2)),
                                             rel=1e-3)


def test_noise_wide_post_band_not_closed(tmp_path):
    noise_folder(tmp_path, pole=50e6)
    result = failed_post("noise_wide_post", tmp_path)
    assert "died out" in result.stderr


def test_noise_wide_post_transient_start(tmp_path):
    noise_folder(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + log)
    failed_post("noise_wide_post", tmp_path)


# power-down

def powerdown_table(tail=1.7e-6, enabled_early=()):
    """A synthetic powerdown run: asleep until 8 us, then every line and the output rise with one pole."""
    t = np.linspace(0, 22e-6, 4401)
    awake = t >= 8e-6
    rise = np.where(awake, 1 - np.exp(-(t - 8e-6) / tail), 0.0)
    columns = {"time": t, "vl": 0.85 * rise, "vh": 3.3 - 0.96 * rise, "vht": 3.3 - 1.0 * rise,
               "pdh": np.where(awake, 0.0, 3.3), "vm": 1.65 * rise, "outp": 2.15 * rise, "outn": 1.15 * rise,
               "ibias": np.full_like(t, 0.88), "idd": np.where(awake, 1.24e-3, 3e-9), "iddd": np.full_like(t, 1e-11)}
    for index in range(8):
        columns[f"en{index}"] = np.where(awake if index in enabled_early or index == 0 else t < 0, 3.3, 0.0)
        if index in enabled_early:
            columns[f"en{index}"] = np.where(t > 4.2e-6, 3.3, 0.0)
    return columns


def test_powerdown_final_value_of_a_slow_tail():
    post = load("powerdown_post")
    t = np.linspace(0, 22e-6, 2201)
    v = 2.0 + 0.3 * np.exp(-t / 1.7e-6)
    assert post.final_value(t, v) == pytest.approx(2.0, abs=1e-6)
    assert post.final_value(t, np.full_like(t, 1.5)) == 1.5


def test_powerdown_post_known(tmp_path):
    write_table(tmp_path / "powerdown.txt", powerdown_table())
    result = run_post("powerdown_post", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["standby_ua"] == pytest.approx(0.00301, rel=1e-3)
    # the output step settles to 0.1% after ln(1000) time constants, read against the extrapolated end
    assert found["wakeup_us"] == pytest.approx(1.7 * math.log(1000), rel=0.01)
    assert found["enables_high"] == 0


def test_powerdown_post_counts_only_enables_the_deck_left_alone(tmp_path):
    write_table(tmp_path / "powerdown_cycle.txt", powerdown_table(enabled_early=(0,)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    script = os.path.join(ROOT, "benches", "powerdown_post.py")
    counted = subprocess.run([sys.executable, script, "powerdown_cycle.txt"], env=environment,
                             capture_output=True, text=True)
    excluded = subprocess.run([sys.executable, script, "powerdown_cycle.txt", "0"], env=environment,
                              capture_output=True, text=True)
    assert figures(counted.stdout)["enables_high"] == 1
    assert figures(excluded.stdout)["enables_high"] == 0


def test_powerdown_post_awake_in_power_down(tmp_path):
    columns = powerdown_table()
    columns["pdh"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "powerdown.txt", columns)
    failed_post("powerdown_post", tmp_path)


def test_powerdown_post_still_moving_at_the_end(tmp_path):
    write_table(tmp_path / "powerdown.txt", powerdown_table(tail=20e-6))
    failed_post("powerdown_post", tmp_path)
