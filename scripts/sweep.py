"""make sweep: every band, every segment code and a grid of tuning voltages at one corner, one ngspice
run a point (benches/design/sweep.sp, bench sweep of benches/design.toml, through signoff sim with at
most JOBS runs at once). Prints progress as runs finish; writes the table (frequency, amplitude, core
current and the comparator's state at each point, and the code that the detector picks in each band
and tuning voltage) and a short summary under build/. A point whose run failed or whose log lacks a
figure fails the sweep; the table is still written, with the point marked failed."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

BANDS = list(range(16))
CODES = list(range(32))
DECK = "benches/design/sweep.sp"
CONFIG = "benches/design.toml"

# a code oscillates if its amplitude over the last 0.25 us is at least 20 mVpp and at least 97% of the
# 0.25 us before: a falling envelope with a time constant under about 8 us (some 60 times the tank's
# own 2Q/w at mid band) is a decay, not an oscillation
MIN_VPP = 0.02
MIN_RATIO = 0.97

LINE = re.compile(r"^(\w+) = (\S+(?: \S+)*)\s*$")
FIGURES = ("vpp_early", "vpp", "cmp", "i_vddc_ua", "i_vdd_ua")

# what each listed cell is, for the table's header
WORDS = {"cumlo_core": "core", "cumlo_bank": "bank", "cumlo_bias": "bias", "cumlo_det": "detector",
         "cumlo_buf": "buffer", "cumlo_lsup": "shifters", "cumlo_lsdn": "shifters",
         "cumlo_header": "supply switch"}


class Failure(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure("%s: not a number: %r" % (where, text))
    if value != value or value in (float("inf"), float("-inf")):
        raise Failure("%s: not a finite number: %r" % (where, text))
    return value


def read_run(text, where):
    """One run's log: ((band, code, vtune), figures), where figures hold vpp_early, vpp, cmp (0 or 1),
    i_vddc_ua, i_vdd_ua and f_mhz (None where the deck found no eight periods)."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in FIGURES + ("point", "f_mhz", "periods"):
            if match[1] in found:
                raise Failure("%s: %s given twice" % (where, match[1]))
            found[match[1]] = match[2]
    missing = [name for name in ("point",) + FIGURES if name not in found]
    if missing:
        raise Failure("%s: no %s in the log" % (where, ", ".join(missing)))
    words = found["point"].split()
    if len(words) != 3:
        raise Failure("%s: point is not 'band code vtune': %r" % (where, found["point"]))
    band, code, vtune = (number(word, where) for word in words)
    if band != int(band) or code != int(code):
        raise Failure("%s: band or code not whole: %r" % (where, found["point"]))
    figures = {name: number(found[name], where) for name in FIGURES}
    if figures["cmp"] not in (0, 1):
        raise Failure("%s: cmp is not 0 or 1: %r" % (where, found["cmp"]))
    if ("f_mhz" in found) == ("periods" in found):
        raise Failure("%s: neither f_mhz nor periods = 0 (or both)" % where)
    figures["f_mhz"] = number(found["f_mhz"], where) if "f_mhz" in found else None
    return (int(band), int(code), round(vtune, 6)), figures


def oscillates(figures):
    vpp, early = figures["vpp"], figures["vpp_early"]
    return vpp >= MIN_VPP and vpp >= MIN_RATIO * early


def detector_pick(states):
    """The smallest code whose comparator reads high, or None; states maps code -> 0/1."""
    high = [code for code in sorted(states) if states[code] == 1]
    return high[0] if high else None


def search_result(states):
    """The code that the search's successive approximation (rtl/cumlo_search.sv) finds from these
    comparator states: a trial that reads high clears its bit, and after a last trial that read low
    the result is one code up."""
    seg, probe = 16, 16
    while True:
        high = states[seg] == 1
        if probe == 1:
            return seg if high else min(seg + 1, 31)
        kept = seg & ~probe if high else seg
        probe >>= 1
        seg = kept | probe


def label(cells_text):
    """'extracted core; bank, ... from their schematics' from the cells file that signoff wrote."""
    names = re.findall(r"^\* (cumlo_\w+)$", cells_text, re.M)
    extracted = re.findall(r"^\* (cumlo_\w+), extracted", cells_text, re.M)
    unknown = [n for n in names if n not in WORDS]
    if not names or unknown or any(n not in names for n in extracted):
        raise Failure("the run's cells file does not list the known blocks: %s" % (unknown or names))
    def words(cells):
        out = []
        for n in cells:
            if WORDS[n] not in out:
                out.append(WORDS[n])
        return out[0] if len(out) == 1 else ", ".join(out[:-1]) + " and " + out[-1]
    schematic = [n for n in names if n not in extracted]
    text = []
    if extracted:
        text.append("extracted %s%s" % (words(extracted), " (Magic extraction of layout/cumlo_core.tcl)"
                                        if extracted == ["cumlo_core"] else ""))
    if schematic:
        text.append("%s from their schematics" % words(schematic))
    return "; ".join(text)


def fmt(value, digits):
    return "none" if value is None else "%.*f" % (digits, value)


def table(points, bands, vtunes):
    """CSV rows and, per (band, vtune), the detector's pick and the search's result."""
    picks, results = {}, {}
    for band in bands:
        for vtune in vtunes:
            rows = [points.get((band, code, vtune)) for code in CODES]
            if all(rows):
                states = {code: int(rows[code]["cmp"]) for code in CODES}
                picks[(band, vtune)] = detector_pick(states)
                results[(band, vtune)] = search_result(states)
    lines = ["band,vtune_v,code,f_mhz,vpp,i_vddc_ua,i_vdd_ua,cmp,pick"]
    for band in bands:
        for vtune in vtunes:
            for code in CODES:
                run = points.get((band, code, vtune))
                if run is None:
                    lines.append("%d,%g,%d,failed,failed,failed,failed,failed,failed" % (band, vtune, code))
                    continue
                on = oscillates(run)
                lines.append("%d,%g,%d,%s,%s,%.3f,%.1f,%d,%d" % (
                    band, vtune, code, fmt(run["f_mhz"] if on else None, 4), fmt(run["vpp"] if on else None, 4),
                    run["i_vddc_ua"], run["i_vdd_ua"], run["cmp"], picks.get((band, vtune)) == code))
    return lines, picks, results


def summary(points, bands, vtunes, picks, results, failed):
    out = []
    head = "vtune V  " + " ".join("%5d" % b for b in bands)
    def grid(title, value):
        out.append(title)
        out.append(head)
        for vtune in vtunes:
            out.append("%-8g " % vtune + " ".join("%5s" % value(band, vtune) for band in bands))
    def at_pick(name, digits):
        def value(band, vtune):
            code = picks.get((band, vtune))
            run = points.get((band, code, vtune)) if code is not None else None
            if run is None or not oscillates(run):
                return "-"
            return "%.*f" % (digits, run[name])
        return value
    grid("the detector's pick (smallest code whose comparator reads high), by band:",
         lambda b, v: "-" if (b, v) not in picks else ("none" if picks[(b, v)] is None else picks[(b, v)]))
    grid("frequency at the pick (MHz):", at_pick("f_mhz", 1))
    grid("amplitude at the pick (Vpp diff):", at_pick("vpp", 3))
    grid("core current at the pick (uA from vddc):", at_pick("i_vddc_ua", 0))
    def lowest(band, vtune):
        codes = [c for c in CODES if points.get((band, c, vtune)) and oscillates(points[(band, c, vtune)])]
        return codes[0] if codes else "none"
    grid("lowest code that oscillates:", lowest)
    notes = []
    for (band, vtune), pick in sorted(picks.items()):
        if pick is None:
            notes.append("band %d, vtune %g V: no code reads high" % (band, vtune))
            continue
        low_above = [c for c in CODES if c > pick and points[(band, c, vtune)]["cmp"] == 0]
        if low_above:
            notes.append("band %d, vtune %g V: comparator low above the pick %d at codes %s" % (
                band, vtune, pick, " ".join(map(str, low_above))))
        if results[(band, vtune)] != pick:
            notes.append("band %d, vtune %g V: the search's bisection on these readings finds %d, not %d" % (
                band, vtune, results[(band, vtune)], pick))
    for key, run in sorted(points.items()):
        if run["cmp"] == 1 and not oscillates(run):
            notes.append("band %d, code %d, vtune %g V: comparator high without oscillation" % key)
    quiet = sum(1 for run in points.values() if not oscillates(run))
    out.append("%d of %d points do not oscillate (marked none)" % (quiet, len(points)))
    if failed:
        out.append("%d points FAILED: %s" % (len(failed), "; ".join(failed[:10])))
    out.extend(notes or ["the comparator reads monotonically in code at every band and vtune, and the "
                         "search's bisection on its readings finds the pick everywhere"])
    return out


def finished(folder):
    """'done' once a run's log holds the deck's last line (rusage), 'error' once ngspice gave up, else None."""
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
    except OSError:
        return None
    if "Simulation interrupted" in text or "no simulations run" in text:
        return "error"
    if "Total elapsed time" in text:
        return "done"
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--vtune", required=True, help="tuning voltages, commas between them")
    parser.add_argument("--bands", default=",".join(map(str, BANDS)), help="a subset while designing")
    parser.add_argument("--out", required=True, help="folder for the runs (emptied)")
    parser.add_argument("--table", required=True)
    parser.add_argument("--summary", required=True)
    args = parser.parse_args()
    bands = [int(b) for b in args.bands.split(",")]
    if not bands or any(b not in BANDS for b in bands):
        parser.error("bands are 0 to 15")
    vtunes = [round(float(v), 6) for v in args.vtune.split(",")]
    total = len(bands) * len(CODES) * len(vtunes)

    command = ["signoff", "sim", CONFIG, "sweep", "--corner", args.corner, "--samples", "0", "-j", str(args.jobs),
               "--at", "band=" + ",".join(map(str, bands)), "--at", "code=" + ",".join(map(str, CODES)),
               "--at", "vt=" + ",".join("%g" % v for v in vtunes), "--out", args.out]
    runs = os.path.join(args.out, "spec", "sweep")
    log = args.out.rstrip("/") + ".log"
    print("sweep %s: %d runs (%d bands, %d codes, vtune %s V), %d at once; signoff's output in %s" % (
        args.corner, total, len(bands), len(CODES), " ".join("%g" % v for v in vtunes), args.jobs, log), flush=True)
    # signoff empties the folder too, but not before the first look for finished runs
    shutil.rmtree(args.out, ignore_errors=True)
    start = time.time()
    done, errors, shown, last = set(), set(), -1, 0.0
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        while True:
            status = process.poll()
            if os.path.isdir(runs):
                for name in os.listdir(runs):
                    if name not in done and name not in errors:
                        state = finished(os.path.join(runs, name))
                        (done if state == "done" else errors if state == "error" else set()).add(name)
            now = time.time()
            count = len(done) + len(errors)
            if status is not None or (count != shown and now - last >= 30):
                print("sweep %s: %d/%d runs, %d min%s" % (args.corner, count, total, round((now - start) / 60),
                                                          ", %d failed" % len(errors) if errors else ""), flush=True)
                shown, last = count, now
            if status is not None:
                break
            time.sleep(5)
    minutes = (time.time() - start) / 60
    # the CPU time of signoff and its ngspice runs: the wall time on JOBS cores that nothing else uses
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60

    points, failed = {}, []
    cells = None
    for name in sorted(os.listdir(runs)) if os.path.isdir(runs) else []:
        folder = os.path.join(runs, name)
        try:
            with open(os.path.join(folder, "run.log"), errors="replace") as handle:
                key, figures = read_run(handle.read(), name)
        except (OSError, Failure) as error:
            failed.append(str(error))
            continue
        if key in points:
            failed.append("%s: point %s run twice" % (name, key))
        points[key] = figures
        # every run on the same netlists (signoff takes them once, at its start)
        try:
            with open(os.path.join(folder, "cells.spice")) as handle:
                these = handle.read()
        except OSError as error:
            failed.append("%s: %s" % (name, error))
            continue
        if cells is None:
            cells = these
        elif these != cells:
            failed.append("%s: its netlists differ from the first run's" % name)
    wanted = {(b, c, v) for b in bands for c in CODES for v in vtunes}
    for key in sorted(wanted - set(points)):
        failed.append("band %d, code %d, vtune %g V: no run" % key)
    extra = set(points) - wanted
    if extra:
        failed.append("runs outside the grid: %s" % sorted(extra)[:5])
    try:
        ran = label(cells or "")
    except Failure as error:
        failed.append(str(error))
        ran = "netlists unknown"
    if status != 0:
        failed.append("signoff sim exited with %d (see %s)" % (status, log))

    where = ""
    try:
        with open(os.path.join(runs, sorted(os.listdir(runs))[0], "run.sp")) as handle:
            first = handle.readline().strip() or handle.readline().strip()
        where = " (%s)" % re.sub(r"^\* run at ", "", first)
    except (OSError, IndexError):
        pass
    lines, picks, results = table(points, bands, vtunes)
    header = "# generated by make sweep: %s (bench sweep of %s, through signoff sim) at the %s corner%s; %s" % (
        DECK, CONFIG, args.corner, where, ran)
    with open(args.table, "w") as handle:
        handle.write(header + "\n" + "\n".join(lines) + "\n")
    text = ["make sweep at %s%s: %d runs in %.0f min, %d at once, %.0f CPU min (%.0f min on %d free cores); %s" % (
                args.corner, where, len(points), minutes, args.jobs, cpu, cpu / args.jobs, args.jobs, ran),
            "table: %s" % args.table]
    text += summary(points, bands, vtunes, picks, results, failed)
    with open(args.summary, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
