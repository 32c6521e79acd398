"""The noise log reader: the SPARSE solver, the figure, refusals."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_log  # noqa: E402
from noise_log import BadRun  # noqa: E402

SPARSE = "Using SPARSE 1.3 as Direct Linear Solver\n"


def test_reads_the_figure():
    assert noise_log.check(SPARSE + "input_noise_uv = 2.1099e+02\n") == pytest.approx(210.99)


def test_klu_log_fails():
    with pytest.raises(BadRun):
        noise_log.check("Using KLU as Direct Linear Solver\ninput_noise_uv = 210.99\n")


def test_missing_solver_line_fails():
    with pytest.raises(BadRun):
        noise_log.check("input_noise_uv = 210.99\n")


def test_missing_figure_fails():
    with pytest.raises(BadRun):
        noise_log.check(SPARSE + "integration_ns = 0.5\n")


def test_garbled_figure_fails():
    with pytest.raises(BadRun):
        noise_log.check(SPARSE + "input_noise_uv = nan(ind)\n")


def test_zero_figure_fails():
    with pytest.raises(BadRun):
        noise_log.check(SPARSE + "input_noise_uv = 0\n")
