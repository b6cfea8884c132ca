import math

import numpy as np
import pytest

from measure import MeasureError
from measure.slew import slew_rate

SLOPE = 50e6  # V/s


def ramp(t, start, slope, height):
    return np.clip((t - start) * slope, 0, height) if slope > 0 else np.clip((t - start) * slope, height, 0)


def test_linear_ramp(signals):
    t = signals.grid(100e-9, [10e-9, 30e-9])

    assert slew_rate(t, ramp(t, 10e-9, SLOPE, 1.0), 0.0, 100e-9) == pytest.approx(SLOPE, rel=1e-6)


def test_falling_step_is_negative(signals):
    t = signals.grid(100e-9, [10e-9, 30e-9])

    assert slew_rate(t, ramp(t, 10e-9, -SLOPE, -1.0), 0.0, 100e-9) == pytest.approx(-SLOPE, rel=1e-6)


def test_exponential_step(signals):
    tau = 10e-9
    t = signals.grid(200e-9, [20e-9], step=0.1e-9)
    y = np.where(t > 20e-9, 1 - np.exp(-(t - 20e-9) / tau), 0.0)

    assert slew_rate(t, y, 0.0, 200e-9) == pytest.approx(0.6 / (tau * math.log(4)), rel=0.01)


def test_kick_against_the_step_is_passed_over(signals):
    t = signals.grid(100e-9, [2e-9, 4e-9, 10e-9, 30e-9])
    kick = np.interp(t, [0, 2e-9, 4e-9, 10e-9], [0, -0.3, 0, 0])

    assert slew_rate(t, kick + ramp(t, 10e-9, SLOPE, 1.0), 0.0, 100e-9) == pytest.approx(SLOPE, rel=1e-6)


def test_flat_output_is_an_error(signals):
    t = signals.grid(100e-9)

    with pytest.raises(MeasureError, match="no step"):
        slew_rate(t, np.zeros_like(t), 0.0, 100e-9)


# COMMAND
def write_slew(signals, path, slope, earlier_slope):
    p1, p2 = signals.phases(3)
    t = signals.grid(3 * signals.period, signals.corners(*p1) + signals.corners(*p2) + list(p2[0]))

    # Each P2 ramps the output up from 0 V, and P1 pulls it back down.
    y = np.zeros_like(t)
    slopes = [earlier_slope] * (len(p2[0]) - 1) + [slope]
    for rise, width, rate, reset in zip(p2[0], p2[1], slopes, p1[0][1:].tolist() + [np.inf]):
        inside = (t >= rise) & (t < reset)
        y[inside] = np.clip((t[inside] - rise) * rate, 0, 1.0)
    signals.write(path, {"time": t, "vod": y, "p1": signals.clock(t, *p1), "p2": signals.clock(t, *p2)})


@pytest.mark.parametrize("first, second", [(3 * SLOPE, SLOPE), (SLOPE, 3 * SLOPE)])
def test_slew_command(tmp_path, signals, command, first, second):
    write_slew(signals, tmp_path / "boosted.txt", first, 10 * SLOPE)
    write_slew(signals, tmp_path / "plain.txt", second, 10 * SLOPE)

    result = command("measure.slew", "boosted.txt", "plain.txt", "--output", "vod", "--phase", "p2")
    figures = signals.figures(result.stdout)

    assert result.returncode == 0, result.stderr
    assert figures["sr_boost_vus"] == pytest.approx(first * 1e-6, rel=1e-4)
    assert figures["sr_plain_vus"] == pytest.approx(second * 1e-6, rel=1e-4)
    assert figures["boost_ratio"] == pytest.approx(first / second, rel=1e-4)


def test_slew_command_on_missing_column(tmp_path, signals, process):
    write_slew(signals, tmp_path / "boosted.txt", SLOPE, SLOPE)

    result = process("measure.slew", "boosted.txt", signals.cases / "missing_column.txt",
                     "--output", "vod", "--phase", "p2")

    assert result.returncode != 0
    assert "missing_column.txt:1: no column 'p2'" in result.stderr
