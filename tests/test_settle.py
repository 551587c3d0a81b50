import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "settle.py"
F0 = 40e6
PERIOD = 1 / F0
T0 = 0.5e-6
END = 10e-6


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def times(end=END):
    steps = np.random.default_rng(7).uniform(0.1e-9, 0.4e-9, int(end / 0.1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def phase(time, step_at=None, offset=0.0):
    frequency = np.full_like(time, F0)
    if step_at is not None:
        frequency[time < T0 + step_at] *= 1 + offset
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (frequency[1:] + frequency[:-1]))))


def start(time, tau=None, step_at=None, offset=0.0):
    after = np.clip(time - T0, 0, None)
    envelope = 0.27 * (1 - np.exp(-after / tau)) if tau else np.where(time >= T0, 0.27, 0.0)
    return envelope * np.sin(phase(time, step_at, offset))


def write(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt="%.10e")
    return path


@pytest.mark.parametrize("tau", [1e-6, 0.5e-6])
def test_envelope_settles_at_tau_ln10(tmp_path, tau):
    time = times()
    out = figures(run(write(tmp_path / "vd.txt", time, start(time, tau=tau)), "--t0", str(T0)))
    assert abs(out["t_settle_us"] * 1e-6 - tau * math.log(10)) < PERIOD
    assert out["vpp_final"] == pytest.approx(0.54, rel=0.01)
    assert out["f_final_mhz"] == pytest.approx(40.0, rel=1e-4)


def test_looser_amplitude_tolerance_settles_earlier(tmp_path):
    time = times()
    out = figures(run(write(tmp_path / "vd.txt", time, start(time, tau=1e-6)), "--t0", str(T0), "--amp-tol", "0.2"))
    assert abs(out["t_settle_us"] * 1e-6 - 1e-6 * math.log(5)) < PERIOD


def test_frequency_step_settles_at_step(tmp_path):
    time = times()
    out = figures(run(write(tmp_path / "vd.txt", time, start(time, step_at=2e-6, offset=0.006)), "--t0", str(T0)))
    assert 2e-6 - PERIOD <= out["t_settle_us"] * 1e-6 <= 2e-6 + PERIOD
    assert out["f_final_mhz"] == pytest.approx(40.0, rel=1e-4)


def test_frequency_step_inside_tolerance_settles_at_once(tmp_path):
    time = times()
    out = figures(run(write(tmp_path / "vd.txt", time, start(time, step_at=2e-6, offset=-0.004)), "--t0", str(T0)))
    assert out["t_settle_us"] * 1e-6 <= PERIOD


@pytest.mark.parametrize("tau, step_at, expected", [
    (1e-6, 1e-6, 1e-6 * math.log(10)),
    (0.2e-6, 3e-6, 3e-6),
])
def test_later_of_amplitude_and_frequency(tmp_path, tau, step_at, expected):
    time = times()
    out = figures(run(write(tmp_path / "vd.txt", time, start(time, tau, step_at, 0.006)), "--t0", str(T0)))
    assert abs(out["t_settle_us"] * 1e-6 - expected) < PERIOD


def test_late_dip_restarts_settling(tmp_path):
    time = times()
    dip = (time >= T0 + 3e-6) & (time < T0 + 3.2e-6)
    value = start(time) * np.where(dip, 0.5, 1.0)
    out = figures(run(write(tmp_path / "vd.txt", time, value), "--t0", str(T0)))
    assert abs(out["t_settle_us"] * 1e-6 - 3.2e-6) < PERIOD


@pytest.mark.parametrize("sign, expected", [(1, PERIOD / 4), (-1, 3 * PERIOD / 4)])
def test_cycles_start_on_rising_crossings(tmp_path, sign, expected):
    time = times()
    value = sign * 0.27 * np.sin(2 * np.pi * F0 * (time - T0 - PERIOD / 4))
    out = figures(run(write(tmp_path / "vd.txt", time, value), "--t0", str(T0)))
    assert out["t_settle_us"] * 1e-6 == pytest.approx(expected, abs=0.5e-9)


def test_header_line_is_accepted(tmp_path):
    time = times()
    path = tmp_path / "vd.txt"
    np.savetxt(path, np.column_stack((time, start(time, tau=1e-6))), fmt="%.10e", header="time v(vd)", comments="")
    out = figures(run(path, "--t0", str(T0)))
    assert abs(out["t_settle_us"] * 1e-6 - 1e-6 * math.log(10)) < PERIOD


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.txt", "--t0", str(T0)), "cannot read")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "vd.txt"
    path.write_text("")
    assert_fails(run(path, "--t0", str(T0)), "no data")


@pytest.mark.parametrize("line", ["1.0e-6 garbage", "1.0e-6", "1.0e-6 0.1 0.2", "1.0e-6 nan"])
def test_garbled_line_fails(tmp_path, line):
    time = times()
    path = write(tmp_path / "vd.txt", time, start(time, tau=1e-6))
    lines = path.read_text().splitlines()
    lines[1000] = line
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(path, "--t0", str(T0)), ":1001:")


def test_too_few_final_cycles_fails(tmp_path):
    time = times()
    path = write(tmp_path / "vd.txt", time, start(time, tau=1e-6))
    assert_fails(run(path, "--t0", str(T0), "--final", "0.2e-6"), "need 10")


def test_growing_amplitude_never_settles(tmp_path):
    time = times()
    value = 0.01 * np.exp(np.clip(time - T0, 0, None) / 1e-6) * np.sin(phase(time))
    assert_fails(run(write(tmp_path / "vd.txt", time, value), "--t0", str(T0)), "never settles")


@pytest.mark.parametrize("t0", ["-1e-6", "12e-6"])
def test_t0_outside_record_fails(tmp_path, t0):
    time = times()
    assert_fails(run(write(tmp_path / "vd.txt", time, start(time, tau=1e-6)), f"--t0={t0}"), "outside the record")


def test_t1_cuts_the_record_before_a_second_start(tmp_path):
    # a start at T0 settled by 5 us, then the oscillation stops: read up to 5 us it settles at tau ln 10
    time = times()
    value = np.where(time < 5e-6, start(time, tau=0.5e-6), 0.0)
    path = write(tmp_path / "vd.txt", time, value)
    t1 = tmp_path / "t1.txt"
    t1.write_text("5e-6\n")
    out = figures(run(path, "--t0", str(T0), "--t1-file", str(t1), "--prefix", "low_"))
    assert abs(out["low_t_settle_us"] * 1e-6 - 0.5e-6 * math.log(10)) < PERIOD
    assert_fails(run(path, "--t0", str(T0)), "0 cycles in the final")


def test_t1_outside_the_record_fails(tmp_path):
    time = times()
    path = write(tmp_path / "vd.txt", time, start(time, tau=1e-6))
    assert_fails(run(path, "--t0", str(T0), "--t1", "20e-6"), "outside the record")
    assert_fails(run(path, "--t0", str(T0), "--t1-file", str(tmp_path / "absent.txt")), "cannot read t1")
