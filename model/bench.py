"""Model bench: block simulations, the fitted channel model, and the whole circuit to judge it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.channel import CHANNELS, BiasLine, Channel, ModelError, save_parameters  # noqa: E402
from model.fit import (fit_line_kicks, fit_noise, fit_transconductance, fit_transimpedance,  # noqa: E402
                       integrated_noise, settling_constant)
from model.measure import MeasureError, fit_line, read_table  # noqa: E402

STEP_EDGE = 200.5e-9
NOISE_CHANNEL = 3
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small)", re.IGNORECASE)

# slots of benches/model_bias.sp, channels 0 to 7 and then channel 0 again
SCAN_START = 100e-9
SCAN_SLOT = 320e-9
SCAN_DWELL = 280e-9
SCAN_SLOTS = 9

# line offset and input of the sensitivity sweeps in benches/model_array.sp
LINE_SHIFT = 1e-3
LINE_INPUT = 0.175


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_deck(name, work, header, netlist):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines(keepends=True)
    deck = [lines[0], f".include {header}\n", f".include {netlist}\n"] + lines[1:]
    path = work / f"{name}.sp"
    path.write_text("".join(deck))
    return path


def simulate(decks):
    """Runs the decks side by side, one ngspice thread each, and checks every log."""
    runs = []
    for deck in decks:
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            runs.append((deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=handle,
                                                     stderr=subprocess.STDOUT)))
    try:
        for deck, log, process in runs:
            if process.wait() != 0:
                raise BenchError(f"ngspice stopped with {process.returncode} on {deck.name} (see {log})")
            for line in log.read_text(errors="replace").splitlines():
                if ERROR_LINE.match(line):
                    raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    finally:
        for _, _, process in runs:
            if process.poll() is None:
                process.kill()


def columns(path):
    """Scale and the first vector of a wrdata file."""
    table = read_table(path)
    names = list(table)
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector besides the scale")
    return table[names[0]], table[names[1]]


def channel_parameters(work):
    """The eight channels fitted from the array, the TIA, the step and the noise runs."""
    current, tia_out = columns(work / "model_tia_dc.txt")
    transimpedance = fit_transimpedance(current, tia_out)

    fits = [fit_transconductance(*columns(work / f"model_array_{index}.txt")) for index in range(CHANNELS)]

    time, step = columns(work / "model_step.txt")
    tau = settling_constant(time, step, STEP_EDGE)

    frequency, channel_density = columns(work / "model_noise.txt")
    tia_frequency, tia_density = columns(work / "model_tia_noise.txt")
    if not np.allclose(frequency, tia_frequency):
        raise MeasureError("the channel and TIA noise runs use different frequencies")

    channels = []
    for gm, offset, cubic in fits:
        # Each TIA adds its own input noise current, referred to the input through the channel's gm.
        density = np.sqrt(channel_density ** 2 + 2 * (tia_density / gm) ** 2)
        white, corner = fit_noise(frequency, density)
        channels.append(Channel(gain=gm * transimpedance, offset=offset, cubic=cubic * transimpedance,
                                tau=tau, noise_white=white, noise_corner=corner))
    input_density = np.sqrt(channel_density ** 2 + 2 * (tia_density / fits[NOISE_CHANNEL][0]) ** 2)
    return channels, transimpedance, frequency, input_density


def line_sensitivity(work, source):
    """Relative gain per volt on a line, from channel 0 at +-175 mV with the line 1 mV low, as built
    and 1 mV high (rows in that order, the input inside)."""
    _, current = columns(work / f"model_array_{source}.txt")
    if len(current) != 6:
        raise MeasureError(f"model_array_{source}.txt: 6 points expected, got {len(current)}")
    low, built, high = (current[1::2] - current[0::2]) / (2 * LINE_INPUT)
    if built <= 0:
        raise MeasureError(f"model_array_{source}.txt: no gain")
    return float((high - low) / (2 * LINE_SHIFT * built))


def bias_lines(work):
    """VL and VH fitted from the scan through the array, each with its gain sensitivity."""
    table = read_table(work / "model_bias.txt")
    time = table["time"]
    rises = SCAN_START + SCAN_SLOT * np.arange(SCAN_SLOTS)
    falls = rises + SCAN_DWELL
    # The fall before a rise is too close to it to be told apart, so each change is one kick at the
    # rise. The last fall, into idle, is fitted too but not kept.
    events = np.append(rises, falls[-1])
    lines, residues = [], {}
    for name, vector, source in (("VL", "line_low", "vlow"), ("VH", "line_high", "vhigh")):
        tau, kicks, residue = fit_line_kicks(time, table[vector], events, np.concatenate([rises, falls]))
        change = (kicks[CHANNELS],) + tuple(kicks[1:CHANNELS])
        lines.append(BiasLine(name=name, tau=tau, sensitivity=line_sensitivity(work, source),
                              start=float(kicks[0]), change=tuple(float(kick) for kick in change)))
        residues[name] = residue
    return lines, residues


def compare(work, channels):
    """Model and whole-circuit gains, channel by channel."""
    rows = []
    for index, channel in enumerate(channels):
        x, vout = columns(work / f"model_whole_{index}.txt")
        # gains as the rows define them, the slopes of the least-squares lines
        circuit = fit_line(x, vout)[0]
        model = fit_line(x, channel.static(x))[0]
        rows.append((index, model, circuit, abs(model / circuit - 1) * 100))
    return rows


def report(work, corner, channels, bias, residues, transimpedance, rows, noise_uvrms):
    lines = [f"model bench at {corner}", f"transimpedance {transimpedance / 1e3:.4f} kOhm", "",
             "channel  G model (V/V)  G circuit (V/V)  error (%)  Vos (mV)  a3 (V/V^3)  tau (ns)  "
             "white (nV/rtHz)  corner (Hz)"]
    for (index, model, circuit, error), channel in zip(rows, channels):
        lines.append(f"{index:7d}  {model:13.5f}  {circuit:15.5f}  {error:9.4f}  {channel.offset * 1e3:8.4f}  "
                     f"{channel.cubic:10.4f}  {channel.tau * 1e9:8.3f}  {channel.noise_white * 1e9:15.2f}  "
                     f"{channel.noise_corner:11.1f}")
    lines += ["", f"model input noise 100 Hz to 10 kHz, channel {NOISE_CHANNEL}: {noise_uvrms:.3f} uVrms", "",
              "line  tau (ns)  sensitivity (1/V)  start (uV)  change into channel 0 to 7 (uV)  fit rms (uV)"]
    for line in bias:
        changes = " ".join(f"{kick * 1e6:7.2f}" for kick in line.change)
        lines.append(f"{line.name:4s}  {line.tau * 1e9:8.1f}  {line.sensitivity:17.4f}  {line.start * 1e6:10.2f}  "
                     f"{changes}  {residues[line.name] * 1e6:12.3f}")
    (work / "model_report.txt").write_text("\n".join(lines) + "\n")


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    simulate([write_deck(name, work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
              for name in ("model_whole", "model_bias", "model_step", "model_array", "model_tia", "model_noise")])

    channels, transimpedance, frequency, input_density = channel_parameters(work)
    lines, residues = bias_lines(work)
    save_parameters(work / "model_parameters.json", channels, lines, env["SIGNOFF_CORNER"],
                    "model/bench.py from the block runs in this folder")
    rows = compare(work, channels)
    band = (frequency >= 100 * (1 - 1e-9)) & (frequency <= 10e3 * (1 + 1e-9))
    noise_uvrms = integrated_noise(frequency[band], input_density[band]) * 1e6
    report(work, env["SIGNOFF_CORNER"], channels, lines, residues, transimpedance, rows, noise_uvrms)

    print(f"gain_error_pct = {max(row[3] for row in rows):.5g}")
    print(f"gain_model_vv = {np.mean([row[1] for row in rows]):.6g}")
    print(f"gain_circuit_vv = {np.mean([row[2] for row in rows]):.6g}")
    print(f"tau_ns = {channels[0].tau * 1e9:.5g}")
    print(f"noise_white_nv = {channels[NOISE_CHANNEL].noise_white * 1e9:.5g}")
    print(f"noise_corner_hz = {channels[NOISE_CHANNEL].noise_corner:.5g}")
    print(f"noise_uvrms = {noise_uvrms:.5g}")
    for line, prefix in zip(lines, ("line_low", "line_high")):
        print(f"{prefix}_tau_ns = {line.tau * 1e9:.5g}")
        print(f"{prefix}_sensitivity_per_v = {line.sensitivity:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
