import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bands(path):
    pattern = re.compile(r"^band (\d+) vtune ([\d.]+) code \d+ f ([\d.eE+-]+) MHz")
    ends = {}
    for line in open(path):
        match = pattern.match(line)
        if match:
            band, vtune, frequency = int(match[1]), float(match[2]), float(match[3])
            ends.setdefault(band, {})[vtune] = frequency
    if len(ends) != 16 or any(len(v) != 2 for v in ends.values()):
        sys.exit("plot_tune: %s does not hold both tuning ends of all 16 bands" % path)
    return ends


def main(log, png, title):
    ends = read_bands(log)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, pair in sorted(ends.items()):
        low, high = min(pair.values()), max(pair.values())
        axes.plot([band, band], [low, high], color="tab:blue", linewidth=5)
    axes.axhline(40, color="grey", linestyle=":")
    axes.axhline(100, color="grey", linestyle=":")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (MHz), vtune 0.3 to 3.0 V")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
