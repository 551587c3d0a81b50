"""The model bench: cumlo's blocks characterised at the corner being judged, the model built from
those tables, and the search and keep run around it in Icarus in every band at both tuning ends.
Prints the searched codes' amplitudes for the rows amplitude_model_min and amplitude_model_max."""

import os
import re
import subprocess
import sys

import cumlo_char

SOURCES = ["model/cumlo_model.sv", "rtl/cumlo_search.sv", "rtl/cumlo_keep.sv", "benches/model/model_search_tb.sv"]
LINE = re.compile(r"^band (\d+) vtune ([\d.]+) code (\d+) vpp ([\d.eE+-]+) f_mhz ([\d.eE+-]+) ready (\S) amp_ok (\S)")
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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    tables = os.path.join(folder, "cumlo_tables.svh")
    try:
        model = cumlo_char.characterise(folder)
        cumlo_char.write_tables(model, tables, "block simulations at %s" % os.environ["SIGNOFF_CORNER"])
        text = icarus(folder, tables, SOURCES, "model_search_tb", "model_search.log")
    except cumlo_char.CharError as e:
        print("model bench: %s" % e, file=sys.stderr)
        return 1

    rows = [LINE.match(line) for line in text.splitlines()]
    rows = [m for m in rows if m]
    locks = [float(m.group(3)) for m in map(LOCK.match, text.splitlines()) if m]
    if len(rows) != 32 or len(locks) != 31:
        print("model bench: %d searches and %d locks read, not 32 and 31" % (len(rows), len(locks)), file=sys.stderr)
        return 1
    for m in rows:
        print("band %s vtune %s: code %s, %s Vpp, %s MHz, ready %s, amp_ok %s" % m.groups())
    vpp = [float(m.group(4)) for m in rows]
    codes = [int(m.group(3)) for m in rows]
    unlocked = sum(1 for m in rows if m.group(6) != "1" or m.group(7) != "1")
    print("vth_vpp = %.4f" % model["vth"])
    print("code_min = %d" % min(codes))
    print("code_max = %d" % max(codes))
    print("t_lock_max_us = %.3f" % max(locks) if min(locks) > 0 else "t_lock_max_us = -1")
    print("unlocked = %d" % unlocked)
    print("vpp_min = %.4f" % min(vpp))
    print("vpp_max = %.4f" % max(vpp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
