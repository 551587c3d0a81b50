import sys

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(data, png, title, t0):
    record = numpy.loadtxt(data)
    if record.ndim != 2 or record.shape[1] != 2:
        sys.exit("plot_wake: %s is not two columns of time and vd" % data)
    time, vd = record[:, 0], record[:, 1]
    keep = time >= t0 - 0.5e-6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot((time[keep] - t0) * 1e6, vd[keep], linewidth=0.4)
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("va - vb (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]))
