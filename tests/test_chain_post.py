# ============================================================================
# test_chain_post.py -- chain bench figures from a known waveform
# ============================================================================
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import chain_post  # noqa: E402
import wave  # noqa: E402

DVDD = 1.2
STEP = 10e-9
STOP = 47.5e-6
RELEASE = 2.51e-6
RESET_END = 12.5e-6
PERIOD = 5e-6
CLK_START = 0.2e-6


def clock(instant):
    """clk high in the first half of each period from CLK_START."""
    phase = (instant - CLK_START) % PERIOD
    return DVDD if instant >= CLK_START and phase < PERIOD / 2 else 0.0


def window_of(instant):
    """Index of the aligned window that holds instant, and its phase."""
    index, phase = divmod(instant - CLK_START, PERIOD)
    return int(index), phase


def signals(instant, reading, vcm_currents, ripple=None, levels=None):
    """Row of signals. ripple and levels map an aligned window's index to the
    amplitude of a chopped square wave (high in the first half) and to a
    relative level error over that window."""
    vout = 0.0 if instant < RESET_END else reading * (1 - math.exp(-(instant - RESET_END) / 0.3e-6))
    index, phase = window_of(instant)
    if ripple and index in ripple:
        vout += ripple[index] if phase < PERIOD / 2 else -ripple[index]
    if levels and index in levels:
        vout += reading * levels[index]
    pd = DVDD if instant < RELEASE else 0.0
    rst = DVDD if RELEASE <= instant < RESET_END else 0.0
    first, later = vcm_currents
    if RELEASE <= instant < RELEASE + 20e-9:
        ivcm = 150e-6
    elif RELEASE + 2e-6 <= instant < RELEASE + 3.5e-6:
        ivcm = first
    elif RELEASE + 5e-6 <= instant < RELEASE + 6.5e-6:
        ivcm = later
    else:
        ivcm = 2e-6
    return [vout, 0.845, pd, rst, ivcm, -0.55e-3, clock(instant)]


def write_case(path, reading=0.3992, vcm_currents=(3e-6, 4e-6), count=None, edit=None,
               ripple=None, levels=None):
    """Write the case waveform; edit(instant, row) may change a row's signals."""
    count = count or int(STOP / STEP) + 1
    with open(path, "w") as handle:
        for index in range(count):
            instant = index * STEP
            values = signals(instant, reading, vcm_currents, ripple, levels)
            if edit:
                edit(instant, values)
            row = []
            for value in values:
                row += [instant, value]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_reading(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)
    assert figures["read_error_pct"] == pytest.approx(-0.2, abs=0.01)
    assert figures["vocm_v"] == pytest.approx(0.845, abs=1e-4)
    assert figures["iactive_ma"] == pytest.approx(0.55, abs=1e-3)
    # output step at 12.5 us with tau 0.3 us: the trailing period average
    # falls short by 6 % x exp(-(t - 17.5 us) / tau), inside 0.5 % at
    # 17.5 us + 0.3 us x ln 12, so 18.245 us
    assert figures["wake_us"] == pytest.approx(18.245 - 2.51, abs=0.02)


def test_reading_sign(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path, reading=-0.4)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)
    assert figures["read_error_pct"] == pytest.approx(-200.0, abs=0.1)


@pytest.mark.parametrize("currents", [(3e-6, -7e-6), (-7e-6, 3e-6)])
def test_vcm_current_takes_largest_standing_current(tmp_path, currents):
    path = tmp_path / "chain.txt"
    write_case(path, vcm_currents=currents)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)
    # each level stands for 1.5 us, so its 1 us average is the level itself;
    # the 150 uA charging spike lies inside the first microsecond
    assert figures["ivcm_reset_ua"] == pytest.approx(7.0, abs=0.05)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path, count=200)
    with pytest.raises(wave.WaveError):
        chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("0 1 2\nnot numbers\n")
    environment = dict(os.environ, SIGNOFF_DVDD="1.2")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "chain_post.py"), str(path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_without_supply(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path, count=5000)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DVDD"}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "chain_post.py"), str(path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_short_vcm_kick_averages_away(tmp_path):
    def kick(instant, row):
        if 10e-6 <= instant < 10.02e-6:
            row[4] = 200e-6

    path = tmp_path / "chain.txt"
    write_case(path, edit=kick)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)
    # 200 uA for 20 ns over a 2 uA floor is 5.96 uA averaged over 1 us
    assert figures["ivcm_reset_ua"] == pytest.approx(5.96, abs=0.1)


def test_vcm_current_after_a_second_reset(tmp_path):
    # out_rst drops for 20 ns at 8 us and closes again: the 200 uA kick at the
    # second closing lies inside its settling time, and the -6 uA that stands
    # for 1.5 us later in the second interval is the largest 1 us average.
    def second_reset(instant, row):
        if 8e-6 <= instant < 8.02e-6:
            row[3] = 0.0
        if 8.02e-6 <= instant < 8.04e-6:
            row[4] = 200e-6
        if 9.5e-6 <= instant < 11e-6:
            row[4] = -6e-6

    path = tmp_path / "chain.txt"
    write_case(path, edit=second_reset)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6)
    assert figures["ivcm_reset_ua"] == pytest.approx(6.0, abs=0.05)


# ----------------------------------------------------------------------------
# Wake on windows aligned with the rising clk edges
# ----------------------------------------------------------------------------
# Aligned windows start at 0.2 us + n x 5 us. The loop's updates change the
# chopped square wave at those edges: 40 mV in window 2 (10.2 to 15.2 us),
# 8 mV in window 3, 0.4 mV in window 4 and 0.02 mV in window 5.
UPDATES = {2: 40e-3, 3: 8e-3, 4: 0.4e-3, 5: 0.02e-3}


def test_aligned_wake_reads_through_the_updates(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path, ripple=UPDATES)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)
    # window 3 is the first within 0.5 %, so the wake ends at 20.2 us
    assert figures["wake_aligned_us"] == pytest.approx(20.2 - 2.51, abs=0.02)
    # a trailing window across the 20.2 us update reads (T - x) x 7.6 mV / T
    # off, above the 1.996 mV band until x = 3.687 us
    assert figures["wake_us"] == pytest.approx(20.2 + 3.687 - 2.51, abs=0.02)


def test_aligned_wake_without_ripple(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)
    # the output steps at 12.5 us, inside window 2
    assert figures["wake_aligned_us"] == pytest.approx(20.2 - 2.51, abs=0.02)
    assert figures["wake_us"] == pytest.approx(18.245 - 2.51, abs=0.02)


@pytest.mark.parametrize("levels, wake", [
    ({4: 0.006}, 30.2),              # window 4 off by +0.6 %
    ({5: -0.006}, 35.2),             # one window later, with the other sign
    ({4: 0.006, 5: 0.004}, 30.2),    # 0.4 % in the next window is inside the band
    ({4: 0.004, 5: -0.004}, 20.2),
])
def test_aligned_wake_moves_by_whole_periods(tmp_path, levels, wake):
    path = tmp_path / "chain.txt"
    write_case(path, ripple=UPDATES, levels=levels)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)
    assert figures["wake_aligned_us"] == pytest.approx(wake - 2.51, abs=0.02)


def test_aligned_wake_takes_the_rising_edge(tmp_path):
    def inverted(instant, row):
        row[6] = DVDD - row[6]

    path = tmp_path / "chain.txt"
    write_case(path, ripple=UPDATES, edit=inverted)
    figures = chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)
    # windows from the falling edges straddle each update at mid-window: the
    # one across 20.2 us reads 3.8 mV off, the one across 25.2 us 0.19 mV
    assert figures["wake_aligned_us"] == pytest.approx(27.7 - 2.51, abs=0.02)


def test_missing_clk_column_fails(tmp_path):
    path = tmp_path / "chain.txt"
    write_case(path)
    lines = path.read_text().splitlines()
    path.write_text("".join(" ".join(line.split()[:12]) + "\n" for line in lines))
    with pytest.raises(wave.WaveError):
        chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)


@pytest.mark.parametrize("stop", [2.0e-6, 6.0e-6])
def test_clock_stopped_after_release_fails(tmp_path, stop):
    # stopped before the release no edge follows it; stopped at 6 us one does,
    # which opens no whole window
    def stopped(instant, row):
        if instant >= stop:
            row[6] = 0.0

    path = tmp_path / "chain.txt"
    write_case(path, edit=stopped)
    with pytest.raises(wave.WaveError):
        chain_post.measure(str(path), 5e-6, 0.02, 20.0, DVDD, 1e-6, aligned=True)


@pytest.mark.parametrize("arguments, names", [
    ([], {"wake_us"}),
    (["--aligned"], {"wake_us", "wake_aligned_us"}),
    (["--aligned", "--wake-name", "wake_kept"], {"wake_kept_us", "wake_kept_aligned_us"}),
])
def test_command_names_the_wake_figures(tmp_path, arguments, names):
    path = tmp_path / "chain.txt"
    write_case(path, ripple=UPDATES)
    environment = dict(os.environ, SIGNOFF_DVDD="1.2")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "chain_post.py"), str(path)]
                            + arguments, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert {name for name in printed if "wake" in name} == names
    for name in names:
        expected = 17.69 if "aligned" in name else 21.377
        assert float(printed[name]) == pytest.approx(expected, abs=0.02)
