import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cumlo_char  # noqa: E402
import model_bench  # noqa: E402
import tune_bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
FREQ = np.arange(35e6, 116e6, 10e6)


def tables_line(name, key, quantity, values):
    return "tab %s %s %s %s" % (name, key, quantity, " ".join("%.12g" % v for v in values))


def test_parse_reads_quoted_and_plain_lines():
    text = '"tab bank 3 c 1e-12 2e-12"\ntab det 0 vth 0.55\nother output\n'
    tables = cumlo_char.parse(text)
    assert list(tables[("bank", "3", "c")]) == [1e-12, 2e-12]
    assert tables[("det", "0", "vth")][0] == 0.55


@pytest.mark.parametrize("line", ["tab bank 3 c 1e-12 x", "tab bank 3 c", "tab bank 3 c nan"])
def test_parse_fails_on_garbled_lines(line):
    with pytest.raises(cumlo_char.CharError):
        cumlo_char.parse(line)


def test_need_fails_on_missing_or_short_tables():
    tables = cumlo_char.parse("tab bank 0 c 1 2 3")
    with pytest.raises(cumlo_char.CharError):
        cumlo_char.need(tables, "bank", 1, "c")
    with pytest.raises(cumlo_char.CharError):
        cumlo_char.need(tables, "bank", 0, "c", 9)


def test_coil_fit_returns_its_inductance_and_capacitance():
    w = 2 * math.pi * FREQ
    inductance, capacitance = cumlo_char.fit_coil(FREQ, w * 0.5e-12 - 1 / (w * 726e-9))
    assert inductance == pytest.approx(726e-9, rel=1e-6)
    assert capacitance == pytest.approx(0.5e-12, rel=1e-6)
    with pytest.raises(cumlo_char.CharError):
        cumlo_char.fit_coil(FREQ, w * 0.5e-12 + 1 / (w * 726e-9))


def synthetic_tables(c_bank=2e-12, g_coil=1e-4, k_sw=1.2, i16=20e-6, vth=0.55, t_read=0.6e-6, vthm=None):
    """Block results with known answers: one capacitance, one loss, a flat switching factor."""
    w = 2 * math.pi * FREQ
    lines = [tables_line("freq", 0, "f", FREQ),
             tables_line("coil", 0, "b", -1 / (w * 726e-9)), tables_line("coil", 0, "g", [g_coil] * 9),
             tables_line("load", 0, "c", [0] * 9), tables_line("load", 0, "g", [0] * 9)]
    for b in range(16):
        lines += [tables_line("bank", b, "c", [c_bank] * 9), tables_line("bank", b, "g", [0] * 9)]
    for v in cumlo_char.VTUNE_GRID:
        lines += [tables_line("var", "%.1f" % v, "c", [0] * 9), tables_line("var", "%.1f" % v, "g", [1e-6] * 9)]
    for s in [0] + cumlo_char.SEGMENTS:
        lines += [tables_line("seg", s, "c", [0] * 9), tables_line("tail", "0,%d" % s, "i", [i16 * s / 16])]
    for b in cumlo_char.BAND_PAIRS:
        lines += [tables_line("tail", "%d,16" % b, "i", [i16]), tables_line("gss", b, "g", [1e-6 - 4e-4] * 9)]
        for e in (0, 1):
            for vpp in cumlo_char.VPP_GRID:
                # what the core delivers: (2/pi) I k_sw from the pair, less the off core's loss
                i1 = 2 / math.pi * i16 * k_sw - 1e-6 * vpp / 2
                lines.append(tables_line("df", "%d,%d,%s" % (b, e, vpp), "i1", [i1]))
    vthm = vth / 1.05 if vthm is None else vthm
    lines += [tables_line("det", 0, "vth", [vth]), tables_line("det", 0, "vthm", [vthm]),
              tables_line("det", 0, "tread", [t_read]),
              tables_line("det", 0, "tchar", [1.27e-6])]
    return cumlo_char.parse("\n".join(lines))


def synthetic_model(**kw):
    tables = synthetic_tables(**kw)
    model = cumlo_char.tank_tables(tables)
    return cumlo_char.detector_tables(tables, cumlo_char.core_tables(tables, model))


def test_core_tables_give_the_switching_factor_and_transconductance():
    model = synthetic_model(k_sw=1.2)
    assert model["k_sw"] == pytest.approx(np.full((8, 2, 5), 1.2), rel=1e-9)
    assert model["gm_unit"] == pytest.approx(np.full(8, 4e-4 / 20e-6), rel=1e-9)
    assert model["i_seg"] == pytest.approx([1.25e-6, 2.5e-6, 5e-6, 10e-6, 20e-6])
    tau = model["tau_det"]
    assert 1 - math.exp(-0.6e-6 / tau) == pytest.approx((1 - math.exp(-1.27e-6 / tau)) / 1.1, rel=1e-9)
    assert 0.6e-6 / math.log(11) < tau < 0.6e-6 / math.log(11) * 1.05


def test_core_tables_fail_without_negative_conductance():
    with pytest.raises(cumlo_char.CharError):
        synthetic_model(k_sw=-0.5)


@pytest.mark.parametrize("vth", [0.40, 0.75])
def test_detector_fails_at_the_ends_of_its_bisection(vth):
    with pytest.raises(cumlo_char.CharError):
        synthetic_model(vth=vth)


def test_detector_fails_where_the_search_trip_is_not_above_the_monitor_trip():
    with pytest.raises(cumlo_char.CharError):
        synthetic_model(vth=0.55, vthm=0.56)


def run_model(tmp_path, model, band, code, vtune):
    path = str(tmp_path / "tables.svh")
    cumlo_char.write_tables(model, path, "a test")
    text = model_bench.icarus(str(tmp_path), path, [os.path.join(ROOT, "model/cumlo_model.sv"),
                              os.path.join(ROOT, "tests/model/cumlo_model_tb.sv")], "cumlo_model_tb", "tb.log",
                              ["+band=%d" % band, "+code=%d" % code, "+vtune=%g" % vtune])
    fields = text.split()
    return {fields[i]: float(fields[i + 1]) for i in range(0, 10, 2)}


def test_model_frequency_and_amplitude_follow_their_equations(tmp_path):
    model = synthetic_model(c_bank=2e-12, g_coil=1e-4, k_sw=1.2, i16=20e-6, vth=0.55)
    out = run_model(tmp_path, model, 5, 16, 1.0)
    assert out["f_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(726e-9 * 2e-12)), rel=1e-4)
    # Vpp = (4/pi) I Rp k_sw, with G = coil + the off core
    assert out["vpp"] == pytest.approx(4 / math.pi * 20e-6 * 1.2 / (1e-4 + 1e-6), rel=1e-3)
    assert out["cmp"] == 0
    assert out["i_core"] == pytest.approx(20e-6)
    # half the code, half the current, above the trip
    model = synthetic_model(c_bank=2e-12, g_coil=1e-4, k_sw=1.2, i16=80e-6, vth=0.55)
    out = run_model(tmp_path, model, 5, 8, 1.0)
    assert out["vpp"] == pytest.approx(4 / math.pi * 40e-6 * 1.2 / (1e-4 + 1e-6), rel=1e-3)
    assert out["cmp"] == 1
    assert out["tau_start"] == pytest.approx(2 * 2e-12 / (4e-4 / 80e-6 * 40e-6 - 1.01e-4), rel=1e-3)


def search_text(vpps, lock=10.5):
    lines = []
    for n, vpp in enumerate(vpps):
        lines.append("band %d vtune %s code %d vpp %.4f f_mhz 50.0 ready 1 amp_ok 1 i_core_ua 50" % (
            n % 16, "3.0" if n < 16 else "0.3", 10 + n % 7, vpp))
        if n:
            lines.append("lock band %d vtune 3.0 %.3f us" % (n % 16, lock))
    return "\n".join(lines)


@pytest.mark.parametrize("order", [1, -1])
def test_model_bench_takes_the_extremes_in_either_order(order):
    vpps = [0.55] * 32
    vpps[3], vpps[20] = 0.47, 0.71
    _, figures = model_bench.summarise(search_text(vpps[::order]))
    assert figures["vpp_min"] == 0.47 and figures["vpp_max"] == 0.71
    assert figures["t_lock_max_us"] == 10.5 and figures["unlocked"] == 0


def test_model_bench_fails_on_a_missing_search():
    with pytest.raises(cumlo_char.CharError):
        model_bench.summarise(search_text([0.55] * 31))


def tune_text(f):
    lines = ["band %d vtune %s code 17 f %.4f MHz" % (b, v, f(b, v)) for b in range(16) for v in ("0.3", "3.0")]
    return "\n".join(lines + ["f_min_mhz = 38.4", "f_max_mhz = 109.1", "overlap_min_pct = 4.4"])


@pytest.mark.parametrize("sign", [1, -1])
def test_tune_bench_reports_each_error_with_its_sign(sign):
    runs, figures = tune_bench.transistor_runs(tune_text(lambda b, v: 40.0 + b))
    model = "\n".join("band %d vtune %s code 17 f_mhz %.4f" % (b, v, (40.0 + b) * (1 + sign * 0.01 * (b == 7)))
                      for b in range(16) for v in ("0.3", "3.0"))
    errors = tune_bench.model_errors(runs, model)
    assert errors[(7, "0.3")] == pytest.approx(sign * 1.0)
    assert max(abs(e) for e in errors.values()) == pytest.approx(1.0)
    assert figures["overlap_min_pct"] == "4.4"


def test_tune_bench_fails_on_a_missing_run_or_code():
    with pytest.raises(cumlo_char.CharError):
        tune_bench.transistor_runs(tune_text(lambda b, v: 40.0).replace("band 3 vtune 0.3", "band 3 vtune"))
    runs, _ = tune_bench.transistor_runs(tune_text(lambda b, v: 40.0))
    with pytest.raises(cumlo_char.CharError):
        tune_bench.model_errors(runs, "band 0 vtune 0.3 code 18 f_mhz 40.0")
