"""Figures of the channel's transient and noise benches, from the tables that the decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """The columns of a wrdata file (time or frequency first). A missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2 * columns or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} numbers, not {columns} finite pairs")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: its first column runs backwards")
    return scale, [table[:, 2 * k + 1] for k in range(columns)]


def on_grid(times, values, start, stop, points):
    """Values resampled evenly on [start, stop), which must lie inside the run."""
    if start < times[0] or stop > times[-1] + 1e-12 or stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, times, values)


def harmonic(times, values, frequency, start, cycles, order=1, points_per_cycle=400):
    """Peak amplitude of one harmonic over whole cycles from start."""
    points = cycles * points_per_cycle
    samples = on_grid(times, values, start, start + cycles / frequency, points)
    phase = 2 * math.pi * order * cycles * np.arange(points) / points
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def thd_pct(times, values, frequency, start, cycles, harmonics=9):
    fundamental = harmonic(times, values, frequency, start, cycles)
    if fundamental <= 0:
        raise ValueError("the fundamental is zero")
    rest = [harmonic(times, values, frequency, start, cycles, order) for order in range(2, harmonics + 1)]
    return 100 * math.sqrt(sum(a * a for a in rest)) / fundamental


def gain_db(times, output, source, frequency, start, cycles):
    return 20 * math.log10(harmonic(times, output, frequency, start, cycles) / harmonic(times, source, frequency, start, cycles))


def tone_and_baseline(times, values, frequency, start, cycles, harmonics=1, degree=3, points_per_cycle=400):
    """Least-squares fit of harmonics 1 to harmonics of a tone together with a Legendre baseline of
    the given degree, over whole cycles from start. Returns the baseline's coefficients, with the
    window mapped onto -1 to 1, and the peak amplitude of each harmonic."""
    points = cycles * points_per_cycle
    samples = on_grid(times, values, start, start + cycles / frequency, points)
    phase = 2 * math.pi * cycles * np.arange(points) / points
    span = 2 * np.arange(points) / points - 1
    columns = list(np.polynomial.legendre.legvander(span, degree).T)
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.stack(columns, axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the tone and the baseline cannot be told apart in this window")
    tones = coefficients[degree + 1:]
    amplitudes = [math.hypot(tones[2 * k], tones[2 * k + 1]) for k in range(harmonics)]
    return coefficients[:degree + 1], amplitudes


def tone_fit(times, values, frequency, start, cycles, harmonics=1, degree=3, points_per_cycle=400):
    """Peak amplitudes of harmonics 1 to harmonics, and the baseline at start, over whole cycles from start.

    The tone and a polynomial baseline are fitted together by least squares, so a decay or drift under
    the tone (the level stored on Cin at hand-over, the drift after wake) stays out of the amplitudes.
    """
    baseline, amplitudes = tone_and_baseline(times, values, frequency, start, cycles, harmonics, degree,
                                             points_per_cycle)
    return amplitudes, float(np.polynomial.legendre.legval(-1.0, baseline))


def fitted_gain_db(times, output, source, frequency, start, cycles):
    (out_amplitude,), _ = tone_fit(times, output, frequency, start, cycles)
    (source_amplitude,), _ = tone_fit(times, source, frequency, start, cycles)
    if out_amplitude <= 0 or source_amplitude <= 0:
        raise ValueError("a tone is missing from the window")
    return 20 * math.log10(out_amplitude / source_amplitude)


def fitted_thd_pct(times, values, frequency, start, cycles, harmonics=9):
    amplitudes, _ = tone_fit(times, values, frequency, start, cycles, harmonics)
    if amplitudes[0] <= 0:
        raise ValueError("the fundamental is zero")
    return 100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def settle_mv(times, values, start, final):
    """Largest distance from the level at final, over [start, final], in mV."""
    level = np.interp(final, times, values)
    inside = (times >= start) & (times <= final)
    window = np.concatenate([values[inside], on_grid(times, values, start, final, 2)])
    return 1000 * float(np.max(np.abs(window - level))), float(level)


def cycle_spans(times, values, frequency, start, final):
    """Peak-to-peak of each whole cycle from start to final."""
    period = 1 / frequency
    count = int(math.floor((final - start) / period + 1e-9))
    if count < 2:
        raise ValueError("fewer than two whole cycles lie in the window")
    spans = []
    for k in range(count):
        cycle = on_grid(times, values, start + k * period, start + (k + 1) * period, 400)
        inside = (times >= start + k * period) & (times < start + (k + 1) * period)
        cycle = np.concatenate([cycle, values[inside]])
        spans.append(float(np.max(cycle) - np.min(cycle)))
    return spans


def steady_peak_to_peak(times, values, frequency, start, final, harmonics=9):
    """Mean peak-to-peak of whole cycles once a line, fitted together with the tone, is removed.

    The line takes out the slow settling of a channel held at its audio operating point, and the
    joint fit keeps the tone itself out of the line.
    """
    cycles = int(math.floor((final - start) * frequency + 1e-9))
    if cycles < 2:
        raise ValueError("fewer than two whole cycles lie in the window")
    stop = start + cycles / frequency
    line, amplitudes = tone_and_baseline(times, values, frequency, start, cycles, harmonics, degree=1)
    # below a nanovolt there is no tone, only rounding
    if amplitudes[0] < 1e-9:
        raise ValueError("the output carries no tone")
    span = 2 * (times - start) / (stop - start) - 1
    return float(np.mean(cycle_spans(times, values - np.polynomial.legendre.legval(span, line),
                                     frequency, start, stop)))


def tone_error_pct(times, values, frequency, start, final, steady):
    """Worst distance of each whole cycle's peak-to-peak, from start, against a steady peak-to-peak, in percent."""
    if steady <= 0:
        raise ValueError("the steady peak-to-peak is not positive")
    return 100 * max(abs(span / steady - 1) for span in cycle_spans(times, values, frequency, start, final))


def phase_at_deg(times, values, frequency, when):
    """Phase of a tone at a given time, from the two whole cycles after it: 90 at its peak and 270
    at its trough."""
    cycle = on_grid(times, values, when, when + 2 / frequency, 800)
    phase = 2 * math.pi * np.arange(800) / 400
    sine, cosine = np.mean(cycle * np.sin(phase)), np.mean(cycle * np.cos(phase))
    if math.hypot(sine, cosine) <= 0:
        raise ValueError("the signal carries no tone")
    return math.degrees(math.atan2(cosine, sine)) % 360


def noise_uvrms(frequency, output_density, gain, low, high):
    """Output noise density over the gain to the source, integrated from low to high, in uVrms."""
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(gain <= 0):
        raise ValueError("the gain is zero somewhere in the sweep")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    density = (output_density[inside] / gain[inside]) ** 2
    grid = frequency[inside]
    return 1e6 * math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(grid))))


def noise_table_uvrms(path, low, high):
    """Input-referred noise from a table of output density and gain, as the noise bench writes it."""
    frequency, (density, gain) = read_table(path, 2)
    return noise_uvrms(frequency, density, gain, low, high)


def read_window(path):
    """Start time and a whole number of cycles from a window file."""
    words = Path(path).read_text().split()
    if len(words) != 2 or float(words[1]) != int(float(words[1])) or float(words[1]) < 1:
        raise ValueError(f"{path} holds {words}, not a start and a whole number of cycles")
    return float(words[0]), int(float(words[1]))


def main(argv):
    """post script: python3 benches/figures.py KIND, in the run's folder or with SIGNOFF_DIR set."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kind = argv[1] if len(argv) == 2 else ""
    if kind == "wake":
        enable = float((folder / "enable_time.txt").read_text().split()[-1])
        release = float((folder / "release_time.txt").read_text().split()[-1])
        times, (silent, reference) = read_table(folder / "silent.txt", 2)
        settle, level = settle_mv(times, silent, enable + 200e-6, enable + 1e-3)
        ref = float(np.interp(enable + 1e-3, times, reference))
        print(f"level_1ms_v = {level:.6g}")
        # The output's range is ref plus or minus 0.2 V. The run is voided at half of that, as the
        # operating-point benches are, because a rest level that far off already breaks the swing.
        if abs(level - ref) > 0.1:
            sys.exit(f"void: the 1 ms level {level:.3f} V lies more than 0.1 V from ref {ref:.3f} V")
        print(f"settle_mv = {settle:.6g}")

        # The steady channel is in audio well before the tone reaches it, and its last 0.5 ms
        # gives the tone's steady peak-to-peak.
        times, (tone, opposite, steady_out, steady_ref, source) = read_table(folder / "tones.txt", 5)
        offset = float(np.mean(on_grid(times, steady_out - steady_ref, enable + 0.5e-3, enable + 1e-3, 2000)))
        if abs(offset) > 0.1:
            sys.exit(f"void: the steady channel rests {offset:.3f} V from its ref")
        steady = steady_peak_to_peak(times, steady_out, 10e3, enable + 0.5e-3, enable + 1e-3)
        print(f"steady_pp_mv = {1000 * steady:.6g}")
        # The tone is about 200 mV peak-to-peak in either range. Far from that, a channel is dead.
        if not 0.1 < steady < 0.4:
            sys.exit(f"void: the steady channel carries {1000 * steady:.1f} mV peak-to-peak of tone")

        print(f"handover_phase_deg = {phase_at_deg(times, source, 10e3, release):.4g}")

        errors = [tone_error_pct(times, channel, 10e3, enable + 200e-6, enable + 1e-3, steady)
                  for channel in (tone, opposite)]
        print(f"tone_error_from_zero_pct = {errors[0]:.6g}")
        print(f"tone_error_from_half_pct = {errors[1]:.6g}")
        print(f"tone_error_pct = {max(errors):.6g}")
    elif kind == "function":
        start, cycles = read_window(folder / "window.txt")
        times, (output, source, reference) = read_table(folder / "function.txt", 3)
        stop = start + cycles / 1e3
        offset = float(np.mean(on_grid(times, output - reference, start, stop, 400 * cycles)))
        print(f"rest_offset_v = {offset:.6g}")
        if abs(offset) > 0.1:
            sys.exit(f"void: out rests {offset:.3f} V from ref over the window")
        print(f"gain_db = {fitted_gain_db(times, output, source, 1e3, start, cycles):.6g}")
    elif kind == "thd":
        start, cycles = read_window(folder / "window.txt")
        times, (output, source) = read_table(folder / "thd.txt", 2)
        print(f"gain_db = {gain_db(times, output, source, 1e3, start, cycles):.6g}")
        print(f"thd_pct = {thd_pct(times, output, 1e3, start, cycles):.6g}")
    elif kind == "handover":
        release = float((folder / "release_time.txt").read_text().split()[-1])
        times, (output, source, reference) = read_table(folder / "handover.txt", 3)
        before = float(np.mean(on_grid(times, output, release - 10e-6, release, 100)))
        ref = float(np.interp(release, times, reference))
        # Start 20 us after release, once the audio loop has settled, and let the fit carry the
        # stored level, which decays over milliseconds.
        start = release + 20e-6
        _, baseline = tone_fit(times, output, 1e3, start, 2)
        window = on_grid(times, output, start, start + 2e-3, 800)
        print(f"out_before_v = {before:.6g}")
        print(f"ref_v = {ref:.6g}")
        print(f"step_mv = {1000 * (baseline - before):.6g}")
        print(f"out_high_v = {float(np.max(window)):.6g}")
        print(f"out_low_v = {float(np.min(window)):.6g}")
        print(f"gain_db = {fitted_gain_db(times, output, source, 1e3, start, 2):.6g}")
        print(f"thd_pct = {fitted_thd_pct(times, output, 1e3, start, 2):.6g}")
    elif kind == "noise":
        import noise_blocks

        total = noise_table_uvrms(folder / "noise.txt", 20, 20e3)
        print(f"vn_in_uvrms = {total:.6g}")
        print(f"vn_in_high_uvrms = {noise_table_uvrms(folder / 'noise_high.txt', 20, 20e3):.6g}")
        groups, _ = noise_blocks.breakdown_file(folder / "noise_devices.raw", folder / "cells.spice", 20, 20e3)
        for name, value in groups.items():
            print(f"noise_{name}_uvrms = {value:.4g}")
        root_sum = math.sqrt(sum(value ** 2 for value in groups.values()))
        print(f"noise_blocks_rss_uvrms = {root_sum:.6g}")
        if abs(root_sum / total - 1) > 0.01:
            sys.exit(f"the blocks' root sum of squares {root_sum:.4g} uVrms disagrees with the total {total:.4g} uVrms")
    else:
        sys.exit("usage: figures.py wake|function|thd|handover|noise")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        sys.exit(f"figures: {error}")
