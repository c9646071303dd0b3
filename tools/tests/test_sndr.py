import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import sndr  # noqa: E402

LENGTH = 4096
CYCLES = 1021
FULL_SCALE = 0.8
AMPLITUDE = FULL_SCALE * 10 ** (-0.5 / 20)
NOISE_RMS = 100e-6


def tone(cycles, amplitude, phase=0.3):
    index = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * cycles * index / LENGTH + phase)


def clean_noise(rms, seed=7, clear=()):
    """Seeded noise with nothing in DC, the signal, its harmonics or clear, scaled to exactly rms."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).normal(size=LENGTH))
    spectrum[0] = 0
    for order in range(1, 10):
        spectrum[sndr.folded_bin(order * CYCLES, LENGTH)] = 0
    spectrum[list(clear)] = 0
    noise = np.fft.irfft(spectrum, LENGTH)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def write(path, samples):
    path.write_text("".join(f"{value:.12e}\n" for value in samples))
    return path


def run(capsys, *args):
    code = sndr.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def db(ratio):
    return 10 * math.log10(ratio)


def test_known_sndr(tmp_path, capsys):
    # the third harmonic lands past Nyquist and folds back to bin 1033
    second, third, ninth = 40e-6, 120e-6, 30e-6
    samples = (0.1 + tone(CYCLES, AMPLITUDE) + tone(2 * CYCLES, second, 1.1) + tone(3 * CYCLES, third, 2.0)
               + tone(9 * CYCLES, ninth, 0.4) + clean_noise(NOISE_RMS))
    code, out, err = run(capsys, write(tmp_path / "record.txt", samples), "--cycles", CYCLES,
                         "--full-scale", FULL_SCALE)
    assert code == 0, err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}

    signal = AMPLITUDE ** 2 / 2
    distortion = (second ** 2 + third ** 2 + ninth ** 2) / 2
    noise = NOISE_RMS ** 2
    assert figures["sndr_db"] == pytest.approx(db(signal / (noise + distortion)), abs=0.05)
    assert figures["snr_db"] == pytest.approx(db(signal / noise), abs=0.05)
    assert figures["thd_db"] == pytest.approx(db(distortion / signal), abs=0.05)
    assert figures["sfdr_dbc"] == pytest.approx(db(AMPLITUDE ** 2 / third ** 2), abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02, abs=0.01)


def test_double_amplitude():
    noise = clean_noise(NOISE_RMS)
    full = sndr.measure(tone(CYCLES, AMPLITUDE) + noise, CYCLES, FULL_SCALE)
    half = sndr.measure(tone(CYCLES, AMPLITUDE / 2) + noise, CYCLES, FULL_SCALE)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(6.02, abs=0.01)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.01)


def test_sign():
    samples = tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, 1e-4) + clean_noise(NOISE_RMS)
    assert sndr.measure(-samples, CYCLES, FULL_SCALE) == pytest.approx(sndr.measure(samples, CYCLES, FULL_SCALE))


@pytest.mark.parametrize("flip", ["second half", "alternate samples"])
def test_partly_swapped_sign(flip):
    samples = tone(CYCLES, AMPLITUDE) + clean_noise(NOISE_RMS)
    if flip == "second half":
        samples[LENGTH // 2:] *= -1
    else:
        samples[1::2] *= -1
    with pytest.raises(sndr.RecordError, match="largest bin"):
        sndr.measure(samples, CYCLES)


@pytest.mark.parametrize("spurs", [((300, 2e-4), (700, 5e-5)), ((300, 5e-5), (700, 2e-4))])
def test_worst_spur(spurs):
    # a DC offset far above either spur must not count
    samples = 0.2 + tone(CYCLES, AMPLITUDE) + clean_noise(NOISE_RMS, clear=[300, 700])
    for frequency_bin, amplitude in spurs:
        samples += tone(frequency_bin, amplitude)
    figures = sndr.measure(samples, CYCLES)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(AMPLITUDE / 2e-4), abs=0.01)


def test_spectrum():
    spectrum = sndr.spectrum_dbfs(tone(CYCLES, AMPLITUDE) + clean_noise(NOISE_RMS), FULL_SCALE)
    assert len(spectrum) == LENGTH // 2 + 1
    assert spectrum[CYCLES] == pytest.approx(-0.5, abs=0.01)
    assert int(np.argmax(spectrum)) == CYCLES


@pytest.mark.parametrize("content, reason", [
    (None, "cannot read"),
    ("", "empty"),
    ("0.1\n0.2\nvolts\n", "3: not a number"),
    ("0.1\n\n0.2\n", "2: not a number"),
    ("0.1\nnan\n", "not a finite number"),
    ("".join(f"{value}\n" for value in tone(CYCLES, AMPLITUDE)[:-1]), "even count"),
    ("".join(f"{value}\n" for value in tone(CYCLES, AMPLITUDE)[:62]), "at least 64"),
    ("0.9\n" * LENGTH, "no signal"),
])
def test_bad_record(tmp_path, capsys, content, reason):
    path = tmp_path / "record.txt"
    if content is not None:
        path.write_text(content)
    code, out, err = run(capsys, path, "--cycles", CYCLES)
    assert code != 0
    assert out == ""
    assert reason in err


@pytest.mark.parametrize("cycles", [1019, 1031, 1022, 0, LENGTH // 2])
def test_wrong_cycles(tmp_path, capsys, cycles):
    path = write(tmp_path / "record.txt", tone(CYCLES, AMPLITUDE) + clean_noise(NOISE_RMS))
    code, out, err = run(capsys, path, "--cycles", cycles)
    assert code != 0
    assert out == ""
    assert err
