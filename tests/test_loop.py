import math

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import double_injection, phase_margin

F = np.logspace(3, 10, 141)
SPLIT = 0.3 + 0.1j  # share of 1/(1 + T) seen by the voltage injection


def integrator_and_pole(f, unity, pole):
    s = 1j * f
    return unity / s / (1 + s / pole)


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


def test_first_fall_through_unity_counts():
    log_f = np.log10(F)
    magnitude_db = np.interp(log_f, [3, 6, 7, 8, 10], [20, -10, 10, -20, -40])
    phase_deg = -30 - 10 * (log_f - 3)
    T = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))

    crossover, margin = phase_margin(F, T)

    assert crossover == pytest.approx(1e5, rel=1e-6)
    assert margin == pytest.approx(130, abs=1e-6)


def test_loop_gain_below_one_from_the_start():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(F, 0.5 / (1 + 1j * F / 1e6))


def test_loop_gain_never_falls_through_one():
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(F, 1e6 / (1 + 1j * F / 1e12))


# COMMAND
def write_loop(signals, path, pole):
    tv, ti = injection_ratios(integrator_and_pole(F, 10e6, pole))
    signals.write(path, {"frequency": F, "tv": tv, "ti": ti})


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
    signals.write(tmp_path / "named.txt", {"frequency": F, "tva": tv, "tia": ti})
    signals.write(tmp_path / "real.txt", {"frequency": F, "tv": tv.real, "ti": ti.real})

    named = command("measure.loop", "named.txt", "--name", "pm_cm_deg", "--tv", "tva", "--ti", "tia")
    real = command("measure.loop", "real.txt", "--name", "pm_cm_deg")
    absent = command("measure.loop", "named.txt", "--name", "pm_cm_deg")

    assert named.returncode == 0, named.stderr
    assert signals.figures(named.stdout)["pm_cm_deg"] == pytest.approx(
        integrator_and_pole_answer(10e6, 20e6)[1], abs=0.3)
    assert real.returncode != 0 and real.stdout == "" and "is real" in real.stderr
    assert absent.returncode != 0 and "no column 'tv'" in absent.stderr
