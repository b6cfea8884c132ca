import contextlib
import importlib
import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain pytest leaves the project root off the path, python3 -m pytest puts it on.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402


class Signals:
    """Synthetic bench waveforms on uneven time steps, as a simulator returns them."""

    cases = ROOT / "tests" / "cases"
    period = 200e-9  # one sample, 20 ticks of 10 ns
    edge = 0.2e-9
    high = 1.8

    # P2 is made a little longer than P1 so that a swapped phase moves every edge.
    p1_delay, p1_width = 1e-9, 95e-9
    p2_delay, p2_width = 101e-9, 97e-9

    @staticmethod
    def grid(stop, breakpoints=(), step=0.2e-9, seed=1):
        steps = np.random.default_rng(seed).uniform(0.1 * step, step, int(2 * stop / step) + 10)
        t = np.concatenate([[0.0], np.cumsum(steps)])
        t = np.concatenate([t[t < stop], [stop], [b for b in breakpoints if 0 < b < stop]])
        return np.unique(t)

    @classmethod
    def corners(cls, rises, widths):
        points = []
        for rise, width in zip(rises, widths):
            points += [rise - cls.edge / 2, rise + cls.edge / 2,
                       rise + width - cls.edge / 2, rise + width + cls.edge / 2]
        return points

    @classmethod
    def clock(cls, t, rises, widths):
        points = cls.corners(rises, widths)
        levels = [0.0, cls.high, cls.high, 0.0] * len(rises)
        return np.interp(t, points, levels, left=0.0, right=0.0)

    @classmethod
    def phases(cls, samples, last_p2=None):
        """P1 and P2 rises and widths of a run of samples, the last P2 stretched to last_p2."""
        starts = np.arange(samples) * cls.period
        p1 = (starts + cls.p1_delay, np.full(samples, cls.p1_width))
        p2 = (starts + cls.p2_delay, np.full(samples, cls.p2_width))
        if last_p2 is not None:
            p2[1][-1] = last_p2
        return p1, p2

    @staticmethod
    def write(path, columns):
        names, blocks = [], []
        for name, vector in columns.items():
            vector = np.asarray(vector)
            if np.iscomplexobj(vector):
                names += [name, name]
                blocks += [vector.real, vector.imag]
            else:
                names.append(name)
                blocks.append(vector)
        table = np.column_stack(blocks)
        with open(path, "w") as stream:
            stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
            for row in table:
                stream.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
        return path

    @staticmethod
    def figures(text):
        found = {}
        for line in text.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                found[name.strip()] = float(value)
        return found


@pytest.fixture
def signals():
    return Signals


@pytest.fixture
def process(tmp_path):
    """Run python3 -m MODULE from the project root with SIGNOFF_DIR at tmp_path."""

    def run(module, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def command(tmp_path, monkeypatch):
    """Run a command's main in this process, as python3 -m would, to save the start-up time."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(module, *arguments):
        main = importlib.import_module(module).main
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                returncode = measure.run(main, module, [str(argument) for argument in arguments])
            except SystemExit as exit:
                returncode = exit.code
        return subprocess.CompletedProcess(module, returncode, stdout.getvalue(), stderr.getvalue())

    return run
