import math

import numpy as np
import pytest

from measure import NotSettled
from measure.samples import held_values, time_to_valid

TAU = 300e-9
RAMP = (100e-9, 600e-9)  # supply from 0 V to 1.8 V, 10% reached at 150 ns
START = 150e-9
MODE_CHANGE = 6e-6
GLITCH, GLITCH_TAU = 20e-3, 100e-9


# HELD VALUES
def test_held_values_at_the_end_of_p2(signals):
    p1, p2 = signals.phases(4)
    t = signals.grid(4 * signals.period, signals.corners(*p1) + signals.corners(*p2))
    y = t * 1e6

    times, values = held_values(t, y, t, signals.clock(t, *p2))
    p1_times, _ = held_values(t, y, t, signals.clock(t, *p1))

    falls = p2[0] + p2[1]
    np.testing.assert_allclose(times, falls, atol=1e-15)
    np.testing.assert_allclose(values, (falls - 5e-9) * 1e6, rtol=1e-9)
    assert np.all(np.abs(p1_times - falls) > 50e-9)


def test_held_values_on_another_time_base(signals):
    t = signals.grid(400e-9)
    coarse = np.linspace(0, 400e-9, 4001)
    phase = signals.clock(coarse, [50e-9, 250e-9], [100e-9, 100e-9])

    times, values = held_values(t, np.sin(t * 1e7), coarse, phase, before=1e-9)

    np.testing.assert_allclose(times, [150e-9, 350e-9], atol=1e-15)
    np.testing.assert_allclose(values, np.sin(np.array([149e-9, 349e-9]) * 1e7), atol=1e-4)


# TIME TO VALID
def test_time_to_valid_after_the_last_excursion():
    times = np.arange(8) * 1e-6
    values = [0, 0.5, 0.9995, 1.0, 1.002, 1.0005, 0.9999, 1.0]

    assert time_to_valid(times, values, 1.0, 1e-3) == times[5]


def test_time_to_valid_first_sample_already_valid():
    assert time_to_valid([1e-6, 2e-6], [1.0, 1.0], 1.0, 1e-3) == 1e-6


def test_time_to_valid_last_sample_outside():
    with pytest.raises(NotSettled):
        time_to_valid([1e-6, 2e-6, 3e-6], [1.0, 1.0, 1.01], 1.0, 1e-3)


# COMMAND
def write_startup(signals, path, mode=True, shift=0.0):
    samples = 40
    p1, p2 = signals.phases(samples)
    stop = samples * signals.period
    t = signals.grid(stop, signals.corners(*p1) + signals.corners(*p2) + [*RAMP, MODE_CHANGE], step=1e-9)

    y = np.where(t > START, 1 - np.exp(-(t - START) / TAU), 0.0)
    if mode:
        y += np.where(t > MODE_CHANGE, GLITCH * np.exp(-(t - MODE_CHANGE) / GLITCH_TAU) + shift, 0.0)
    columns = {
        "time": t,
        "vod": y,
        "vid": np.full(len(t), 0.5),
        "p1": signals.clock(t, *p1),
        "p2": signals.clock(t, *p2),
        "vdd": np.interp(t, RAMP, [0, 1.8]),
    }
    if mode:
        columns["mode"] = signals.clock(t, [MODE_CHANGE], [1.0])
    signals.write(path, columns)
    return p2[0] + p2[1]


def first_fall_after(falls, instant):
    return falls[falls - 5e-9 > instant][0]


def test_startup_command(tmp_path, signals, command):
    falls = write_startup(signals, tmp_path / "startup.txt", mode=False)

    result = command("measure.startup", "startup.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd", "--input", "vid")
    figures = signals.figures(result.stdout)

    # The output is within 1 mV of 1 V from START + TAU ln(1000) on.
    expected = first_fall_after(falls, START + TAU * math.log(1e3)) - START
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"t_start_us"}
    assert figures["t_start_us"] == pytest.approx(expected * 1e6, abs=1e-5)


def test_startup_command_with_mode_change(tmp_path, signals, process):
    falls = write_startup(signals, tmp_path / "startup.txt")

    result = process("measure.startup", "startup.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid", "--mode", "mode", "--name", "t_up_us", "--tol", "1e-3", "--latest", "5e-6")
    figures = signals.figures(result.stdout)

    expected_start = first_fall_after(falls, START + TAU * math.log(1e3)) - START
    expected_mode = first_fall_after(falls, MODE_CHANGE + GLITCH_TAU * math.log(GLITCH / 1e-3)) - MODE_CHANGE
    assert result.returncode == 0, result.stderr
    assert figures["t_up_us"] == pytest.approx(expected_start * 1e6, abs=1e-5)
    assert figures["t_mode_us"] == pytest.approx(expected_mode * 1e6, abs=1e-5)


def test_startup_command_without_supply_ramp(tmp_path, signals, command):
    signals.write(tmp_path / "flat.txt", {
        "time": np.linspace(0, 1e-6, 101),
        "vod": np.zeros(101),
        "vid": np.full(101, 0.5),
        "p2": signals.clock(np.linspace(0, 1e-6, 101), [100e-9, 300e-9], [100e-9, 100e-9]),
        "vdd": np.full(101, 1.8),
    })

    result = command("measure.startup", "flat.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd", "--input", "vid")

    assert result.returncode != 0
    assert "already at 10%" in result.stderr


def test_startup_shifted_after_a_mode_change_fails(tmp_path, signals, process):
    # The new mode settles 5 mV away from twice the input, so no sample after the change is valid.
    write_startup(signals, tmp_path / "startup.txt", shift=5e-3)

    result = process("measure.startup", "startup.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid", "--mode", "mode")

    assert result.returncode != 0 and result.stdout == ""
    assert "after the mode change" in result.stderr


def write_output(signals, path, output):
    samples = 20
    p1, p2 = signals.phases(samples)
    t = signals.grid(samples * signals.period, signals.corners(*p1) + signals.corners(*p2) + list(RAMP), step=1e-9)
    signals.write(path, {
        "time": t,
        "vod": output(t),
        "vid": np.full(len(t), 0.5),
        "p2": signals.clock(t, *p2),
        "vdd": np.interp(t, RAMP, [0, 1.8]),
    })


@pytest.mark.parametrize("output", [
    lambda t: np.full(len(t), 2e-3),                   # a stage that never starts
    lambda t: 0.9 + 0.1 * t / t[-1],                   # a slow ramp through the band, still moving at the end
    lambda t: np.full(len(t), 1.0025),                 # settled, 2.5 mV from twice the input
])
def test_startup_that_never_gets_valid_prints_no_figure(tmp_path, signals, command, output):
    write_output(signals, tmp_path / "dead.txt", output)

    result = command("measure.startup", "dead.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid")

    assert result.returncode != 0 and result.stdout == ""
    assert "no sample is valid" in result.stderr


def test_startup_output_at_twice_the_input_is_valid(tmp_path, signals, command):
    write_output(signals, tmp_path / "good.txt", lambda t: np.full(len(t), 1.0009))

    result = command("measure.startup", "good.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid")

    # The first sample ends at the first P2 fall, 198 ns, and the supply starts at 150 ns.
    assert result.returncode == 0, result.stderr
    assert signals.figures(result.stdout)["t_start_us"] == pytest.approx(0.048, abs=1e-5)


def test_startup_mode_change_before_the_longest_start_up_fails(tmp_path, signals, command):
    write_startup(signals, tmp_path / "startup.txt")

    result = command("measure.startup", "startup.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid", "--mode", "mode", "--latest", "7e-6")

    assert result.returncode != 0
    assert "before the longest start-up" in result.stderr


def test_startup_with_zero_input_cannot_judge(tmp_path, signals, command):
    t = np.linspace(0, 1e-6, 1001)
    signals.write(tmp_path / "zero.txt", {
        "time": t, "vod": np.zeros(len(t)), "vid": np.zeros(len(t)),
        "p2": signals.clock(t, [300e-9, 500e-9], [100e-9, 100e-9]), "vdd": np.interp(t, RAMP, [0, 1.8]),
    })

    result = command("measure.startup", "zero.txt", "--output", "vod", "--phase", "p2", "--supply", "vdd",
                     "--input", "vid")

    assert result.returncode != 0
    assert "input is 0 V" in result.stderr
