import re
import sys

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def tuning_ends(path):
    pattern = re.compile(r"^band (\d+) vtune ([\d.]+) code \d+ f ([\d.eE+-]+) MHz")
    ends = {}
    for line in open(path):
        match = pattern.match(line)
        if match:
            ends.setdefault(int(match[1]), {})[float(match[2])] = float(match[3])
    if len(ends) != 16 or any(len(pair) != 2 for pair in ends.values()):
        sys.exit("plot: %s does not hold both tuning ends of all 16 bands" % path)
    return ends


def tune(axes, log):
    for band, pair in sorted(tuning_ends(log).items()):
        axes.plot([band, band], [min(pair.values()), max(pair.values())], color="tab:blue", linewidth=5)
    axes.axhline(40, color="grey", linestyle=":")
    axes.axhline(100, color="grey", linestyle=":")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (MHz), vtune 0.3 to 3.0 V")


def wake(axes, data, t0):
    record = numpy.loadtxt(data)
    if record.ndim != 2 or record.shape[1] != 2:
        sys.exit("plot: %s is not two columns of time and vd" % data)
    time, vd = record[:, 0], record[:, 1]
    keep = time >= t0 - 0.5e-6
    axes.plot((time[keep] - t0) * 1e6, vd[keep], linewidth=0.4)
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("va - vb (V)")


def main(kind, source, png, title, *rest):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    if kind == "tune":
        tune(axes, source)
    elif kind == "wake":
        wake(axes, source, float(rest[0]))
    else:
        sys.exit("plot: unknown kind %s" % kind)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
