import math

import numpy as np
import pytest

from measure import MeasureError
from measure.tone import amplitude

F = 1e6


def test_amplitude_and_phase_with_offset_drift_and_harmonic(signals):
    t = signals.grid(10.5e-6, step=5e-9)
    y = 3e-3 * np.cos(2 * np.pi * F * t + 0.7) + 0.5 + 1e3 * t + 1e-3 * np.cos(2 * np.pi * 3 * F * t)

    found, phase = amplitude(t, y, F)

    assert found == pytest.approx(3e-3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_sine_lags_cosine_by_a_quarter_period(signals):
    t = signals.grid(5e-6, step=5e-9)

    _, phase = amplitude(t, np.sin(2 * np.pi * F * t), F)

    assert phase == pytest.approx(-math.pi / 2, abs=2e-3)


def test_periods_are_taken_at_the_end(signals):
    t = signals.grid(10e-6, step=5e-9)
    y = np.where(t < 5e-6, 1e-3, 2e-3) * np.sin(2 * np.pi * F * t)

    assert amplitude(t, y, F, periods=3)[0] == pytest.approx(2e-3, rel=1e-3)
    assert amplitude(t, y, F)[0] == pytest.approx(1.5e-3, rel=0.02)


def test_clock_rate_component_stays_out(signals):
    t = signals.grid(20e-6, step=5e-9)

    found, _ = amplitude(t, np.sin(2 * np.pi * 5 * F * t), F)

    assert found < 5e-4


def test_less_than_one_period_is_an_error(signals):
    t = signals.grid(0.9e-6, step=5e-9)

    with pytest.raises(MeasureError, match="less than one period"):
        amplitude(t, np.sin(2 * np.pi * F * t), F)


def test_more_periods_than_held_is_an_error(signals):
    t = signals.grid(3.5e-6, step=5e-9)

    with pytest.raises(MeasureError, match="4 periods"):
        amplitude(t, np.sin(2 * np.pi * F * t), F, periods=4)


# COMMAND
def psrr_file(signals, path, output_amplitude, kick=0.2):
    t = signals.grid(25e-6, step=5e-9)
    ripple = np.sin(2 * np.pi * F * t)
    start_up = kick * np.exp(-t / 0.3e-6)
    signals.write(path, {
        "time": t,
        "vod": output_amplitude * np.cos(2 * np.pi * F * t + 1.0) + start_up,
        "vdd": 1.8 + 10e-3 * ripple,
    })


def test_psrr_command(tmp_path, signals, command):
    psrr_file(signals, tmp_path / "psrr.txt", 20e-6)

    result = command("measure.psrr", "psrr.txt", "--output", "vod", "--supply", "vdd",
                     "--frequency", "1e6", "--gain", "2", "--from", "5e-6")
    whole = command("measure.psrr", "psrr.txt", "--output", "vod", "--supply", "vdd",
                    "--frequency", "1e6", "--gain", "2")
    figures = signals.figures(result.stdout)

    assert result.returncode == 0, result.stderr
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["a_out_uv"] == pytest.approx(20.0, rel=2e-3)
    assert figures["a_supply_mv"] == pytest.approx(10.0, rel=2e-3)
    assert abs(signals.figures(whole.stdout)["psrr_db"] - 60.0) > 0.5


def test_psrr_command_names_the_mode(tmp_path, signals, command):
    psrr_file(signals, tmp_path / "psrr.txt", 20e-6)

    result = command("measure.psrr", "psrr.txt", "--output", "vod", "--supply", "vdd", "--frequency", "1e6",
                     "--gain", "2", "--from", "5e-6", "--name", "psrr_slow_db", "--mode", "slow")
    figures = signals.figures(result.stdout)

    assert result.returncode == 0, result.stderr
    assert set(figures) == {"psrr_slow_db", "a_out_slow_uv", "a_supply_slow_mv"}
    assert figures["psrr_slow_db"] == pytest.approx(60.0, abs=0.05)


def test_psrr_command_without_output_ripple_fails(tmp_path, signals, process):
    psrr_file(signals, tmp_path / "psrr.txt", 0.0, kick=0.0)

    result = process("measure.psrr", "psrr.txt", "--output", "vod", "--supply", "vdd",
                     "--frequency", "1e6", "--gain", "2", "--from", "5e-6", "--name", "psrr_hold_db")

    assert result.returncode != 0
    assert "psrr_hold_db" not in result.stdout
    assert "matched circuit" in result.stderr
