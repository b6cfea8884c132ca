import numpy as np
import pytest

from measure import MeasureError
from measure.recovery import samples_to_valid

INPUTS = [0.25, 1.0, -0.3, 0.4, -0.2, -1.0, 0.3, 0.1, -0.45]


def outputs(inputs, late):
    """Twice each input, and 30 mV off for the samples listed in late."""
    values = 2 * np.array(inputs)
    for index in late:
        values[index] += 0.03
    return values


# SAMPLES TO VALID
@pytest.mark.parametrize("late, expected", [([2, 3, 6], 2), ([2, 6, 7], 2), ([2], 1), ([], 0)])
def test_samples_to_valid_worst_of_both_events(late, expected):
    count, events = samples_to_valid(outputs(INPUTS, [1, 5] + late), INPUTS, 2.0, 1e-3, 0.5)

    assert (count, events) == (expected, 2)


def test_a_late_sample_after_a_valid_one_counts():
    # Sample 2 is valid, sample 3 is not, so the run counts from sample 4 on.
    count, _ = samples_to_valid(outputs(INPUTS, [1, 5, 3]), INPUTS, 2.0, 1e-3, 0.5)

    assert count == 2


def test_band_is_relative():
    # 0.4% off is valid and 0.6% off is not, at a small and at a large input.
    inputs = [0.25, 1.0, 0.05, 0.45, 0.3]
    for index in (2, 3):
        values = 2 * np.array(inputs)
        values[1] = 1.2
        values[index] *= 1.004
        assert samples_to_valid(values, inputs, 2.0, 5e-3, 0.5) == (0, 1)
        values[index] *= 1.002
        assert samples_to_valid(values, inputs, 2.0, 5e-3, 0.5) == (index - 1, 1)


def test_samples_that_never_recover_fail():
    with pytest.raises(MeasureError, match="never become valid"):
        samples_to_valid(outputs(INPUTS, [1, 5, 8]), INPUTS, 2.0, 1e-3, 0.5)


def test_no_over_range_sample_fails():
    with pytest.raises(MeasureError, match="no sample has an input beyond"):
        samples_to_valid(outputs(INPUTS, []), INPUTS, 2.0, 1e-3, 2.0)


# COMMAND
def write_run(signals, path, late):
    samples = len(INPUTS)
    p1, p2 = signals.phases(samples)
    t = signals.grid(samples * signals.period, signals.corners(*p1) + signals.corners(*p2), step=1e-9)
    changes = [0.0] + [k * signals.period + 150e-9 for k in range(samples - 1)]
    signal = np.array(INPUTS)[np.searchsorted(changes, t, side="right") - 1]
    values = outputs(INPUTS, late)
    output = values[np.clip(np.searchsorted(p2[0], t, side="right") - 1, 0, samples - 1)]
    signals.write(path, {"time": t, "vod": output, "vid": signal,
                         "p1": signals.clock(t, *p1), "p2": signals.clock(t, *p2)})


def test_recovery_command(tmp_path, signals, command):
    write_run(signals, tmp_path / "run.txt", [1, 2, 5, 6, 7])

    result = command("measure.recovery", "run.txt", "--output", "vod", "--phase", "p2", "--input", "vid",
                     "--sampling", "p1")

    assert result.returncode == 0, result.stderr
    assert signals.figures(result.stdout) == {"samples_to_valid": 2, "over_range_samples": 2}


def test_recovery_with_swapped_phases_fails(tmp_path, signals, command):
    # Sampling on P2 reads each input a sample late, so the over-range samples move and the run fails.
    write_run(signals, tmp_path / "run.txt", [1, 5])

    result = command("measure.recovery", "run.txt", "--output", "vod", "--phase", "p2", "--input", "vid",
                     "--sampling", "p2")

    assert result.returncode != 0 and result.stdout == ""


def test_recovery_of_a_garbled_file_fails(tmp_path, signals, command):
    write_run(signals, tmp_path / "run.txt", [1, 5])
    text = (tmp_path / "run.txt").read_text().splitlines()
    text[40] = text[40][:30] + " x1.0e-3 " + text[40][40:]
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")

    result = command("measure.recovery", "garbled.txt", "--output", "vod", "--phase", "p2", "--input", "vid",
                     "--sampling", "p1")

    assert result.returncode != 0 and result.stdout == ""
