import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# line fit and nonlinearity

def test_fit_line_known():
    x = np.linspace(-0.2, 0.2, 41)
    slope, intercept = measure.fit_line(x, 5 * x + 0.01)
    assert slope == pytest.approx(5, rel=1e-12)
    assert intercept == pytest.approx(0.01, abs=1e-12)


def test_nonlinearity_cubic():
    # y = x + a x^3 over [-1, 1]: best line slope 1 + 0.6 a, peak residual 0.4 a at the ends
    x = np.linspace(-1, 1, 2001)
    a = 0.05
    expected = 0.4 * a / (2 * (1 + 0.6 * a)) * 100
    assert measure.nonlinearity_pct(x, x + a * x ** 3) == pytest.approx(expected, rel=2e-3)


def test_nonlinearity_sign_and_order():
    x = np.linspace(-0.2, 0.2, 81)
    y = -5 * x + 2 * x ** 3
    assert measure.nonlinearity_pct(x, y) == pytest.approx(measure.nonlinearity_pct(x[::-1], y[::-1]))
    assert measure.nonlinearity_pct(x, y) == pytest.approx(measure.nonlinearity_pct(x, -y))


def test_nonlinearity_straight_line_is_zero():
    x = np.linspace(-0.2, 0.2, 11)
    assert measure.nonlinearity_pct(x, 3 * x - 1) < 1e-9


def test_nonlinearity_single_spike():
    x = np.linspace(0, 1, 101)
    y = x.copy()
    y[50] += 0.01
    value = measure.nonlinearity_pct(x, y)
    assert 0.9 < value < 1.0


def test_fit_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.fit_line([1.0], [2.0])
    with pytest.raises(measure.MeasureError):
        measure.fit_line([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct([0.0, 1.0, float("nan")], [0.0, 1.0, 2.0])


# gain and offset

def test_gain_offset_known():
    vin = np.array([-0.15, 0.0, 0.15])
    gain, offset = measure.gain_offset(vin, 5.0 * (vin - 0.002))
    assert gain == pytest.approx(5.0)
    assert offset == pytest.approx(0.002)


def test_gain_offset_negative_offset_sign():
    vin = np.array([-0.15, 0.0, 0.15])
    _, offset = measure.gain_offset(vin, 4.0 * (vin + 0.003))
    assert offset == pytest.approx(-0.003)


# settling

def exponential_step(initial, final, tau, start, stop=2e-6, points=20001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, v


def test_settling_exponential():
    t, v = exponential_step(-1.0, 1.0, 16e-9, 100e-9)
    expected = 16e-9 * math.log(1000)
    assert measure.settling_time(t, v, 100e-9, 1.0, -1.0, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_falling_step():
    t, v = exponential_step(1.0, -1.0, 16e-9, 100e-9)
    expected = 16e-9 * math.log(1000)
    assert measure.settling_time(t, v, 100e-9, -1.0, 1.0, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_given_edge():
    t, v = exponential_step(-1.0, 1.0, 16e-9, 100e-9)
    late = measure.settling_time(t, v, 50e-9, 1.0, -1.0, 1e-3)
    assert late == pytest.approx(50e-9 + 16e-9 * math.log(1000), rel=1e-3)


def test_settling_takes_the_last_exit():
    t, v = exponential_step(-1.0, 1.0, 10e-9, 0.0)
    glitch = (t > 500e-9) & (t < 510e-9)
    v = v + np.where(glitch, 0.01, 0.0)
    assert measure.settling_time(t, v, 0.0, 1.0, -1.0, 1e-3) == pytest.approx(510e-9, abs=1e-9)


def test_settling_stops_at_the_given_time():
    t, v = exponential_step(-1.0, 1.0, 16e-9, 100e-9)
    v = np.where(t > 1.5e-6, -1.0, v)
    expected = 16e-9 * math.log(1000)
    assert measure.settling_time(t, v, 100e-9, 1.0, -1.0, 1e-3, stop=1.4e-6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, 100e-9, 1.0, -1.0, 1e-3)


def test_settling_never_settles():
    t, v = exponential_step(-1.0, 1.0, 1e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, 0.0, 1.0, -1.0, 1e-3)


def test_edge_time():
    t = np.linspace(0, 10e-9, 11)
    v = np.clip((t - 4e-9) / 2e-9, 0, 1) * 3.3
    assert measure.edge_time(t, v, 1.65) == pytest.approx(5e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_time(t, v, 1.65, rising=False)



def test_edge_times_every_crossing():
    sample = np.arange(101)
    t = sample * 1e-9
    v = np.where((sample // 20) % 2 == 1, 3.3, 0.0)
    rising = measure.edge_times(t, v, 1.65)
    falling = measure.edge_times(t, v, 1.65, rising=False)
    assert rising == pytest.approx([19.5e-9, 59.5e-9, 99.5e-9])
    assert falling == pytest.approx([39.5e-9, 79.5e-9])
    assert len(measure.edge_times(t, np.zeros_like(t), 1.65)) == 0

# matching estimators

def test_gain_sigma_known():
    gains = np.array([5.0, 5.1, 4.9, 5.0, 5.05, 4.95, 5.02, 4.98])
    expected = np.std(gains, ddof=1) / gains.mean() * 100 / 0.9650
    assert measure.gain_sigma_pct(gains) == pytest.approx(expected)
    assert measure.gain_sigma_pct(gains[::-1]) == pytest.approx(expected)
    assert measure.gain_sigma_pct(-gains) == pytest.approx(expected)


def test_gain_sigma_uses_n_minus_one():
    gains = np.array([1.0, -1.0] * 4) * 0.01 + 1.0
    assert measure.gain_sigma_pct(gains) == pytest.approx(math.sqrt(8 / 7) / 0.9650)


def test_offset_sigma_about_zero():
    offsets = np.full(8, 0.002)
    assert measure.offset_sigma_mv(offsets) == pytest.approx(2.0 / 0.9693)
    assert measure.offset_sigma_mv(-offsets) == pytest.approx(2.0 / 0.9693)


def test_estimators_need_eight():
    with pytest.raises(measure.MeasureError):
        measure.gain_sigma_pct([1.0] * 7)
    with pytest.raises(measure.MeasureError):
        measure.offset_sigma_mv([0.0] * 9)


def test_worst_both_orders():
    assert measure.worst([3.0, 7.0]) == 7.0
    assert measure.worst([7.0, 3.0]) == 7.0


# tables and post scripts

def test_read_table_case():
    data = measure.read_table(os.path.join(CASES, "linearity_good.txt"))
    assert set(data) == {"v-sweep", "vout"}
    assert len(data["vout"]) == 81


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_empty.txt"])
def test_read_table_rejects(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=environment,
                          capture_output=True, text=True)


def test_linearity_post_known(tmp_path):
    x = np.linspace(-0.2, 0.2, 81)
    y = 5 * x + 30 * x ** 3
    with open(tmp_path / "linearity.txt", "w") as handle:
        handle.write("v-sweep vout\n")
        for a, b in zip(x, y):
            handle.write(f"{a:.9e} {b:.9e}\n")
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0
    expected = measure.nonlinearity_pct(x, y)
    assert f"nonlinearity_pct = {expected:.5g}" in result.stdout


def test_linearity_post_missing(tmp_path):
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert "nonlinearity_pct" not in result.stdout


def test_linearity_post_garbled(tmp_path):
    (tmp_path / "linearity.txt").write_text(open(os.path.join(CASES, "table_garbled.txt")).read())
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert "nonlinearity_pct" not in result.stdout


def test_step_settling_known():
    t, v = exponential_step(-1.0, 1.0, 16e-9, 100e-9, stop=2.5e-6)
    settle, step = measure.step_settling(t, v, 100e-9, 99e-9, 2.4e-6, 1e-3, 2e-6)
    assert settle == pytest.approx(16e-9 * math.log(1000), rel=1e-3)
    assert step == pytest.approx(2.0, rel=1e-6)


def test_step_settling_final_too_soon():
    t, v = exponential_step(-1.0, 1.0, 16e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(t, v, 100e-9, 99e-9, 1.5e-6, 1e-3, 2e-6)


# integral

def test_integral_exponential():
    t = np.linspace(0, 5e-6, 50001)
    y = 2e-6 * np.exp(-t / 0.5e-6)
    assert measure.integral(t, y, 0, 5e-6) == pytest.approx(1e-12 * (1 - math.exp(-10)), rel=1e-5)


def test_integral_interpolates_both_ends():
    t = np.linspace(0, 1, 11)
    assert measure.integral(t, 3 * t, 0.25, 0.75) == pytest.approx(0.75)
    assert measure.integral(t, -3 * t, 0.25, 0.75) == pytest.approx(-0.75)


def test_integral_rejects_bad_interval():
    t = np.linspace(0, 1, 11)
    for start, stop in ((-0.1, 0.5), (0.5, 1.1), (0.6, 0.4)):
        with pytest.raises(measure.MeasureError):
            measure.integral(t, t, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.integral(t[::-1], t, 0.2, 0.4)
