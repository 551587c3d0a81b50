"""The model's frequency in every band over vtune at one code, from a table file, as lines
'band vtune_v f_mhz' for scripts/plot.py. Runs benches/model/model_freq_tb.sv in Icarus."""

import argparse
import os
import re
import sys

import cumlo_char
from model_bench import icarus

LINE = re.compile(r"^band (\d+) vtune ([\d.]+) code (\d+) f_mhz ([\d.eE+-]+)$")
SOURCES = ["model/cumlo_model.sv", "benches/model/model_freq_tb.sv"]


def main():
    parser = argparse.ArgumentParser(description="the model's tuning curves of every band at one code")
    parser.add_argument("tables", help="the model's table file")
    parser.add_argument("out", help="the curves, one line a point")
    parser.add_argument("--code", type=int, default=20)
    parser.add_argument("--start", type=float, default=0.3)
    parser.add_argument("--stop", type=float, default=3.0)
    parser.add_argument("--step", type=float, default=0.05)
    args = parser.parse_args()
    if not os.path.isfile(args.tables):
        print("model curves: no table file %s" % args.tables, file=sys.stderr)
        return 1
    if not 0 <= args.code <= 31 or args.step <= 0 or args.stop <= args.start:
        print("model curves: code 0 to 31 and a rising vtune grid", file=sys.stderr)
        return 1

    count = int(round((args.stop - args.start) / args.step)) + 1
    grid = [round(args.start + k * args.step, 6) for k in range(count)]
    points = [(band, vtune) for band in range(16) for vtune in grid]
    folder = os.path.dirname(os.path.abspath(args.out))
    point_file = os.path.join(folder, "model_curves_points.txt")
    with open(point_file, "w") as out:
        for band, vtune in points:
            out.write("%d %.6f %d\n" % (band, vtune, args.code))
    try:
        text = icarus(folder, os.path.abspath(args.tables), SOURCES, "model_freq_tb", "model_curves.log",
                      ["+points=" + point_file])
    except cumlo_char.CharError as e:
        print("model curves: %s" % e, file=sys.stderr)
        return 1

    # the bench prints vtune to 0.1 V, so its lines pair with the points in order
    rows = [m for m in map(LINE.match, text.splitlines()) if m]
    if len(rows) != len(points) or "points %d" % len(points) not in text:
        print("model curves: %d lines from the model for %d points" % (len(rows), len(points)), file=sys.stderr)
        return 1
    lines = ["# the model at code %d, %s" % (args.code, args.tables)]
    for (band, vtune), m in zip(points, rows):
        if int(m.group(1)) != band or int(m.group(3)) != args.code or abs(float(m.group(2)) - vtune) > 0.051:
            print("model curves: line '%s' is not band %d vtune %g" % (m.group(0), band, vtune), file=sys.stderr)
            return 1
        lines.append("%d %.6f %s" % (band, vtune, m.group(4)))
    with open(args.out, "w") as out:
        out.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
