import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "leeson.py"
CASE = Path(__file__).resolve().parent / "cases" / "leeson_typical.txt"
LABEL = "estimate: Leeson from .noise, not a periodic noise analysis"


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == LABEL
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines[:-1])}


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def edited(tmp_path, name, value):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith(name + " ")]
    if value is not None:
        lines.append(f"{name} = {value}")
    path = tmp_path / "pnoise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def by_hand(factor, vpp, rp, q, f0, celsius, offset):
    signal_dbw = 10 * math.log10((vpp / 2) ** 2 / 2 / rp)
    floor_dbw = 10 * math.log10(factor * 1.380649e-23 * (celsius + 273.15))
    shaping_db = 10 * math.log10(1 + (f0 / q / offset / 2) ** 2)
    return floor_dbw + 10 * math.log10(2) - signal_dbw + shaping_db


def test_typical_case():
    out = figures(run(CASE))
    assert out["noise_factor"] == pytest.approx(2.0, rel=1e-6)
    assert out["psig_uw"] == pytest.approx(2.72015, rel=1e-5)
    assert out["q_loaded"] == 29
    assert out["l100k_dbc"] == pytest.approx(by_hand(2, 0.54, 13.4e3, 29, 100e6, 27, 100e3), abs=0.001)
    assert out["l100k_dbc"] == pytest.approx(-117.405, abs=0.01)


def test_doubling_noise_factor_adds_3db(tmp_path):
    out = figures(run(edited(tmp_path, "noise_total", 4e-16)))
    assert out["noise_factor"] == pytest.approx(4.0, rel=1e-6)
    assert out["l100k_dbc"] - figures(run(CASE))["l100k_dbc"] == pytest.approx(10 * math.log10(2), abs=0.001)


def test_other_offset_is_named_after_it():
    out = figures(run(CASE, "--offset", "1e6"))
    assert "l100k_dbc" not in out
    assert out["l1m_dbc"] == pytest.approx(by_hand(2, 0.54, 13.4e3, 29, 100e6, 27, 1e6), abs=0.001)


@pytest.mark.parametrize("name", ["f0_hz", "q", "rp_ohm", "vpp", "temp_c", "noise_tank", "noise_total"])
def test_missing_key_fails(tmp_path, name):
    assert_fails(run(edited(tmp_path, name, None)), f"missing {name}")


@pytest.mark.parametrize("value", ["1e-16x", "", "n/a", "nan"])
def test_garbled_value_fails(tmp_path, value):
    assert_fails(run(edited(tmp_path, "noise_tank", value)), "noise_tank")


@pytest.mark.parametrize("name", ["f0_hz", "q", "rp_ohm", "vpp", "noise_tank", "noise_total"])
@pytest.mark.parametrize("value", [0, -1])
def test_non_positive_value_fails(tmp_path, name, value):
    assert_fails(run(edited(tmp_path, name, value)), f"{name} = {value:g} must be positive")


def test_total_below_tank_fails(tmp_path):
    assert_fails(run(edited(tmp_path, "noise_total", 0.5e-16)), "noise_total is below noise_tank")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"), "cannot read")
