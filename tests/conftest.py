"""Shared helpers for the measurement tests: file writers and a runner for
the `python3 -m meas.X` entry points in a temporary $SIGNOFF_DIR."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_wrdata(path, t, *vectors):
    """Write an ngspice-style wrdata file: t, v pairs for each vector."""
    cols = []
    for v in vectors:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def pwl(t, points):
    """Piecewise-linear waveform through (time, value) points, held at both ends."""
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


def time_grid(t_end, step, breakpoints=(), seed=1):
    """A rising, uneven time grid like a simulator's, through the breakpoints."""
    rng = np.random.default_rng(seed)
    n = int(t_end / step)
    t = np.arange(n + 1) * step
    t[1:-1] += rng.uniform(-0.3, 0.3, n - 1) * step
    return np.unique(np.concatenate((t, np.asarray(breakpoints, dtype=float))))


@pytest.fixture
def run_meas(tmp_path):
    """Run `python3 -m meas.MODULE [mode]` in a folder; returns (rc, stdout, stderr)."""

    def run(module, *args, folder=None):
        env = dict(os.environ, SIGNOFF_DIR=str(folder or tmp_path))
        p = subprocess.run([sys.executable, "-m", f"meas.{module}", *args],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        return p.returncode, p.stdout, p.stderr

    return run


def figures(stdout):
    """Parse `name = number` lines."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition("=")
        if eq:
            out[name.strip()] = float(value)
    return out


def assert_fails(result):
    rc, out, err = result
    assert rc != 0, "a bad input must fail"
    assert "=" not in out, f"no figure may be printed on a bad input: {out!r}"
    assert err.strip(), "the failure must say why"
