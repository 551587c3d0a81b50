import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sweep.py"
spec = importlib.util.spec_from_file_location("sweep", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

# the figures of one run's log as the deck prints them, among ngspice's own lines
LOG = """Circuit: * run at tt, 3.3 v, 27 c
cmp                                8.05205e-08
point = 7 20 0.3
a2                  =  3.0e-01 at=  1.26e-06
vpp_early = 0.6071
vpp = 0.6068
cmp = 1
t1                  =  1.254931e-06
f_mhz = 55.9272
i_vddc_ua = 94.543
i_vdd_ua = 463.2
Total elapsed time (seconds) = 14.888
"""


def test_run_read():
    key, figures = sweep.read_run(LOG, "run")
    assert key == (7, 20, 0.3)
    assert figures == {"vpp_early": 0.6071, "vpp": 0.6068, "cmp": 1.0, "i_vddc_ua": 94.543, "i_vdd_ua": 463.2,
                       "f_mhz": 55.9272}


def test_run_without_periods():
    key, figures = sweep.read_run(LOG.replace("f_mhz = 55.9272", "periods = 0"), "run")
    assert figures["f_mhz"] is None


@pytest.mark.parametrize("change, words", [
    (("i_vdd_ua = 463.2\n", ""), "no i_vdd_ua"),
    (("point = 7 20 0.3\n", ""), "no point"),
    (("f_mhz = 55.9272", "f_mhz = nan"), "not a finite number"),
    (("f_mhz = 55.9272\n", ""), "neither f_mhz nor periods"),
    (("cmp = 1", "cmp = 0.5"), "cmp is not 0 or 1"),
    (("vpp = 0.6068", "vpp = 0.6068\nvpp = 0.6"), "vpp given twice"),
    (("point = 7 20 0.3", "point = 7 20.5 0.3"), "not whole"),
])
def test_bad_log_fails(change, words):
    with pytest.raises(sweep.Failure, match=words):
        sweep.read_run(LOG.replace(*change), "run")


def test_oscillates():
    assert sweep.oscillates({"vpp": 0.2418, "vpp_early": 0.2452})
    assert not sweep.oscillates({"vpp": 0.186, "vpp_early": 0.1928})
    assert not sweep.oscillates({"vpp": 0.015, "vpp_early": 0.015})


def states(threshold):
    return {code: int(code >= threshold) for code in range(32)}


@pytest.mark.parametrize("threshold", [1, 2, 15, 16, 17, 20, 31])
def test_pick_and_search_agree_on_a_monotonic_comparator(threshold):
    assert sweep.detector_pick(states(threshold)) == threshold
    assert sweep.search_result(states(threshold)) == threshold


def test_search_never_tries_code_0():
    assert sweep.detector_pick(states(0)) == 0
    assert sweep.search_result(states(0)) == 1


def test_no_code_reads_high():
    assert sweep.detector_pick(states(32)) is None
    # the search lands on 31 after its last trial (30 | 1 = 31) read low
    assert sweep.search_result(states(32)) == 31


def test_search_misses_a_pick_below_a_low_reading():
    readings = states(12)
    readings[16] = 0
    assert sweep.detector_pick(readings) == 12
    assert sweep.search_result(readings) == 17


CELLS = """* The cells of bench sweep
* cumlo_core, extracted by the project
* cumlo_core
* cumlo_bank
* cumlo_bias
* cumlo_det
* cumlo_buf
* cumlo_lsup
* cumlo_header
* cumlo_lsdn
"""


def test_label():
    assert sweep.label(CELLS) == ("extracted core (Magic extraction of layout/cumlo_core.tcl); bank, bias, detector, "
                                  "buffer, shifters and supply switch from their schematics")
    assert sweep.label(CELLS.replace("* cumlo_core, extracted by the project\n", "")).startswith("core, bank")
    with pytest.raises(sweep.Failure):
        sweep.label(CELLS + "* cumlo_new\n")
    with pytest.raises(sweep.Failure):
        sweep.label("")
