import importlib.util
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from model import switching_energy as energy

SCRIPT = Path(__file__).resolve().parent.parent / "model" / "switching_energy.py"


@pytest.fixture(scope="module")
def ten_bits():
    return {
        "conventional": energy.enumerate_energy(energy.conventional_conversion, 10),
        "mcs": energy.enumerate_energy(energy.mcs_conversion, 10),
    }


# known answers by hand

def test_one_bit():
    # the MSB trial puts C of 2C at VREF on each side, the top plate follows by
    # Vref/2, so each side draws C Vref/2 from Vref
    assert energy.enumerate_energy(energy.conventional_conversion, 1)[0] == 1
    assert energy.conventional_closed_form(1) == 1
    assert energy.enumerate_energy(energy.mcs_conversion, 1)[0] == 0
    assert energy.mcs_closed_form(1) == 0


def test_two_bits():
    # conventional, one side of 4C: 1 for the MSB trial, then 1/4 after a 1 and
    # 5/4 after a 0, so 1.75 a side and 3.5 for the pair
    assert energy.enumerate_energy(energy.conventional_conversion, 2)[0] == Fraction(7, 2)
    assert energy.conventional_closed_form(2) == Fraction(7, 2)

    # merged capacitor switching, one side of 2C: C goes from VCM to VREF and
    # the top plate follows by Vref/4, so C (Vref/2 - Vref/4) from Vref
    assert energy.enumerate_energy(energy.mcs_conversion, 2)[0] == Fraction(1, 4)
    assert energy.mcs_closed_form(2) == Fraction(1, 4)


def test_one_step_of_one_side():
    side = energy.Side([2, 1, 1], energy.GROUND, Fraction(0))
    assert side.switch({0: energy.VREF}) == Fraction(1)
    assert side.top == Fraction(1, 2)
    assert side.switch({0: energy.GROUND, 1: energy.VREF}) == Fraction(5, 4)
    assert side.top == Fraction(1, 4)


def test_published_values_at_ten_bits(ten_bits):
    assert float(energy.conventional_closed_form(10)) == pytest.approx(1363.3, abs=0.05)
    assert float(energy.mcs_closed_form(10)) == pytest.approx(170.2, abs=0.05)
    assert float(ten_bits["conventional"][0]) == pytest.approx(1363.3, abs=0.05)
    assert float(ten_bits["mcs"][0]) == pytest.approx(170.2, abs=0.05)


def test_enumeration_matches_closed_forms():
    for bits in range(1, 9):
        assert energy.enumerate_energy(energy.conventional_conversion, bits)[0] == energy.conventional_closed_form(bits)
        assert energy.enumerate_energy(energy.mcs_conversion, bits)[0] == energy.mcs_closed_form(bits)


def test_every_code_comes_out(ten_bits):
    assert ten_bits["conventional"][1] == list(range(1024))
    assert ten_bits["mcs"][1] == list(range(1024))


# wrong variants must be seen

def patched(tmp_path, name):
    """The script with a deliberate test bug from tests/faults, as a module of its own."""
    root = tmp_path / name
    (root / "model").mkdir(parents=True)
    (root / "model" / "switching_energy.py").write_text(SCRIPT.read_text())
    with open(SCRIPT.parents[1] / "tests" / "faults" / f"{name}.patch") as text:
        subprocess.run(["patch", "-p1", "-s"], cwd=root, stdin=text, check=True)
    spec = importlib.util.spec_from_file_location(f"energy_{name}", root / "model" / "switching_energy.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swapped_direction_fails(tmp_path):
    wrong = patched(tmp_path, "energy_mcs_swapped")
    mcs, codes = wrong.enumerate_energy(wrong.mcs_conversion, 10)
    assert energy.error_pct(mcs, energy.mcs_closed_form(10)) > 20
    assert codes != list(range(1024))
    assert wrong.main(["--bits", "4"]) != 0


def test_swapped_comparator_sign_fails(tmp_path):
    wrong = patched(tmp_path, "energy_conventional_swapped")
    conventional, codes = wrong.enumerate_energy(wrong.conventional_conversion, 10)
    assert energy.error_pct(conventional, energy.conventional_closed_form(10)) > 5
    assert codes != list(range(1024))
    assert wrong.main(["--bits", "4"]) != 0


def test_swapped_top_plate_sign_fails(tmp_path):
    wrong = patched(tmp_path, "energy_top_plate_sign")
    mcs, codes = wrong.enumerate_energy(wrong.mcs_conversion, 6)
    assert energy.error_pct(mcs, energy.mcs_closed_form(6)) > 20
    assert codes != list(range(64))

    # Conventional switching happens to keep its mean energy here, so only the
    # codes show the fault, and the script refuses them.
    _, codes = wrong.enumerate_energy(wrong.conventional_conversion, 6)
    assert codes != list(range(64))
    assert wrong.main(["--bits", "6"]) != 0


def test_error_is_relative_in_percent():
    assert energy.error_pct(Fraction(101), Fraction(100)) == pytest.approx(1.0)
    assert energy.error_pct(Fraction(99), Fraction(100)) == pytest.approx(1.0)


# missing or bad input must raise

@pytest.mark.parametrize("bits", [0, -3, None, "10", 2.5, True])
def test_bad_bits_raise(bits):
    with pytest.raises((TypeError, ValueError)):
        energy.enumerate_energy(energy.mcs_conversion, bits)
    with pytest.raises((TypeError, ValueError)):
        energy.conventional_closed_form(bits)
    with pytest.raises((TypeError, ValueError)):
        energy.mcs_closed_form(bits)


def test_missing_bits_raise():
    with pytest.raises(TypeError):
        energy.enumerate_energy(energy.conventional_conversion)
    with pytest.raises(TypeError):
        energy.mcs_closed_form()


def test_script_prints_figures(capsys):
    assert energy.main(["--bits", "3"]) == 0
    out = capsys.readouterr().out
    assert "mcs_error_pct = 0" in out
    assert "conventional_error_pct = 0" in out
    assert "conventional_energy_cvref2 = 8.7500" in out


@pytest.mark.parametrize("arguments", [[], ["--bits", "0"], ["--bits", "ten"]])
def test_script_exits_nonzero_on_bad_input(arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout
