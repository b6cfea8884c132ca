import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_transient_columns():
    data = read(CASES / "transient.txt")

    assert list(data) == ["time", "vod", "p2"]
    assert data.scale == "time"
    np.testing.assert_allclose(data["time"], [0, 1e-10, 2.5e-10, 4e-10])
    np.testing.assert_allclose(data["vod"], [0, 1e-3, 2.5e-3, 4e-3])
    assert not np.iscomplexobj(data["p2"])


def test_doubled_name_reads_complex():
    data = read(CASES / "ac.txt")

    assert data.scale == "frequency"
    assert list(data) == ["frequency", "tv", "ti"]
    np.testing.assert_allclose(data["tv"], [1e3 - 10j, 1e2 - 1e2j, 10 - 10j])
    np.testing.assert_allclose(data["ti"], [2e3, 2e2 - 50j, 20 - 20j])


def test_selected_columns_only():
    data = read(CASES / "transient.txt", ["p2"])

    assert list(data) == ["time", "p2"]


@pytest.mark.parametrize("case, line, words", [
    ("empty.txt", None, "empty"),
    ("blank.txt", None, "empty"),
    ("no_header.txt", 1, "no vector names"),
    ("garbled_row.txt", 3, "4 values where the header has 3"),
    ("truncated.txt", 4, "2 values where the header has 3"),
    ("not_number.txt", 3, "'1.0000O000e-03' is not a number"),
    ("nan.txt", 4, "'nan' is not finite"),
    ("infinity.txt", 3, "'-inf' is not finite"),
    ("overflow.txt", 4, "not finite"),
    ("not_increasing.txt", 4, "does not increase"),
    ("one_row.txt", 2, "at least 2"),
    ("repeated_name.txt", 1, "'vod' appears twice apart"),
    ("no_single_scale.txt", 1, "set wr_singlescale"),
])
def test_malformed_file_names_file_and_line(case, line, words):
    path = CASES / case
    with pytest.raises(MeasureError) as caught:
        read(path)

    where = f"{path}:{line}:" if line else f"{path}:"
    assert str(caught.value).startswith(where)
    assert words in str(caught.value)


def test_missing_column():
    path = CASES / "missing_column.txt"
    with pytest.raises(MeasureError, match="no column 'p2'") as caught:
        read(path, ["vod", "p2"])

    assert str(caught.value).startswith(f"{path}:1:")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(MeasureError, match="cannot read") as caught:
        read(path)

    assert str(path) in str(caught.value)


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_round_trip_of_written_file(tmp_path, signals):
    t = signals.grid(50e-9)
    vector = np.sin(t * 1e8) + 1j * np.cos(t * 1e8)
    path = signals.write(tmp_path / "round.txt", {"time": t, "x": vector, "y": t * 2})

    data = read(path)

    np.testing.assert_allclose(data["x"], vector, rtol=1e-8, atol=1e-12)
    np.testing.assert_allclose(data["y"], t * 2, rtol=1e-8)


# PLOT SCRIPT
@pytest.fixture(scope="module")
def plot_script():
    specification = importlib.util.spec_from_file_location("plot_waveform", ROOT / "scripts" / "plot_waveform.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


@pytest.mark.parametrize("case, columns", [("transient.txt", ["vod", "p2"]), ("ac.txt", ["tv", "ti"])])
def test_plot_script_writes_png(tmp_path, plot_script, case, columns):
    picture = tmp_path / "plot.png"

    assert plot_script.main([str(CASES / case), *columns, "-o", str(picture), "--title", case]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_script_fails_on_missing_column(tmp_path, plot_script, capsys):
    picture = tmp_path / "plot.png"

    assert plot_script.main([str(CASES / "missing_column.txt"), "p2", "-o", str(picture)]) != 0
    assert "no column 'p2'" in capsys.readouterr().err
    assert not picture.exists()
