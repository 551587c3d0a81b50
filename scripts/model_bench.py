"""The model bench: cumlo's blocks characterised at the corner being judged, the model built from
those tables, and the search and keep run around it in Icarus in every band at both tuning ends.
Prints the searched codes' amplitudes for the rows amplitude_model_min and amplitude_model_max."""

import os
import re
import subprocess
import sys

import cumlo_char

SOURCES = ["model/cumlo_model.sv", "rtl/cumlo_search.sv", "rtl/cumlo_keep.sv", "benches/model/model_search_tb.sv"]
SEARCH = re.compile(r"^band (\d+) vtune ([\d.]+) code (\d+) vpp ([\d.eE+-]+) f_mhz ([\d.eE+-]+) ready (\S) amp_ok (\S)")
LOCK = re.compile(r"^lock band (\d+) vtune ([\d.]+) ([\d.eE+-]+) us")


def icarus(folder, tables, sources, top, log_name, plusargs=()):
    """Compiles the model with its tables and runs it; returns the simulation's output."""
    vvp = os.path.join(folder, top + ".vvp")
    compile_log = os.path.join(folder, top + ".iverilog.log")
    with open(compile_log, "w") as out:
        status = subprocess.call(["iverilog", "-g2012", "-DCUMLO_TABLES=\"%s\"" % tables, "-s", top, "-o", vvp]
                                 + sources, stdout=out, stderr=subprocess.STDOUT)
    if status != 0:
        raise cumlo_char.CharError("iverilog failed, %s" % compile_log)
    result = subprocess.run(["vvp", "-n", vvp] + list(plusargs), capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as out:
        out.write(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise cumlo_char.CharError("vvp did not finish, %s" % log_name)
    return result.stdout


def summarise(text):
    """The 32 searches of model_search_tb: each one's line, and the figures over all of them."""
    searches = [m.groups() for m in map(SEARCH.match, text.splitlines()) if m]
    locks = [float(m.group(3)) for m in map(LOCK.match, text.splitlines()) if m]
    if len(searches) != 32 or len(locks) != 31:
        raise cumlo_char.CharError("%d searches and %d locks read, not 32 and 31" % (len(searches), len(locks)))
    vpp = [float(s[3]) for s in searches]
    codes = [int(s[2]) for s in searches]
    figures = {
        "code_min": min(codes),
        "code_max": max(codes),
        # a search that never raised ready prints -1
        "t_lock_max_us": -1 if min(locks) < 0 else max(locks),
        "unlocked": sum(1 for s in searches if s[5] != "1" or s[6] != "1"),
        "vpp_min": min(vpp),
        "vpp_max": max(vpp),
    }
    lines = ["band %s vtune %s: code %s, %s Vpp, %s MHz, ready %s, amp_ok %s" % s for s in searches]
    return lines, figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    tables = os.path.join(folder, "cumlo_tables.svh")
    try:
        model = cumlo_char.characterise(folder)
        cumlo_char.write_tables(model, tables, cumlo_char.source("model"))
        lines, figures = summarise(icarus(folder, tables, SOURCES, "model_search_tb", "model_search.log"))
    except cumlo_char.CharError as e:
        print("model bench: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("vth_vpp = %.4f" % model["vth"])
    print("vthm_vpp = %.4f" % model["vthm"])
    print("monitor_margin_min_pct = %.2f" % (100 * (figures["vpp_min"] / model["vthm"] - 1)))
    for name, value in figures.items():
        print("%s = %s" % (name, "%.4f" % value if isinstance(value, float) else value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
