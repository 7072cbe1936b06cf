# ============================================================================
# test_ripple_post.py -- ripple by period on known square waves
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ripple_post  # noqa: E402
import wave  # noqa: E402

START, PERIOD, GAIN = 2.5e-6, 5e-6, 20.0


def write_wave(path, amplitudes, first_half=None, periods_after=4.1):
    """Square ripple of amplitudes[p] (input volts) in zero-segment period p,
    then +20 mV and -20 mV for two periods each, stepped 1.5 us in."""
    first_half = first_half or [1.0] * len(amplitudes)
    end = START + len(amplitudes) * PERIOD
    points = []
    step = 10e-9
    instant = 0.0
    while instant <= end + periods_after * PERIOD:
        if instant < START:
            value = 0.0
        elif instant < end:
            index = int((instant - START) // PERIOD)
            phase = (instant - START) % PERIOD
            high = phase < PERIOD / 2
            level = GAIN * amplitudes[index]
            value = level * first_half[index] if high else -level
        elif instant < end + 1.5e-6:
            value = 0.0
        elif instant < end + 2 * PERIOD + 1.5e-6:
            value = 0.4
        else:
            value = -0.4
        points.append((instant, value))
        instant += step
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in points))
    return path


def run(path, limit=50.0):
    return ripple_post.measure(str(path), START, PERIOD, 1.5e-6, limit, 10e-6, 0.02)


def test_halving_ripple_settles_in_the_sixth_period(tmp_path):
    amplitudes = [1e-3 * 0.5 ** index for index in range(7)]
    figures, ripple = run(write_wave(tmp_path / "w.txt", amplitudes))
    # each half sits amplitude away from a zero average
    assert ripple[0] == pytest.approx(1000.0, rel=1e-3)
    assert ripple[5] == pytest.approx(31.25, rel=1e-3)
    assert figures["ripple_settle_us"] == pytest.approx(10 + 4 * 5, abs=1e-6)


def test_overshoot_above_the_limit_counts(tmp_path):
    amplitudes = [1e-3, 30e-6, 80e-6, 20e-6, 10e-6, 5e-6, 2e-6]
    figures, _ = run(write_wave(tmp_path / "w.txt", amplitudes))
    assert figures["ripple_settle_us"] == pytest.approx(10 + 2 * 5, abs=1e-6)


@pytest.mark.parametrize("first_half", [
    [3.0, 1, 1, 1, 1, 1, 1],   # first half farther from the average
    [0.5, 1, 1, 1, 1, 1, 1],   # second half farther
])
def test_unequal_halves(tmp_path, first_half):
    amplitudes = [100e-6] + [1e-6] * 6
    figures, ripple = run(write_wave(tmp_path / "w.txt", amplitudes, first_half))
    high, low = GAIN * 100e-6 * first_half[0], GAIN * 100e-6
    mean = (high - low) / 2
    assert ripple[0] == pytest.approx(1e6 * max(high - mean, mean + low) / GAIN, rel=5e-3)


def test_never_settled_gives_no_figure(tmp_path):
    figures, ripple = run(write_wave(tmp_path / "w.txt", [1e-3] * 7))
    assert "ripple_settle_us" not in figures
    assert ripple[-1] == pytest.approx(1000.0, rel=1e-3)


def test_settled_from_the_start(tmp_path):
    figures, _ = run(write_wave(tmp_path / "w.txt", [10e-6] * 7))
    assert figures["ripple_settle_us"] == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        run(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", [1e-3] * 7)
    path.write_text(path.read_text() + "1.0e-3 abc\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ripple_post.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ripple_settle_us" not in result.stdout


def test_no_step_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("".join(f"{i * 1e-7:.6e} 0.0\n" for i in range(700)))
    with pytest.raises(wave.WaveError):
        run(path)


def test_run_ending_on_the_last_window(tmp_path):
    # one zero period, as in the short deck, ending exactly on its last window
    path = write_wave(tmp_path / "w.txt", [10e-6], periods_after=4.0)
    text = path.read_text().splitlines()
    end = START + 5 * PERIOD
    text.append(f"{end:.9e} -4.000000000e-01")
    path.write_text("\n".join(text) + "\n")
    figures, ripple = run(path)
    assert ripple[0] == pytest.approx(10.0, rel=5e-3)


def test_run_cut_short_still_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", [10e-6] * 3, periods_after=3.5)
    with pytest.raises(wave.WaveError):
        run(path)
