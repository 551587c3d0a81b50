import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "leeson.py"
# pnoise.txt of the pnoise bench at typical, schematic (its first line names the run)
CASE = Path(__file__).resolve().parent / "cases" / "leeson_typical.txt"
LABEL = "estimate: Leeson from .noise, not a periodic noise analysis"
K = 1.380649e-23
KEYS = (
    "vtune_v", "f0_hz", "vpp", "vpp_drift_pct", "temp_c", "in2_a2_hz", "frequency", "offset_hz",
    "vn_vtune_v_rthz", "vn_vddc_v_rthz", "rp_ohm", "q", "f_res_hz", "kvco_vtune_hz_v", "kvco_vddc_hz_v",
)


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def output(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == LABEL
    return lines


def figures(result):
    return {name: float(value) for name, equals, value in (line.partition(" = ") for line in output(result)) if equals}


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def case_values(tag):
    """The case's own figures for one point, read here independently of the script."""
    values, point = {}, None
    for line in CASE.read_text().splitlines():
        if line.startswith("point "):
            point = line.split()[1]
        elif point == tag and " = " in line:
            name, _, text = line.partition(" = ")
            values.setdefault(name, float(text))
    return values


def edited(tmp_path, tag, name, value):
    """The case with NAME in point TAG set to VALUE, or removed when VALUE is None."""
    lines, point = [], None
    for line in CASE.read_text().splitlines():
        if line.startswith("point "):
            point = line.split()[1]
        if point == tag and line.partition("=")[0].strip() == name:
            if value is None:
                continue
            line = f"{name} = {value}"
        lines.append(line)
    path = tmp_path / "pnoise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def by_hand(values, in2=None):
    """Tank term, the two FM terms and their power sum, in dBc/Hz, from the equations of the docstring."""
    kelvin = values["temp_c"] + 273.15
    rp, f0, q, df = values["rp_ohm"], values["f0_hz"], values["q"], values["offset_hz"]
    factor = (values["in2_a2_hz"] if in2 is None else in2) * rp / (4 * K * kelvin)
    signal_dbw = 10 * math.log10((values["vpp"] / 2) ** 2 / 2 / rp)
    tank = 10 * math.log10(2 * factor * K * kelvin) - signal_dbw + 20 * math.log10(f0 / (2 * q * df))
    fm = [20 * math.log10(abs(values[f"kvco_{node}_hz_v"]) * values[f"vn_{node}_v_rthz"] / math.sqrt(2) / df)
          for node in ("vtune", "vddc")]
    total = 10 * math.log10(sum(10 ** (level / 10) for level in [tank, *fm]))
    return factor, tank, fm, total


@pytest.mark.parametrize("tag, at", [("low", ""), ("mid", "_mid")])
def test_typical_case(tag, at):
    out = figures(run(CASE))
    values = case_values(tag)
    factor, tank, fm, total = by_hand(values)
    assert out[f"noise_factor{at}"] == pytest.approx(factor, rel=1e-5)
    assert out[f"psig{at}_uw"] == pytest.approx((values["vpp"] / 2) ** 2 / 2 / values["rp_ohm"] * 1e6, rel=1e-5)
    assert out[f"l100k_tank{at}_dbc"] == pytest.approx(tank, abs=1e-3)
    assert out[f"l100k_fm_vtune{at}_dbc"] == pytest.approx(fm[0], abs=1e-3)
    assert out[f"l100k_fm_vddc{at}_dbc"] == pytest.approx(fm[1], abs=1e-3)
    assert out[f"l100k{at}_dbc"] == pytest.approx(total, abs=1e-3)
    assert out[f"q_loaded{at}"] == pytest.approx(values["q"], rel=1e-5)
    assert out[f"f0{at}_mhz"] == pytest.approx(values["f0_hz"] / 1e6, rel=1e-5)


def test_typical_figures():
    out = figures(run(CASE))
    # the run of the case: F 3.08 and -117.4 dBc/Hz at vtune 0.3 V, where Kvco is near zero; at
    # mid-tuning the 4.07 nV/sqrt(Hz) of vtune's 1 kohm source through 186 MHz/V dominates
    assert out["noise_factor"] == pytest.approx(3.079, abs=0.001)
    assert out["l100k_dbc"] == pytest.approx(-117.365, abs=0.01)
    assert out["l100k_dbc"] - out["l100k_tank_dbc"] < 0.01
    assert out["l100k_mid_dbc"] == pytest.approx(-105.12, abs=0.01)
    assert out["l100k_fm_vtune_mid_dbc"] > out["l100k_tank_mid_dbc"]


def test_contributors_are_devices_by_share():
    lines = output(run(CASE, "--top", "4"))
    for tag in ("low", "mid"):
        parts = [line for line in lines if line.startswith(f"point {tag}: ") and " makes " in line]
        assert len(parts) == 4
        shares = [float(line.split(" makes ")[1].split("%")[0]) for line in parts]
        assert shares == sorted(shares, reverse=True)
        assert sum(shares) < 100
        assert "n.xcore.xm24.nsg13_hv_pmos" in parts[0]
        assert not any(line.split(": ")[1].split(" ")[0].endswith(("_idid", "_igig", "_thermal")) for line in parts)
    assert "rcp makes 24.4% of in2" in "\n".join(lines)


def test_no_contributors_when_top_is_zero():
    assert not any(" makes " in line for line in output(run(CASE, "--top", "0")))


def test_doubling_in2_adds_3db_to_the_tank_term(tmp_path):
    base = figures(run(CASE))
    in2 = case_values("low")["in2_a2_hz"]
    out = figures(run(edited(tmp_path, "low", "in2_a2_hz", 2 * in2)))
    assert out["noise_factor"] == pytest.approx(2 * base["noise_factor"], rel=1e-5)
    assert out["l100k_tank_dbc"] - base["l100k_tank_dbc"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert out["l100k_mid_dbc"] == base["l100k_mid_dbc"]


def test_fm_term_goes_with_kvco(tmp_path):
    base = figures(run(CASE))
    kvco = case_values("mid")["kvco_vtune_hz_v"]
    out = figures(run(edited(tmp_path, "mid", "kvco_vtune_hz_v", 10 * kvco)))
    assert out["l100k_fm_vtune_mid_dbc"] - base["l100k_fm_vtune_mid_dbc"] == pytest.approx(20, abs=1e-3)


def test_quiet_node_has_no_fm_term(tmp_path):
    result = run(edited(tmp_path, "mid", "vn_vtune_v_rthz", 0))
    out = figures(result)
    assert "l100k_fm_vtune_mid_dbc" not in out
    assert "point mid: no FM term from vtune (Kvco or its noise is zero)" in result.stdout
    power = 10 ** (out["l100k_tank_mid_dbc"] / 10) + 10 ** (out["l100k_fm_vddc_mid_dbc"] / 10)
    assert out["l100k_mid_dbc"] == pytest.approx(10 * math.log10(power), abs=1e-3)


@pytest.mark.parametrize("tag", ["low", "mid"])
@pytest.mark.parametrize("name", KEYS)
def test_missing_key_fails(tmp_path, tag, name):
    assert_fails(run(edited(tmp_path, tag, name, None)), f"point {tag}: missing {name}")


@pytest.mark.parametrize("tag", ["low", "mid"])
def test_missing_total_fails(tmp_path, tag):
    assert_fails(run(edited(tmp_path, tag, "onoise_spectrum", None)), f"point {tag}: missing onoise_spectrum")


def test_missing_point_fails(tmp_path):
    path = tmp_path / "pnoise.txt"
    path.write_text(CASE.read_text().split("point mid")[0])
    assert_fails(run(path), "missing point mid")


def test_point_twice_fails(tmp_path):
    path = tmp_path / "pnoise.txt"
    text = CASE.read_text()
    path.write_text(text + "point low\n" + text.split("point low\n")[1].split("point mid")[0])
    assert_fails(run(path), "point low given twice")


def test_key_twice_fails(tmp_path):
    path = tmp_path / "pnoise.txt"
    path.write_text(CASE.read_text() + "q = 30\n")
    assert_fails(run(path), "q given twice in one point")


@pytest.mark.parametrize("name", ["in2_a2_hz", "vpp", "kvco_vtune_hz_v", "onoise_rcp"])
@pytest.mark.parametrize("value", ["1e-16x", "", "n/a", "nan", "inf", "-inf"])
def test_garbled_value_fails(tmp_path, name, value):
    assert_fails(run(edited(tmp_path, "mid", name, value)), name)


@pytest.mark.parametrize("name", ["f0_hz", "vpp", "in2_a2_hz", "frequency", "offset_hz", "rp_ohm", "q", "f_res_hz"])
@pytest.mark.parametrize("value", [0, -1])
def test_non_positive_value_fails(tmp_path, name, value):
    assert_fails(run(edited(tmp_path, "low", name, value)), f"point low: {name} = {value:g} must be positive")


@pytest.mark.parametrize("name", ["vn_vtune_v_rthz", "vn_vddc_v_rthz"])
def test_negative_node_noise_fails(tmp_path, name):
    assert_fails(run(edited(tmp_path, "low", name, -1e-9)), f"{name} = -1e-09 must not be negative")


def test_negative_device_noise_fails(tmp_path):
    assert_fails(run(edited(tmp_path, "low", "onoise_rcp", -1e-9)), "onoise_rcp is negative")


def test_below_absolute_zero_fails(tmp_path):
    assert_fails(run(edited(tmp_path, "low", "temp_c", -300)), "below absolute zero")


def test_noise_away_from_f0_fails(tmp_path):
    f0 = case_values("low")["f0_hz"]
    assert_fails(run(edited(tmp_path, "low", "frequency", 1.01 * f0)), "not at f0")


def test_devices_not_adding_up_fails(tmp_path):
    # the largest device, its total and its sources, left out: the rest no longer add up to the total
    device = "onoise_n.xcore.xm24.nsg13_hv_pmos"
    path = tmp_path / "pnoise.txt"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(device)) + "\n")
    assert_fails(run(path), "point low: the devices' noise adds up to 71.27% of onoise_spectrum")


def test_device_total_off_fails(tmp_path):
    value = case_values("mid")["onoise_rcp"]
    assert_fails(run(edited(tmp_path, "mid", "onoise_rcp", 2 * value)), "point mid: the devices' noise adds up to")


def test_noise_below_rp_alone_fails(tmp_path):
    assert_fails(run(edited(tmp_path, "low", "in2_a2_hz", 1e-25)), "is below 1")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"), "cannot read")
