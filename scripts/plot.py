import math
import re
import sys
import textwrap

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import leeson


def read_columns(path, names):
    """ngspice's wrdata: a time column before each vector (or one, with wr_singlescale), an optional
    header line; returns time and one array for each name, all on the same time points."""
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit("plot: cannot read %s: %s" % (path, error))
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            sys.exit("plot: %s:%d: not numbers: %r" % (path, number, line))
        if len(values) not in (len(names) + 1, 2 * len(names)) or not all(map(math.isfinite, values)):
            sys.exit("plot: %s:%d: not %d finite columns (time and %s): %r" % (path, number, 2 * len(names), " ".join(names), line))
        if len(values) == 2 * len(names) and len(names) > 1:
            if any(values[i] != values[0] for i in range(2, len(values), 2)):
                sys.exit("plot: %s:%d: the vectors' time columns differ" % (path, number))
            values = [values[0]] + values[1::2]
        rows.append(values)
    if len(rows) < 2 or (rows and len(rows[0]) != len(names) + 1):
        sys.exit("plot: %s holds no record of %s" % (path, " ".join(names)))
    record = numpy.array(rows)
    if numpy.any(numpy.diff(record[:, 0]) < 0):
        sys.exit("plot: %s: time goes backwards" % path)
    return record[:, 0], [record[:, i] for i in range(1, len(names) + 1)]


def edges(time, value, level):
    """Times at which value crosses level, falling and rising, interpolated."""
    above = value >= level
    falls, rises = [], []
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] + (time[i + 1] - time[i]) * (level - value[i]) / (value[i + 1] - value[i])
        (rises if above[i + 1] else falls).append(t)
    return falls, rises


def startup(run, png, title):
    """The wake bench's run folder: wake.dat (time, va - vb) and wake_logic.dat (en, ready, amp_ok):
    four panels from 1 us before the power-down to the end, the sleep shaded."""
    folder = run.rstrip("/")
    time_vd, (vd,) = read_columns(folder + "/wake.dat", ["vd"])
    time, (en, ready, amp_ok) = read_columns(folder + "/wake_logic.dat", ["en", "ready", "amp_ok"])
    high = numpy.max(en)
    falls, rises = edges(time, en, high / 2)
    if high < 0.5 or len(falls) != 1 or len(rises) < 2 or not falls[0] < rises[-1]:
        sys.exit("plot: %s: en does not rise, fall once and rise again (a power-down and a wake)" % folder)
    sleep, wake = falls[0], rises[-1]
    start = sleep - 1e-6
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(6, 6.4), dpi=100,
                                  gridspec_kw={"height_ratios": [1, 2.2, 1, 1]})
    keep = time_vd >= start
    panels[1].plot(time_vd[keep] * 1e6, vd[keep], linewidth=0.3)
    panels[1].set_ylabel("va - vb (V)")
    keep = time >= start
    for axes, value, name in ((panels[0], en, "en"), (panels[2], ready, "ready"), (panels[3], amp_ok, "amp_ok")):
        axes.plot(time[keep] * 1e6, value[keep], linewidth=0.8)
        axes.set_ylabel("%s (V)" % name)
        axes.set_ylim(-0.15 * high, 1.15 * high)
    for axes in panels:
        axes.axvspan(sleep * 1e6, wake * 1e6, color="grey", alpha=0.15, linewidth=0)
        axes.grid(alpha=0.3)
    panels[0].text((sleep + wake) / 2 * 1e6, 0.5 * high, "sleep %.3g us" % ((wake - sleep) * 1e6),
                   ha="center", va="center", fontsize=8)
    panels[-1].set_xlabel("time (us); en falls at %.3g us and rises at %.3g us" % (sleep * 1e6, wake * 1e6))
    panels[0].set_xlim(start * 1e6, max(time[-1], time_vd[-1]) * 1e6)
    panels[0].set_title("\n".join(textwrap.fill(part, 80) for part in title.split("; ")), fontsize=9)
    figure.align_ylabels(panels)
    figure.tight_layout()
    figure.savefig(png)


def read_curves(path):
    """Lines 'band vtune_v f_mhz' of scripts/model_curves.py: every band on one rising vtune grid."""
    curves = {}
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit("plot: cannot read %s: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        try:
            band, vtune, f = line.split()
            point = (float(vtune), float(f))
            band = int(band)
        except ValueError:
            sys.exit("plot: %s:%d: not 'band vtune_v f_mhz': %r" % (path, number, line))
        if not all(map(math.isfinite, point)) or point[1] <= 0:
            sys.exit("plot: %s:%d: not a finite, positive frequency: %r" % (path, number, line))
        curves.setdefault(band, []).append(point)
    if sorted(curves) != list(range(16)):
        sys.exit("plot: %s does not hold all 16 bands" % path)
    grid = [v for v, _ in curves[0]]
    for band, points in curves.items():
        if [v for v, _ in points] != grid or len(grid) < 3 or any(b <= a for a, b in zip(grid, grid[1:])):
            sys.exit("plot: %s: band %d is not on one rising vtune grid of 3 points or more" % (path, band))
    return {band: numpy.array(points) for band, points in curves.items()}


def band_colours(figure, axes):
    colours = plt.get_cmap("viridis")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(0, 15))
    bar = figure.colorbar(scale, ax=axes, ticks=[0, 3, 6, 9, 12, 15], pad=0.02)
    bar.set_label("band")
    return lambda band: colours(band / 15)


def curves(figure, axes, path):
    colour = band_colours(figure, axes)
    for band, points in sorted(read_curves(path).items()):
        axes.plot(points[:, 0], points[:, 1], color=colour(band), linewidth=1)
    axes.axhline(40, color="grey", linestyle=":", label="40 and 100 MHz")
    axes.axhline(100, color="grey", linestyle=":")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (MHz)")


def kvco(figure, axes, path):
    colour = band_colours(figure, axes)
    for band, points in sorted(read_curves(path).items()):
        vtune, f = points[:, 0], points[:, 1]
        axes.plot((vtune[1:] + vtune[:-1]) / 2, numpy.diff(f) / numpy.diff(vtune), color=colour(band), linewidth=1)
    axes.set_xlabel("vtune (V), between adjacent points")
    axes.set_ylabel("Kvco, df/dvtune (MHz/V)")


def read_search(path):
    """The model bench's lines 'band B vtune V: code C, X Vpp, F MHz, ready R, amp_ok A' and its vth_vpp."""
    pattern = re.compile(r"^band (\d+) vtune ([\d.]+): code (\d+), ([\d.eE+-]+) Vpp, ([\d.eE+-]+) MHz, ready (\S), amp_ok (\S)$")
    ends, trip = {}, None
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit("plot: cannot read %s: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        match = pattern.match(line)
        try:
            if match:
                bands = ends.setdefault(float(match[2]), {})
                if int(match[1]) in bands:
                    sys.exit("plot: %s:%d: band %s at vtune %s given twice" % (path, number, match[1], match[2]))
                bands[int(match[1])] = float(match[4])
            elif line.startswith("vth_vpp = "):
                if trip is not None:
                    sys.exit("plot: %s:%d: vth_vpp given twice" % (path, number))
                trip = float(line.split(" = ")[1])
        except ValueError:
            sys.exit("plot: %s:%d: not a number in %r" % (path, number, line))
    if trip is None or not math.isfinite(trip) or sorted(ends) != [0.3, 3.0] or any(sorted(bands) != list(range(16)) for bands in ends.values()):
        sys.exit("plot: %s does not hold vth_vpp and the search in all 16 bands at vtune 0.3 and 3.0 V" % path)
    return ends, trip


def amplitude(axes, path):
    ends, trip = read_search(path)
    for vtune, marker in ((0.3, "o"), (3.0, "s")):
        bands = sorted(ends[vtune])
        axes.plot(bands, [ends[vtune][b] for b in bands], marker=marker, markersize=4, linewidth=1,
                  label="vtune %.1f V" % vtune)
    axes.axhline(trip, color="tab:red", linestyle="--", label="detector trip %.3f Vpp" % trip)
    axes.axhline(0.45, color="grey", linestyle=":", label="limits 0.45, 0.75 Vpp")
    axes.axhline(0.75, color="grey", linestyle=":")
    axes.set_xticks(range(16))
    every = [vpp for bands in ends.values() for vpp in bands.values()]
    axes.set_ylim(min(0.4, min(every) - 0.02), max(0.85, max(every) + 0.02))
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    axes.set_xlabel("band")
    axes.set_ylabel("amplitude at the searched code (Vpp diff)")


def pnoise(axes, path):
    try:
        points = leeson.read_points(path)
        results = {tag: leeson.estimate(tag, points[tag]) for tag in ("low", "mid")}
    except leeson.Failure as error:
        sys.exit("plot: %s" % error)
    # the 1/df^2 region only: leeson.py leaves out the floor, which takes over above f0/2Q (about 1.8 MHz)
    offsets = numpy.logspace(4, 6, 41)
    for tag, style, where in (("low", "-", ""), ("mid", "--", ", mid-tuning, 1 kohm on vtune")):
        result = results[tag]
        values = result["values"]
        level = [leeson.levels(values, result["factor"], result["psig"], offset)[3] for offset in offsets]
        axes.semilogx(offsets, level, style, label="vtune %.2f V, %.1f MHz%s" % (values["vtune_v"], values["f0_hz"] / 1e6, where))
    axes.plot([1e5], [-115], "kx", label="limit at 100 kHz, vtune 0.3 V")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")


def main(kind, source, png, title, *rest):
    if kind == "startup":
        startup(source, png, title)
        return
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    if kind == "curves":
        curves(figure, axes, source)
    elif kind == "kvco":
        kvco(figure, axes, source)
    elif kind == "amplitude":
        amplitude(axes, source)
    elif kind == "pnoise":
        pnoise(axes, source)
    else:
        sys.exit("plot: unknown kind %s" % kind)
    # "; " breaks a long title
    axes.set_title(title.replace("; ", "\n"), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
