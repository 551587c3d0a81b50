"""Block simulations behind cumlo's model, and the tables that the model reads.

The decks in benches/model/ run in ngspice on the netlist and models that signoff gives a command
bench ($SIGNOFF_NETLIST, $SIGNOFF_HEADER) at the corner being judged. Each prints its results as
lines 'tab NAME KEY QUANTITY v0 v1 ...', read here into the model's tables.
"""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.getcwd()
VPP_GRID = [0.2, 0.4, 0.55, 0.7, 0.9]        # the describing function's amplitudes, core_df.sp
VPP_SMALL = 0.02                              # the small-signal point, from the .ac
VTUNE_GRID = [round(0.3 + 0.1 * k, 1) for k in range(28)]
BAND_PAIRS = range(0, 16, 2)
SEGMENTS = [1, 2, 4, 8, 16]


class CharError(Exception):
    pass


def spiceinit(folder):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\nset ng_nomodcheck\n")
        for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            out.write("osdi %s\n" % os.path.join(pdk, lib + ".osdi"))


def deck_text(path, header, netlist, control=""):
    """A deck of the project with the corner's models and cells in front, paths made absolute."""
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()
    if not lines:
        raise CharError("%s: empty deck" % path)
    body = []
    for line in lines[1:]:
        m = re.match(r"^(\.include\s+)(benches/\S+)\s*$", line, re.I)
        body.append(m.group(1) + os.path.join(ROOT, m.group(2)) if m else line)
    text = [lines[0], ".include %s" % header, ".include %s" % netlist]
    if control:
        text += [".control", control, ".endc"]
    return "\n".join(text + body + [".end", ""])


def run_deck(path, name, folder, header, netlist, control=""):
    """Runs one deck in folder and returns its log; a failed run raises."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as out:
        out.write(deck_text(path, header, netlist, control))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        status = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    errors = [line for line in text.splitlines() if re.match(r"^\s*Error", line)]
    if status != 0 or errors:
        raise CharError("%s: ngspice exit %d%s" % (deck, status, ", " + errors[0] if errors else ""))
    return text


def parse(text):
    """'tab NAME KEY QUANTITY values...' lines into {(NAME, KEY, QUANTITY): array}."""
    tables = {}
    for line in text.splitlines():
        line = line.strip().strip('"')
        if not line.startswith("tab "):
            continue
        fields = line.split()
        if len(fields) < 5:
            raise CharError("unreadable table line: %r" % line)
        try:
            values = np.array([float(v) for v in fields[4:]])
        except ValueError:
            raise CharError("unreadable table line: %r" % line)
        if not np.all(np.isfinite(values)):
            raise CharError("not a number in: %r" % line)
        tables[tuple(fields[1:4])] = values
    return tables


def need(tables, name, key, quantity, count=None):
    try:
        values = tables[(name, str(key), quantity)]
    except KeyError:
        raise CharError("missing table %s %s %s" % (name, key, quantity))
    if count is not None and len(values) != count:
        raise CharError("table %s %s %s has %d values, not %d" % (name, key, quantity, len(values), count))
    return values


def fit_coil(freq, susceptance):
    """The coil with its board as L in parallel with C: w*B = w^2*C - 1/L, least squares."""
    w = 2 * math.pi * np.asarray(freq)
    slope, intercept = np.polyfit(w ** 2, w * np.asarray(susceptance), 1)
    if intercept >= 0 or slope < -1e-15:
        raise CharError("coil: no inductance in its susceptance")
    return -1 / intercept, slope


def tank_tables(tables):
    """The tank's part of the model: capacitance and loss of every block over frequency."""
    freq = need(tables, "freq", 0, "f")
    nf = len(freq)
    inductance, c_board = fit_coil(freq, need(tables, "coil", 0, "b", nf))
    model = {
        "freq": freq,
        "l_coil": inductance,
        "c_board": c_board,
        "g_coil": need(tables, "coil", 0, "g", nf),
        "c_load": need(tables, "load", 0, "c", nf),
        "g_load": need(tables, "load", 0, "g", nf),
        "c_bank": np.array([need(tables, "bank", b, "c", nf) for b in range(16)]),
        "g_bank": np.array([need(tables, "bank", b, "g", nf) for b in range(16)]),
        "vtune": np.array(VTUNE_GRID),
        "c_var": np.array([need(tables, "var", "%.1f" % v, "c", nf) for v in VTUNE_GRID]),
        "g_var": np.array([need(tables, "var", "%.1f" % v, "g", nf) for v in VTUNE_GRID]),
    }
    c_off = need(tables, "seg", 0, "c", nf)
    model["c_seg"] = np.array([need(tables, "seg", s, "c", nf) - c_off for s in SEGMENTS])
    model["i_seg"] = np.array([need(tables, "tail", "0,%d" % s, "i", 1)[0] for s in SEGMENTS])
    model["i_unit"] = np.array([need(tables, "tail", "%d,16" % b, "i", 1)[0] for b in BAND_PAIRS])
    if np.any(model["i_seg"] <= 0) or np.any(model["i_unit"] <= 0):
        raise CharError("tail: a segment draws no current")
    return model


def drive_frequencies(model):
    """Each band pair's frequency range: its upper band at vtune 0.3 V and its lower band at 3.0 V."""
    out = []
    for b in BAND_PAIRS:
        for band, vtune in ((b, 0), (b + 1, len(VTUNE_GRID) - 1)):
            c = model["c_bank"][band] + model["c_var"][vtune] + model["c_load"] + model["c_board"]
            out.append(1 / (2 * math.pi * math.sqrt(model["l_coil"] * float(np.mean(c)))))
    return out


def core_tables(tables, model):
    """The pair's switching factor: its fundamental over (2/pi)*I_tail, segment 4 alone, less the off core,
    at both ends of each band pair's frequency range; and its small-signal transconductance per ampere."""
    freq = model["freq"]
    drive = np.reshape(drive_frequencies(model), (len(BAND_PAIRS), 2))
    g_off = need(tables, "var", "0.3", "g")
    k_sw = []
    gm = []
    for n, b in enumerate(BAND_PAIRS):
        i_tail = need(tables, "tail", "%d,16" % b, "i", 1)[0]
        g0 = float(np.interp(np.mean(drive[n]), freq, g_off))
        g16 = float(np.interp(np.mean(drive[n]), freq, need(tables, "gss", b, "g")))
        gm.append((g0 - g16) / i_tail)
        ends = []
        for e in (0, 1):
            g0 = float(np.interp(drive[n][e], freq, g_off))
            ends.append([(need(tables, "df", "%d,%d,%s" % (b, e, vpp), "i1", 1)[0] + g0 * vpp / 2)
                         / (2 / math.pi * i_tail) for vpp in VPP_GRID])
        k_sw.append(ends)
    model["f_drive"] = drive
    model["gm_unit"] = np.array(gm)
    model["k_sw"] = np.array(k_sw)
    if np.any(model["gm_unit"] <= 0) or np.any(model["k_sw"] <= 0):
        raise CharError("core: no negative conductance")
    return model


def detector_tables(tables, model):
    """The trips as read t_char after a reset, and the reading's time constant.

    The reading x(t) = vpp (1 - exp(-t / tau)) is held against vth (1 - exp(-t_char / tau)), so an
    amplitude at vth trips exactly at t_char, as in the bisection, and one 10% above it at t_read.
    vth is the search's threshold, vthm the monitor's, read the same way.
    """
    model["vth"] = need(tables, "det", 0, "vth", 1)[0]
    model["vthm"] = need(tables, "det", 0, "vthm", 1)[0]
    model["t_char"] = need(tables, "det", 0, "tchar", 1)[0]
    t_read = need(tables, "det", 0, "tread", 1)[0]
    # det_trip.sp bisects between 0.40 and 0.75 Vpp to 1.4 mV; the search's trip lies above the monitor's
    if not 0.402 < model["vthm"] < model["vth"] < 0.748 or not 0 < t_read < model["t_char"]:
        raise CharError("detector: trips %g and %g Vpp or reading time %g s out of range"
                        % (model["vth"], model["vthm"], t_read))
    low, high = t_read / 50, t_read
    for _ in range(60):
        tau = (low + high) / 2
        if 1 - math.exp(-t_read / tau) > (1 - math.exp(-model["t_char"] / tau)) / 1.1:
            low = tau
        else:
            high = tau
    model["tau_det"] = (low + high) / 2
    return model


def characterise(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    tables = {}
    for name in ("bank_ac", "load_ac", "core_ac"):
        tables.update(parse(run_deck("benches/model/%s.sp" % name, name, folder, header, netlist)))
    model = tank_tables(tables)
    drive = " ".join("%.6g" % f for f in drive_frequencies(model))
    tables.update(parse(run_deck("benches/model/core_df.sp", "core_df", folder, header, netlist,
                                 "let fdrive = vector(16)\ncompose fdrive values " + drive)))
    model = core_tables(tables, model)
    tables.update(parse(run_deck("benches/model/det_trip.sp", "det_trip", folder, header, netlist)))
    return detector_tables(tables, model)


def source(bench):
    """Where a table file comes from: the bench, its corner and its mismatch sample."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return "the %s bench's block simulations at %s%s (the drawn core extracted, the other blocks schematic)" % (
        bench, os.environ.get("SIGNOFF_CORNER", "?"), ", mismatch seed " + seed if seed else "")


def sv_real(x):
    return "%.6e" % x


def write_tables(model, path, source):
    """The model's tables as SystemVerilog: the arrays and the task that fills them."""
    names = []
    fill = []

    def array(name, values):
        values = np.asarray(values, dtype=float)
        names.append("  real %s %s;" % (name, "".join("[0:%d]" % (n - 1) for n in values.shape)))
        for index in np.ndindex(values.shape):
            fill.append("    %s%s = %s;" % (name, "".join("[%d]" % i for i in index), sv_real(values[index])))

    def scalar(name, value):
        names.append("  real %s;" % name)
        fill.append("    %s = %s;" % (name, sv_real(value)))

    array("freq_grid", model["freq"])
    scalar("l_coil", model["l_coil"])
    scalar("c_board", model["c_board"])
    array("g_coil", model["g_coil"])
    array("c_load", model["c_load"])
    array("g_load", model["g_load"])
    array("c_bank", model["c_bank"])
    array("g_bank", model["g_bank"])
    array("vtune_grid", model["vtune"])
    array("c_var", model["c_var"])
    array("g_var", model["g_var"])
    array("c_seg", model["c_seg"])
    array("i_seg", model["i_seg"])
    array("i_unit", model["i_unit"])
    array("vpp_grid", [0.0, VPP_SMALL] + VPP_GRID)
    array("f_drive", model["f_drive"])
    array("gm_unit", model["gm_unit"])
    small = [g * VPP_SMALL / 2 / (2 / math.pi) for g in model["gm_unit"]]
    array("k_sw", [[[0.0, s] + list(row) for row in ends] for s, ends in zip(small, model["k_sw"])])
    scalar("vth", model["vth"])
    scalar("vthm", model["vthm"])
    scalar("t_char", model["t_char"])
    scalar("tau_det", model["tau_det"])
    with open(path, "w") as out:
        out.write("// generated by scripts/cumlo_char.py from %s; make model writes them at three corners\n" % source)
        out.write("\n".join(names) + "\n\n  task automatic load_tables;\n")
        out.write("\n".join(fill) + "\n  endtask\n")
