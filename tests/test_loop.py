import math

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import NoCrossing, double_injection, phase_margin

F = np.logspace(1, 10, 181)
SPLIT = 0.3 + 0.1j  # share of 1/(1 + T) seen by the voltage injection
DC_GAIN = 1e5


def integrator_and_pole(f, unity, pole):
    """A loop of gain 1e5, its first pole far below the sweep's start, an integrator from there."""
    s = 1j * f
    return unity / (s + unity / DC_GAIN) / (1 + s / pole)


def integrator_and_pole_answer(unity, pole):
    crossover = math.sqrt(pole**2 / 2 * (math.sqrt(1 + 4 * unity**2 / pole**2) - 1))
    return crossover, 90 - math.degrees(math.atan(crossover / pole))


def injection_ratios(T):
    return (1 + T) / SPLIT - 1, (1 + T) / (1 - SPLIT) - 1


# DOUBLE INJECTION
def test_double_injection_recovers_loop_gain():
    T = integrator_and_pole(F, 10e6, 20e6)

    np.testing.assert_allclose(double_injection(*injection_ratios(T)), T, rtol=1e-9)


def test_ideal_voltage_injection_gives_tv():
    tv = integrator_and_pole(F, 10e6, 20e6)

    np.testing.assert_allclose(double_injection(tv, np.full_like(tv, 1e12)), tv, rtol=1e-6)


# PHASE MARGIN
@pytest.mark.parametrize("pole", [5e6, 20e6])
def test_phase_margin_of_two_pole_loop(pole):
    crossover, margin = integrator_and_pole_answer(10e6, pole)

    found_crossover, found_margin = phase_margin(F, integrator_and_pole(F, 10e6, pole))

    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.3)


def test_phase_past_minus_180_is_unwrapped():
    T = 100 / (1 + 1j * F / 1e6) ** 3
    crossover = 1e6 * math.sqrt(100 ** (2 / 3) - 1)

    found_crossover, found_margin = phase_margin(F, T)

    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e6)), abs=0.3)
    assert found_margin < 0


def shaped_loop(points_db, points_deg):
    log_f = np.log10(F)
    magnitude_db = np.interp(log_f, *zip(*points_db))
    phase_deg = np.interp(log_f, *zip(*points_deg))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


MAGNITUDE = [(1, 60), (3, 20), (6, -10), (7, 10), (8, -20), (10, -40)]  # log10 Hz, dB: three crossings


def test_every_crossing_counts_worst_last():
    T = shaped_loop(MAGNITUDE, [(1, -10), (3, -30), (10, -100)])

    crossover, margin = phase_margin(F, T)

    # Crossings at 1e5, 10**6.5 and 10**(22/3) Hz, with phases of -50, -65 and -73.3 degrees.
    assert crossover == pytest.approx(10 ** (22 / 3), rel=1e-6)
    assert margin == pytest.approx(180 - 30 - 70 * (22 / 3 - 3) / 7, abs=1e-6)


def test_every_crossing_counts_worst_first():
    T = shaped_loop(MAGNITUDE, [(1, -10), (3, -30), (5, -150), (6, -60), (10, -100)])

    crossover, margin = phase_margin(F, T)

    assert crossover == pytest.approx(1e5, rel=1e-6)
    assert margin == pytest.approx(30, abs=1e-6)


def test_loop_of_the_wrong_sign_is_refused():
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        phase_margin(F, -integrator_and_pole(F, 10e6, 20e6))


def test_loop_swept_from_above_its_first_pole_is_refused():
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        phase_margin(F[F > 1e5], integrator_and_pole(F[F > 1e5], 10e6, 20e6))


def test_sign_is_read_where_the_gain_peaks():
    # Leakage in a held phase gives the lowest decade a lead of 60 degrees and less gain.
    T = shaped_loop([(1, 20), (3, 40), (6, 10), (7, -10), (10, -70)], [(1, 70), (3, 0), (6, -90), (10, -150)])

    crossover, margin = phase_margin(F, T)

    assert crossover == pytest.approx(10 ** 6.5, rel=1e-6)
    assert margin == pytest.approx(180 - 90 - 60 * 0.5 / 4, abs=1e-6)


def test_loop_gain_below_one_everywhere_has_no_crossover():
    with pytest.raises(NoCrossing, match="below 1 at every frequency"):
        phase_margin(F, 0.5 / (1 + 1j * F / 1e6))


def test_loop_gain_that_rises_through_one_counts():
    T = shaped_loop([(1, -6), (5, 10), (7, 10), (8, -20), (10, -40)], [(1, -10), (10, -100)])

    crossover, margin = phase_margin(F, T)

    # Up through 1 at 10**(1 + 6 / 4) Hz with -22.5 deg, down at 10**(7 + 1 / 3) with -73.3 deg.
    assert crossover == pytest.approx(10 ** (22 / 3), rel=1e-6)
    assert margin == pytest.approx(180 - 10 - 90 * (22 / 3 - 1) / 9, abs=1e-6)


def test_loop_that_the_injection_does_not_reach_fails():
    with pytest.raises(MeasureError, match="does not reach a loop"):
        phase_margin(F, 1e-3 / (1 + 1j * F / 1e6))


def test_loop_gain_never_falls_through_one():
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(F, 1e6 / (1 + 1j * F / 1e12))


# COMMAND
def write_loop(signals, path, pole, held=1.0):
    tv, ti = injection_ratios(integrator_and_pole(F, 10e6, pole))
    signals.write(path, {"frequency": F, "tv": tv, "ti": ti, "held": np.full(len(F), held)})


@pytest.mark.parametrize("order", [(5e6, 20e6), (20e6, 5e6)])
def test_loop_command_reports_smallest_margin(tmp_path, signals, process, order):
    for number, pole in enumerate(order, start=1):
        write_loop(signals, tmp_path / f"loop{number}.txt", pole)

    result = process("measure.loop", "loop1.txt", "loop2.txt", "--name", "pm_az_deg")
    figures = signals.figures(result.stdout)

    assert result.returncode == 0, result.stderr
    worst_crossover, worst = integrator_and_pole_answer(10e6, 5e6)
    assert figures["pm_az_deg"] == pytest.approx(worst, abs=0.3)
    assert figures["pm_az_deg_fc_mhz"] == pytest.approx(worst_crossover * 1e-6, rel=0.01)
    for number, pole in enumerate(order, start=1):
        crossover, margin = integrator_and_pole_answer(10e6, pole)
        assert figures[f"pm_az_deg_{number}"] == pytest.approx(margin, abs=0.3)
        assert figures[f"pm_az_deg_{number}_fc_mhz"] == pytest.approx(crossover * 1e-6, rel=0.01)


def test_loop_command_column_names_and_errors(tmp_path, signals, command):
    tv, ti = injection_ratios(integrator_and_pole(F, 10e6, 20e6))
    held = np.ones(len(F))
    signals.write(tmp_path / "named.txt", {"frequency": F, "tva": tv, "tia": ti, "held": held})
    signals.write(tmp_path / "real.txt", {"frequency": F, "tv": tv.real, "ti": ti.real, "held": held})

    named = command("measure.loop", "named.txt", "--name", "pm_cm_deg", "--tv", "tva", "--ti", "tia")
    real = command("measure.loop", "real.txt", "--name", "pm_cm_deg")
    absent = command("measure.loop", "named.txt", "--name", "pm_cm_deg")

    assert named.returncode == 0, named.stderr
    assert signals.figures(named.stdout)["pm_cm_deg"] == pytest.approx(
        integrator_and_pole_answer(10e6, 20e6)[1], abs=0.3)
    assert real.returncode != 0 and real.stdout == "" and "is real" in real.stderr
    assert absent.returncode != 0 and "no column 'tv'" in absent.stderr


def test_refused_operating_point_is_a_failing_figure(tmp_path, signals, command):
    write_loop(signals, tmp_path / "good.txt", 20e6)
    write_loop(signals, tmp_path / "refused.txt", 20e6, held=0.0)

    result = command("measure.loop", "good.txt", "refused.txt", "--name", "pm_amp_deg")

    assert result.returncode == 0, result.stderr
    assert "pm_amp_deg = nan" in result.stdout.splitlines()
    assert "refused.txt: the held operating point was refused" in result.stdout


def test_loop_of_the_wrong_sign_is_a_failing_figure(tmp_path, signals, command):
    write_loop(signals, tmp_path / "good.txt", 20e6)
    tv, ti = injection_ratios(-integrator_and_pole(F, 10e6, 20e6))
    signals.write(tmp_path / "negated.txt", {"frequency": F, "tv": tv, "ti": ti, "held": np.ones(len(F))})

    result = command("measure.loop", "good.txt", "negated.txt", "--name", "pm_cm_deg")

    assert result.returncode == 0, result.stderr
    assert "pm_cm_deg = nan" in result.stdout.splitlines()
    assert "negated.txt: phase is" in result.stdout and "not a negative-feedback loop" in result.stdout


def test_loop_without_held_column_fails(tmp_path, signals, command):
    tv, ti = injection_ratios(integrator_and_pole(F, 10e6, 20e6))
    signals.write(tmp_path / "bare.txt", {"frequency": F, "tv": tv, "ti": ti})

    result = command("measure.loop", "bare.txt", "--name", "pm_amp_deg")

    assert result.returncode != 0 and result.stdout == ""
    assert "no column 'held'" in result.stderr


def test_loop_without_crossover_sets_no_margin(tmp_path, signals, command):
    write_loop(signals, tmp_path / "crossed.txt", 20e6)
    tv, ti = injection_ratios(0.5 / (1 + 1j * F / 1e6))
    signals.write(tmp_path / "low.txt", {"frequency": F, "tv": tv, "ti": ti, "held": np.ones(len(F))})

    both = command("measure.loop", "low.txt", "crossed.txt", "--name", "pm_cm_deg")
    alone = command("measure.loop", "low.txt", "--name", "pm_cm_deg")

    assert both.returncode == 0, both.stderr
    assert signals.figures(both.stdout)["pm_cm_deg"] == pytest.approx(
        integrator_and_pole_answer(10e6, 20e6)[1], abs=0.3)
    assert "low.txt: |T| stays below 1 at every frequency" in both.stdout
    assert alone.returncode != 0 and alone.stdout == ""
