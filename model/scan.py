#!/usr/bin/env python3
"""Long scan of eight synthetic tones through the channel model, with a record of its results."""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.channel import CHANNELS, ModelError, load_parameters  # noqa: E402

CLOCK_HZ = 50e6
DWELL_CYCLES = 14
GAP_CYCLES = 2

# tone cycles over the record, primes whose low harmonics land on no other tone
TONE_CYCLES = (11, 53, 101, 211, 503, 1009, 2003, 4007)
TONE_AMPLITUDES = (0.19, 0.17, 0.15, 0.13, 0.11, 0.09, 0.07, 0.05)
HARMONICS_CHECKED = 5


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


def scan(channels, tones, frames, timing, rng=None):
    """Inputs and held outputs of every channel over a number of frames, as (frames, 8) arrays.

    Each sample starts from the one held before it in the scan, whichever channel that was.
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

    targets = np.column_stack([channel.static(driven[:, index]) for index, channel in enumerate(channels)])
    keep = [channel.residue(timing.hold) for channel in channels]
    outputs = np.empty_like(targets)
    previous = 0.0
    for frame in range(frames):
        for index in range(CHANNELS):
            previous = targets[frame, index] + (previous - targets[frame, index]) * keep[index]
            outputs[frame, index] = previous
    return inputs, outputs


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
    arguments = parser.parse_args(argv)
    command = "python3 model/scan.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    try:
        corner, channels = load_parameters(arguments.parameters)
        timing = Timing()
        frames = int(math.ceil(arguments.seconds / timing.frame))
        rng = np.random.default_rng(arguments.seed)
        tones = default_tones(rng)
        # Spurs and crosstalk lie far below the noise floor, so they come from a noiseless pass
        _, quiet = scan(channels, tones, frames, timing)
        _, noisy = scan(channels, tones, frames, timing, rng)
        results = [analyse(quiet, tones, index, channels[index].gain) for index in range(CHANNELS)]
        with_noise = [analyse(noisy, tones, index, channels[index].gain) for index in range(CHANNELS)]
    except (ModelError, ValueError, OSError) as error:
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
        "| Channel | Tone (Hz) | Amplitude (mV) | Model G (V/V) | Gain from the scan (V/V) | SNDR with noise (dB) "
        "| Worst spur (dBc) | Crosstalk from the other seven (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for index, (tone, channel, result, noisy_result) in enumerate(zip(tones, channels, results, with_noise)):
        lines.append(f"| {index} | {tone.cycles / record:.3f} | {tone.amplitude * 1e3:.0f} | {channel.gain:.5f} "
                     f"| {result['gain']:.5f} | {noisy_result['sndr_db']:.1f} | {result['spur_dbc']:.1f} "
                     f"| {result['crosstalk_db']:.1f} |")
    if arguments.record:
        write_record(arguments.record, command, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
