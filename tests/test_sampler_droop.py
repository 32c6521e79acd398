import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "sampler_track.sp"
LSB = 2.0 / 1024
STEPS = [750e-9 + 62.5e-9 * k for k in range(9)]
END = 2400e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def droop_section():
    text = DECK.read_text()
    match = re.search(r"(?ms)^\* hold droop up to the b0 decision.*?^  echo \"droop: \$&failed readings failed\"\nend\n", text)
    assert match, "droop section not found in the deck"
    return match[0]


def plate(drift_per_s, step_volts, start=0.25):
    """PWL of a held plate: steps as in a conversion, plus a steady drift from each sampling edge."""
    points = [(0.0, start)]
    for offset in (0.0, 1e-6):
        level = start
        edges = [687.5e-9 + offset] + [step + offset for step in STEPS] + [687.5e-9 + offset + 600e-9]
        for first, second in zip(edges, edges[1:]):
            points.append((first + 0.2e-9, level))
            level += drift_per_s * (second - first - 0.2e-9)
            points.append((second, level))
            if second - offset in STEPS:
                level += step_volts
        level = start
    points.sort()
    return " ".join(f"{time:.6e} {value:.9f}" for time, value in points)


def run(tmp_path, drift_p, drift_n, stop=END):
    deck = f"""droop test
vtop_p top_p 0 pwl({plate(drift_p, 0.05)})
vtop_n top_n 0 pwl({plate(drift_n, -0.05, 0.75)})
rload_p top_p 0 1meg
rload_n top_n 0 1meg
.tran 0.1n {stop:.6e}
.control
run
{droop_section()}
.endc
.end
"""
    path = tmp_path / "droop.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = dict(re.findall(r"^(droop\w*) = (\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_steady_drift_is_read_over_the_whole_hold(tmp_path):
    # 1 uV/ns on P from the sampling edge to the b0 decision (597.5 ns) is 0.306 LSB
    figures = run(tmp_path, 1e3, 0.0)
    assert figures["droop_lsb"] == pytest.approx(1e3 * 597.5e-9 / LSB, rel=0.03)


def test_steps_alone_read_as_no_droop(tmp_path):
    figures = run(tmp_path, 0.0, 0.0)
    assert figures["droop_lsb"] < 1e-3


def test_worst_side_and_sign_in_either_order(tmp_path):
    one = run(tmp_path, 1e3, -0.5e3)
    other = run(tmp_path, -0.5e3, 1e3)
    assert one["droop_lsb"] == pytest.approx(1.5e3 * 597.5e-9 / LSB, rel=0.03)
    assert other["droop_lsb"] == pytest.approx(one["droop_lsb"], rel=1e-3)
    assert one["droop_side_lsb"] == pytest.approx(1e3 * 597.5e-9 / LSB, rel=0.03)


def test_cut_run_fails_the_figure(tmp_path):
    figures = run(tmp_path, 0.0, 0.0, stop=1000e-9)
    assert "droop_lsb" not in figures
