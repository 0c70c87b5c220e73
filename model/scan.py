#!/usr/bin/env python3
"""Long scan of eight synthetic tones through the channel model, with a record of its results and of the
model against transistor-level frames."""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.channel import CHANNELS, ModelError, load_parameters  # noqa: E402
from model.measure import MeasureError, edge_times, read_table  # noqa: E402

CLOCK_HZ = 50e6
DWELL_CYCLES = 14
GAP_CYCLES = 2

# tone cycles over the record, primes whose low harmonics land on no other tone
TONE_CYCLES = (11, 53, 101, 211, 503, 1009, 2003, 4007)
TONE_AMPLITUDES = (0.19, 0.17, 0.15, 0.13, 0.11, 0.09, 0.07, 0.05)
HARMONICS_CHECKED = 5

# the inputs of benches/scan.sp and benches/scan_frames.sp, channel 0 to 7
FRAME_INPUTS = (-0.175, 0.175, -0.125, 0.125, -0.075, 0.075, -0.025, 0.025)


@dataclass(frozen=True)
class Timing:
    clock_hz: float = CLOCK_HZ
    dwell: int = DWELL_CYCLES
    gap: int = GAP_CYCLES

    @property
    def slot(self):
        return (self.dwell + self.gap) / self.clock_hz

    @property
    def frame(self):
        return CHANNELS * self.slot

    @property
    def hold(self):
        """From the enable edge to the ADC's hold, which falls dwell - 1 cycles later."""
        return (self.dwell - 1) / self.clock_hz


@dataclass(frozen=True)
class Tone:
    cycles: int
    amplitude: float
    phase: float


def default_tones(rng):
    return [Tone(cycles, amplitude, float(rng.uniform(0, 2 * math.pi)))
            for cycles, amplitude in zip(TONE_CYCLES, TONE_AMPLITUDES)]


def check_tones(tones, frames):
    if len(tones) != CHANNELS:
        raise ModelError(f"{CHANNELS} tones are needed, got {len(tones)}")
    cycles = [tone.cycles for tone in tones]
    if len(set(cycles)) != CHANNELS or min(cycles) < 1 or max(cycles) * HARMONICS_CHECKED >= frames // 2:
        raise ModelError("tones must be distinct and their harmonics below half the frame rate")
    for tone in tones:
        if abs(tone.amplitude) > 0.2:
            raise ModelError("a tone leaves the 400 mV input range")
        for harmonic in range(2, HARMONICS_CHECKED + 1):
            if tone.cycles * harmonic in cycles:
                raise ModelError(f"harmonic {harmonic} of {tone.cycles} cycles lands on another tone")


def flicker_noise(rng, frames, frame_rate, white, corner):
    """Seeded noise of one-sided density white^2 corner / f at the frame rate."""
    if white == 0 or corner == 0:
        return np.zeros(frames)
    frequency = np.fft.rfftfreq(frames, 1 / frame_rate)
    density = np.zeros_like(frequency)
    density[1:] = white ** 2 * corner / frequency[1:]
    spectrum = np.sqrt(density * frame_rate * frames / 2) * (
        rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency))) / math.sqrt(2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, frames)


def input_noise(rng, channel, frames, timing):
    """Input-referred noise at each hold. The white floor reaches the channel's noise bandwidth and
    folds into every sample, while the 1/f part moves slowly from frame to frame."""
    if channel.tau == 0:
        white = np.zeros(frames)
    else:
        white = channel.noise_white * math.sqrt(channel.noise_bandwidth()) * rng.standard_normal(frames)
    return white + flicker_noise(rng, frames, 1 / timing.frame, channel.noise_white, channel.noise_corner)


def line_levels(line, frames, timing, running=False):
    """Deviation of a bias line at every hold of a scan, as a (frames, 8) array.

    At the nth hold v[n] = v[n-1] exp(-slot / tau) + kick[n] exp(-hold / tau), where every kick is
    the change into that sample's channel. A scan from idle starts at v[-1] = 0 with the start kick
    for its first sample. A running scan starts from the level that the frames repeat once the lines
    have settled into the scan, v[-1] = sum over c of change[c] exp(-hold / tau) r^(7 - c) / (1 - r^8)
    with r = exp(-slot / tau), so its record holds no start-up.
    """
    kicks = np.tile(np.asarray(line.change, float), frames)
    hold_decay, slot_decay = line.decay(timing.hold), line.decay(timing.slot)
    if running:
        powers = slot_decay ** np.arange(CHANNELS - 1, -1, -1)
        previous = hold_decay * np.dot(line.change, powers) / (1 - slot_decay ** CHANNELS)
    else:
        kicks[0] = line.start
        previous = 0.0
    levels, _ = lfilter([hold_decay], [1.0, -slot_decay], kicks, zi=[slot_decay * previous])
    return levels.reshape(frames, CHANNELS)


def line_factors(lines, frames, timing, running=False):
    """Gain factor 1 + sum of sensitivity v over the bias lines at every hold, as a (frames, 8) array."""
    factors = np.ones((frames, CHANNELS))
    for line in lines:
        factors += line.sensitivity * line_levels(line, frames, timing, running)
    return factors


def hold(channels, lines, driven, timing, running=False):
    """Held outputs of a scan for the inputs at every hold, as a (frames, 8) array.

    Each sample settles from the one held before it in the scan, whichever channel that was, towards
    its static output times the line factor. The first sample settles from zero.
    """
    targets = np.column_stack([channel.static(driven[:, index]) for index, channel in enumerate(channels)])
    targets = (targets * line_factors(lines, len(driven), timing, running)).tolist()
    keep = [channel.residue(timing.hold) for channel in channels]
    outputs = []
    previous = 0.0
    for row in targets:
        held = []
        for target, residue in zip(row, keep):
            previous = target + (previous - target) * residue
            held.append(previous)
        outputs.append(held)
    return np.array(outputs)


def scan(channels, lines, tones, frames, timing, rng=None):
    """Inputs and held outputs of every channel over a number of frames of a running scan, as
    (frames, 8) arrays.

    Without rng the scan is noiseless.
    """
    check_tones(tones, frames)
    record = frames * timing.frame
    start = np.arange(frames)[:, None] * timing.frame + np.arange(CHANNELS)[None, :] * timing.slot
    hold_times = start + timing.gap / timing.clock_hz + timing.hold
    inputs = np.column_stack([
        tone.amplitude * np.sin(2 * math.pi * tone.cycles / record * hold_times[:, index] + tone.phase)
        for index, tone in enumerate(tones)])

    driven = inputs.copy()
    if rng is not None:
        for index, channel in enumerate(channels):
            driven[:, index] += input_noise(rng, channel, frames, timing)

    return inputs, hold(channels, lines, driven, timing, running=True)


def analyse(outputs, tones, index, gain_reference):
    """Gain, SNDR (dB), worst spur (dBc) and crosstalk from the other tones (dB) of one channel."""
    record = outputs[:, index]
    frames = len(record)
    spectrum = np.abs(np.fft.rfft(record)) * 2 / frames
    spectrum[0] = 0
    own = tones[index]
    fundamental = spectrum[own.cycles]
    if fundamental == 0:
        raise ModelError(f"channel {index}: no output at its tone")
    rest = np.delete(spectrum, own.cycles)
    sndr = 10 * math.log10(fundamental ** 2 / np.sum(rest ** 2))
    spur = 20 * math.log10(np.max(rest) / fundamental)
    others = [20 * math.log10(max(spectrum[tone.cycles], 1e-30) / (abs(gain_reference) * abs(tone.amplitude)))
              for other, tone in enumerate(tones) if other != index]
    return {"gain": fundamental / abs(own.amplitude), "sndr_db": sndr, "spur_dbc": spur,
            "crosstalk_db": max(others)}


def circuit_frames(path):
    """Samples and line deviations of a transistor-level scan at the ADC's holds (the falling edges of
    the strobe), as (frames, 8) arrays in V. The lines are taken from their level at the start of the
    record, the idle operating point."""
    table = read_table(path)
    time, strobe = table["time"], table["strobe"]
    holds = edge_times(time, strobe, 0.5 * float(np.max(strobe)), rising=False)
    frames = len(holds) // CHANNELS
    if frames == 0:
        raise MeasureError(f"{path}: not one frame of holds")
    holds = holds[:frames * CHANNELS]

    def at_holds(vector):
        return np.interp(holds, time, vector).reshape(frames, CHANNELS)

    return {"output": at_holds(table["vout"]),
            "VL": at_holds(table["vl"] - table["vl"][0]),
            "VH": at_holds(table["vh"] - table["vh"][0])}


def frame_comparison(parameters, waveform, timing):
    """Table rows and the worst errors of the model against a transistor-level scan of FRAME_INPUTS."""
    corner, channels, lines = load_parameters(parameters)
    circuit = circuit_frames(waveform)
    frames = len(circuit["output"])
    driven = np.tile(np.asarray(FRAME_INPUTS), (frames, 1))
    with_lines = hold(channels, lines, driven, timing)
    without = hold(channels, [], driven, timing)
    levels = {line.name: line_levels(line, frames, timing) for line in lines}
    rows = []
    for frame in range(frames):
        for index in range(CHANNELS):
            sample = (frame, index)
            rows.append(
                f"| {frame * CHANNELS + index} | {index} | {FRAME_INPUTS[index] * 1e3:.0f} "
                f"| {circuit['output'][sample] * 1e3:.3f} "
                f"| {(without[sample] - circuit['output'][sample]) * 1e6:.1f} "
                f"| {(with_lines[sample] - circuit['output'][sample]) * 1e6:.1f} "
                f"| {circuit['VL'][sample] * 1e6:.0f} / {levels['VL'][sample] * 1e6:.0f} "
                f"| {circuit['VH'][sample] * 1e6:.0f} / {levels['VH'][sample] * 1e6:.0f} |")
    # The static fit's own gain error shows as a constant ratio of the error to the output, and what
    # is left beyond that ratio is the part of the scan that the model does not follow.
    output = circuit["output"].ravel()
    worst = {"drift": float(np.max(np.abs(circuit["output"][0] - circuit["output"][-1])))}
    for name, model in (("without", without), ("with", with_lines)):
        error = model.ravel() - output
        ratio = float(np.dot(error, output) / np.dot(output, output))
        worst[name] = (float(np.max(np.abs(error))), ratio, float(np.max(np.abs(error - ratio * output))))
    return corner, rows, worst


def lone_channel(positive, negative):
    """Largest part of the other channels' samples that follows channel 0's sign, from two scans with
    channel 0 alone at opposite inputs, in V and in dB below channel 0's own output."""
    first, second = circuit_frames(positive)["output"], circuit_frames(negative)["output"]
    if first.shape != second.shape:
        raise MeasureError("the two scans hold different numbers of frames")
    odd = (first - second) / 2
    others = float(np.max(np.abs(odd[:, 1:])))
    own = float(np.min(np.abs(odd[:, 0])))
    return others, 20 * math.log10(max(others, 1e-15) / own)


def write_record(path, command, lines):
    Path(path).write_text("\n".join([
        "# Long scan of the channel model",
        "",
        "Generated by model/scan.py. The command that made it:",
        "",
        "```",
        command,
        "```",
        "",
    ] + lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--seconds", type=float, default=1.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--record", help="Markdown file for the results")
    parser.add_argument("--frame", nargs=2, action="append", default=[], metavar=("PARAMETERS", "WAVEFORM"),
                        help="model parameters and a transistor-level scan of the same corner to compare")
    parser.add_argument("--lone", nargs=2, metavar=("POSITIVE", "NEGATIVE"),
                        help="transistor-level scans with channel 0 alone at opposite inputs")
    arguments = parser.parse_args(argv)
    command = "python3 model/scan.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    try:
        corner, channels, bias = load_parameters(arguments.parameters)
        timing = Timing()
        frames = int(math.ceil(arguments.seconds / timing.frame))
        rng = np.random.default_rng(arguments.seed)
        tones = default_tones(rng)
        # Spurs and crosstalk lie far below the noise floor, so they come from a noiseless pass
        _, quiet = scan(channels, bias, tones, frames, timing)
        _, noisy = scan(channels, bias, tones, frames, timing, rng)
        results = [analyse(quiet, tones, index, channels[index].gain) for index in range(CHANNELS)]
        with_noise = [analyse(noisy, tones, index, channels[index].gain) for index in range(CHANNELS)]
        shift = line_factors(bias, 1, timing, running=True)[0] - 1
        comparisons = [(parameters, waveform) + frame_comparison(parameters, waveform, timing)
                       for parameters, waveform in arguments.frame]
        lone = lone_channel(*arguments.lone) if arguments.lone else None
    except (ModelError, MeasureError, ValueError, OSError) as error:
        if arguments.record:
            write_record(arguments.record, command, [f"The scan failed: {error}"])
        print(f"scan: {error}", file=sys.stderr)
        return 1

    record = frames * timing.frame
    lines = [
        f"Parameters from {arguments.parameters} (corner {corner}). The record holds {frames} frames "
        f"({record:.4f} s) at dwell {timing.dwell} and a {timing.gap}-cycle gap at "
        f"{timing.clock_hz / 1e6:.0f} MHz, so each channel is sampled at {1 / timing.frame / 1e3:.4f} kHz, "
        f"{timing.hold * 1e9:.0f} ns after its enable edge. Noise seed {arguments.seed}.",
        "",
        "The gain, the worst spur and the crosstalk come from the scan without noise, and the SNDR from the",
        "same scan with the seeded noise. Crosstalk is the largest output at another channel's tone, relative",
        "to that tone times the channel's gain.",
        "",
        "The bias lines VL and VH carry a state from slot to slot that sets every channel's gain, and the",
        "last column gives that gain shift in the running scan, against a scan slow enough for the lines to",
        "settle between channels.",
        "",
        "| Channel | Tone (Hz) | Amplitude (mV) | Model G (V/V) | Gain from the scan (V/V) | SNDR with noise (dB) "
        "| Worst spur (dBc) | Crosstalk from the other seven (dB) | Gain shift from VL and VH (ppm) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for index, (tone, channel, result, noisy_result) in enumerate(zip(tones, channels, results, with_noise)):
        lines.append(f"| {index} | {tone.cycles / record:.3f} | {tone.amplitude * 1e3:.0f} | {channel.gain:.5f} "
                     f"| {result['gain']:.5f} | {noisy_result['sndr_db']:.1f} | {result['spur_dbc']:.1f} "
                     f"| {result['crosstalk_db']:.1f} | {shift[index] * 1e6:.0f} |")
    lines += ["", "Bias lines of the model:", "",
              "| Line | tau (ns) | Gain per volt on the line (1/V) | Kick of the first channel (uV) "
              "| Kick of the change into channel 0 to 7 (uV) |",
              "|---|---|---|---|---|"]
    for line in bias:
        lines.append(f"| {line.name} | {line.tau * 1e9:.0f} | {line.sensitivity:.3f} | {line.start * 1e6:.0f} "
                     f"| {', '.join(f'{kick * 1e6:.0f}' for kick in line.change)} |")
    for parameters, waveform, frame_corner, rows, worst in comparisons:
        lines += [
            "",
            f"## Model against the transistor-level scan at {frame_corner}",
            "",
            f"The transistor-level scan is {waveform}, the whole circuit with the array, the TIAs and the bias generator extracted, "
            f"and the model's parameters come from {parameters}. Both run {len(rows) // CHANNELS} frames from "
            f"idle with the inputs of benches/scan.sp at dwell {timing.dwell}. The circuit's samples move by up "
            f"to {worst['drift'] * 1e6:.0f} uV from the first frame to the last. The model with one pole alone "
            f"is off by up to {worst['without'][0] * 1e6:.0f} uV, and {worst['without'][2] * 1e6:.1f} uV is left "
            f"beyond its best gain ratio ({worst['without'][1] * 1e6:.1f} ppm). With the bias lines it is off by "
            f"up to {worst['with'][0] * 1e6:.0f} uV, mostly the static fit's gain ratio of "
            f"{worst['with'][1] * 1e6:.1f} ppm, and {worst['with'][2] * 1e6:.1f} uV is left beyond it. The line "
            f"columns give the deviation from idle of the circuit and of the model at each hold.",
            "",
            "| Sample | Channel | Input (mV) | Circuit (mV) | One pole - circuit (uV) | With lines - circuit (uV) "
            "| VL circuit / model (uV) | VH circuit / model (uV) |",
            "|---|---|---|---|---|---|---|---|",
        ] + rows
    if lone:
        lines += ["", "## Channel 0 alone", "",
                  f"Two transistor-level scans at dwell {timing.dwell} hold channel 0 at +175 mV and at -175 mV "
                  f"with the other channels at zero ({arguments.lone[0]} and {arguments.lone[1]}). The part of "
                  f"the other channels' samples that follows channel 0's sign is {lone[0] * 1e9:.2f} nV at most, "
                  f"{lone[1]:.0f} dB below channel 0's output, so the bias lines carry no measurable signal from "
                  f"one channel to the next, and the model's line state does not follow the signal either."]
    if arguments.record:
        write_record(arguments.record, command, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
