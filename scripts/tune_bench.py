"""The tune bench: every band at both tuning ends on transistors (benches/tune.sp), the tank's blocks
characterised at the same corner, and the model's frequency at the same bands, tuning ends and codes
against the transistor runs. Prints the coverage rows' figures and model_err_max_pct."""

import os
import re
import sys

import cumlo_char
from model_bench import icarus

POINT = re.compile(r"^band (\d+) vtune ([\d.]+) code (\d+) f ([\d.eE+-]+) MHz")
MODEL = re.compile(r"^band (\d+) vtune ([\d.]+) code (\d+) f_mhz ([\d.eE+-]+)")
FIGURE = re.compile(r"^(f_min_mhz|f_max_mhz|overlap_min_pct|overlap_pct_\d+) = ([\d.eE+-]+)$")
FIGURES = ("f_min_mhz", "f_max_mhz", "overlap_min_pct")


def transistor_runs(text):
    """The deck's 32 runs as {(band, vtune): (code, MHz)} and its own figures."""
    runs = {}
    for m in map(POINT.match, text.splitlines()):
        if m:
            runs[(int(m.group(1)), m.group(2))] = (int(m.group(3)), float(m.group(4)))
    figures = dict(m.groups() for m in map(FIGURE.match, (l.strip() for l in text.splitlines())) if m)
    if len(runs) != 32 or any(f not in figures for f in FIGURES):
        raise cumlo_char.CharError("%d transistor runs and %s read from the deck" % (len(runs), sorted(figures)))
    return runs, figures


def model_errors(runs, text):
    """The model's frequency error against each transistor run, in percent."""
    errors = {}
    for m in map(MODEL.match, text.splitlines()):
        if m:
            key = (int(m.group(1)), m.group(2))
            if key not in runs or int(m.group(3)) != runs[key][0]:
                raise cumlo_char.CharError("model point %s has no transistor run at its code" % (key,))
            errors[key] = 100 * (float(m.group(4)) - runs[key][1]) / runs[key][1]
    if len(errors) != len(runs):
        raise cumlo_char.CharError("%d model points read, not %d" % (len(errors), len(runs)))
    return errors


def main():
    folder = os.environ["SIGNOFF_DIR"]
    tables = os.path.join(folder, "cumlo_tables.svh")
    points = os.path.join(folder, "tune_points.txt")
    try:
        cumlo_char.spiceinit(folder)
        runs, figures = transistor_runs(cumlo_char.run_deck("benches/tune.sp", "tune", folder,
                                                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        cumlo_char.write_tables(cumlo_char.characterise(folder), tables, cumlo_char.source("tune"))
        with open(points, "w") as out:
            for (band, vtune), (code, _) in sorted(runs.items()):
                out.write("%d %s %d\n" % (band, vtune, code))
        errors = model_errors(runs, icarus(folder, tables, ["model/cumlo_model.sv", "benches/model/model_freq_tb.sv"],
                                           "model_freq_tb", "model_freq.log", ["+points=" + points]))
    except cumlo_char.CharError as e:
        print("tune bench: %s" % e, file=sys.stderr)
        return 1
    for (band, vtune), error in sorted(errors.items()):
        print("band %d vtune %s: transistors %.3f MHz, model %+.2f%%" % (band, vtune, runs[(band, vtune)][1], error))
    for name in sorted(figures):
        print("%s = %s" % (name, figures[name]))
    print("model_err_max_pct = %.3f" % max(abs(e) for e in errors.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
