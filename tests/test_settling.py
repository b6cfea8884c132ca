import math

import numpy as np
import pytest

from measure import MeasureError, NotSettled
from measure.settling import crossings, pulses, settling_time, step_settling

TAU = 8e-9
LONG = 600e-9


def run_of_samples(signals, tau, samples=5):
    p1, p2 = signals.phases(samples, last_p2=LONG)
    stop = p2[0][-1] + LONG + 100e-9
    t = signals.grid(stop, signals.corners(*p1) + signals.corners(*p2) + list(p1[0]) + list(p2[0]))

    # Events in time order: P1 resets towards 0, P2 settles towards 1 V. Pulses ahead
    # of the measured one settle twice as slowly, so that picking one of them shows.
    slow = [(rise, 2 * tau) for rise in p2[0][:-2]]
    events = sorted([(rise, None) for rise in p1[0]] + slow + [(rise, tau) for rise in p2[0][-2:]])
    y = np.zeros_like(t)
    for rise, constant in events:
        after = t >= rise
        start = np.interp(rise, t, y)
        if constant is None:
            y[after] = start * np.exp(-(t[after] - rise) / 2e-9)
        else:
            y[after] = 1.0 + (start - 1.0) * np.exp(-(t[after] - rise) / constant)
    return t, y, signals.clock(t, *p1), signals.clock(t, *p2)


# EDGES
def test_crossings_direction_and_interpolation():
    t = np.linspace(0, 1e-6, 2001)
    v = np.sin(2 * np.pi * 3e6 * t)

    up = crossings(t, v, 0.5, rising=True)
    down = crossings(t, v, 0.5, rising=False)

    period = 1 / 3e6
    np.testing.assert_allclose(up, (1 / 12 + np.arange(3)) * period, atol=2e-11)
    np.testing.assert_allclose(down, (5 / 12 + np.arange(3)) * period, atol=2e-11)


def test_pulses_drop_cut_ones(signals):
    t = signals.grid(1e-6)
    clock = signals.clock(t, [-50e-9, 200e-9, 900e-9], [100e-9, 300e-9, 400e-9])

    found = pulses(t, clock)

    np.testing.assert_allclose(found, [[200e-9, 500e-9]], atol=1e-12)


# SETTLING TIME
def test_exponential_settling_time(signals):
    t = signals.grid(200e-9, step=0.5e-9)
    y = 1 - np.exp(-t / TAU)

    found = settling_time(t, y, 0.0, 200e-9, 1.0, 1e-3)

    assert found == pytest.approx(TAU * math.log(1e3), rel=0.01)


def test_negative_step_settles_the_same(signals):
    t = signals.grid(200e-9, step=0.5e-9)
    y = -0.1 + np.exp(-t / TAU)

    assert settling_time(t, y, 0.0, 200e-9, -0.1, 1e-3) == pytest.approx(TAU * math.log(1e3), rel=0.01)


def test_last_exit_counts_not_first_entry():
    t = np.array([0, 10, 20, 21, 22, 40]) * 1e-9
    y = np.array([0, 1, 1, 1.01, 1, 1])

    found = settling_time(t, y, 5e-9, 40e-9, 1.0, 0.005)

    assert found == pytest.approx(21.5e-9 - 5e-9, rel=1e-9)


def test_already_settled_is_zero():
    t = np.linspace(0, 1e-7, 11)

    assert settling_time(t, np.full(11, 1.0005), 0.0, 1e-7, 1.0, 1e-3) == 0.0


def test_outside_at_stop_is_not_settled(signals):
    t = signals.grid(200e-9)
    y = 1 - np.exp(-t / TAU)

    with pytest.raises(NotSettled):
        settling_time(t, y, 0.0, 40e-9, 1.0, 1e-3)


# STEP BETWEEN P2 PULSES
def test_step_settling_against_known_time_constant(signals):
    t, y, _, p2 = run_of_samples(signals, TAU)

    step, (coarse, fine) = step_settling(t, y, p2, [1e-3, 1e-4])

    assert step == pytest.approx(1.0, rel=1e-6)
    assert coarse == pytest.approx(TAU * math.log(1e3), rel=0.02)
    assert fine == pytest.approx(TAU * math.log(1e4), rel=0.02)


def test_slow_output_is_a_measured_miss(signals):
    t, y, _, p2 = run_of_samples(signals, 12e-9)

    _, (coarse, fine) = step_settling(t, y, p2, [1e-3, 1e-4])

    assert coarse == pytest.approx(12e-9 * math.log(1e3), rel=0.02)
    assert math.isnan(fine)


def test_p1_as_phase_is_rejected(signals):
    t, y, p1, _ = run_of_samples(signals, TAU)

    with pytest.raises(MeasureError, match="not 3 times"):
        step_settling(t, y, p1, [1e-3])


def test_p1_edges_give_another_time(signals):
    t, y, p1, p2 = run_of_samples(signals, TAU)
    level = 0.9
    p1_rise = crossings(t, p1, level)[-2]
    p2_rise, p2_fall = pulses(t, p2)[-2]

    right = settling_time(t, y, p2_rise, p2_fall, 1.0, 1e-3)
    wrong = settling_time(t, y, p1_rise, p2_fall, 1.0, 1e-3)

    assert right == pytest.approx(TAU * math.log(1e3), rel=0.02)
    assert wrong > 1.5 * right


def test_short_last_pulse_is_an_error(signals):
    p1, p2 = signals.phases(4, last_p2=2 * signals.p2_width)
    t = signals.grid(1e-6)

    with pytest.raises(MeasureError, match="not 3 times"):
        step_settling(t, np.zeros_like(t), signals.clock(t, *p2), [1e-3])


def test_one_pulse_is_an_error(signals):
    t = signals.grid(1e-6)

    with pytest.raises(MeasureError, match="at least 2"):
        step_settling(t, np.zeros_like(t), signals.clock(t, [100e-9], [600e-9]), [1e-3])


# COMMAND
def test_settle_command(tmp_path, signals, process):
    t, y, p1, p2 = run_of_samples(signals, 12e-9)
    signals.write(tmp_path / "settle.txt", {"time": t, "vod": y, "p1": p1, "p2": p2})

    result = process("measure.settle", "settle.txt", "--output", "vod", "--phase", "p2")
    figures = signals.figures(result.stdout)

    assert result.returncode == 0, result.stderr
    assert figures["t_settle_ns"] == pytest.approx(12 * math.log(1e3), rel=0.02)
    assert math.isnan(figures["t_settle_fine_ns"])
    assert figures["step_v"] == pytest.approx(1.0, rel=1e-6)
    assert "note: not settled within P2" in result.stdout.splitlines()


def test_settle_command_names_and_swapped_phase(tmp_path, signals, command):
    t, y, p1, p2 = run_of_samples(signals, TAU)
    signals.write(tmp_path / "settle.txt", {"time": t, "vod": y, "p1": p1, "p2": p2})

    good = command("measure.settle", tmp_path / "settle.txt", "--output", "vod", "--phase", "p2",
                   "--name", "ts", "--fine-name", "tf")
    swapped = command("measure.settle", "settle.txt", "--output", "vod", "--phase", "p1")

    assert good.returncode == 0, good.stderr
    assert set(signals.figures(good.stdout)) == {"ts", "tf", "step_v"}
    assert "note" not in good.stdout
    assert swapped.returncode != 0
    assert swapped.stdout == ""
    assert "settle.txt" in swapped.stderr


def test_settle_command_fails_on_bad_files(process, signals):
    garbled = process("measure.settle", signals.cases / "garbled_row.txt", "--output", "vod", "--phase", "p2")
    absent = process("measure.settle", "absent.txt", "--output", "vod", "--phase", "p2")

    assert garbled.returncode != 0 and "garbled_row.txt:3:" in garbled.stderr
    assert absent.returncode != 0 and "absent.txt" in absent.stderr
