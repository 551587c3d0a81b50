import argparse
import math
import sys

import numpy as np


class Failure(Exception):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and len(words) == 2 and words[0].lower() == "time":
                continue
            raise Failure(f"{path}:{number}: not two numbers: {line.strip()!r}")
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise Failure(f"{path}:{number}: not two finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise Failure(f"{path}: no data")
    record = np.array(rows)
    if np.any(np.diff(record[:, 0]) < 0):
        raise Failure(f"{path}: time goes backwards")
    return record[:, 0], record[:, 1]


def rising_crossings(time, value):
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    left, right = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-left) / (right - left)


def cycles(time, value, crossings):
    starts, ends = crossings[:-1], crossings[1:]
    first = np.searchsorted(time, starts, side="left")
    last = np.searchsorted(time, ends, side="right")
    amplitudes = np.array([np.ptp(np.append(value[i:j], 0.0)) for i, j in zip(first, last)])
    return starts, 1.0 / (ends - starts), amplitudes


def settle(time, value, t0, amp_tol, freq_tol, final, t1=None):
    if t1 is not None:
        if not t0 < t1 <= time[-1]:
            raise Failure(f"t1 = {t1:g} s lies outside the record after t0 ({t0:g} to {time[-1]:g} s)")
        inside = time <= t1
        time, value = time[inside], value[inside]
    if not time[0] <= t0 < time[-1]:
        raise Failure(f"t0 = {t0:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    window = time[-1] - final
    if window < t0:
        raise Failure(f"record after t0 is shorter than the final window ({final:g} s)")
    keep = time >= t0
    starts, frequencies, amplitudes = cycles(time[keep], value[keep], rising_crossings(time[keep], value[keep]))
    last = starts >= window
    if np.count_nonzero(last) < 10:
        raise Failure(f"{np.count_nonzero(last)} cycles in the final {final:g} s, need 10")
    vpp = amplitudes[last].mean()
    frequency = frequencies[last].mean()
    good = (np.abs(amplitudes - vpp) <= amp_tol * vpp) & (np.abs(frequencies - frequency) <= freq_tol * frequency)
    bad = np.nonzero(~good)[0]
    if bad.size and bad[-1] == good.size - 1:
        raise Failure("the last cycle is not within tolerance of the final values: never settles")
    first = bad[-1] + 1 if bad.size else 0
    return starts[first] - t0, vpp, frequency


def main():
    parser = argparse.ArgumentParser(description="settling time, amplitude and frequency of an oscillator start")
    parser.add_argument("file")
    parser.add_argument("--t0", type=float, required=True, help="enable edge, s")
    parser.add_argument("--amp-tol", type=float, default=0.10)
    parser.add_argument("--freq-tol", type=float, default=0.005)
    parser.add_argument("--final", type=float, default=0.5e-6, help="final window, s")
    end = parser.add_mutually_exclusive_group()
    end.add_argument("--t1", type=float, help="end of the part of the record to use, s (default: its end)")
    end.add_argument("--t1-file", help="a file holding t1 in s, written by the bench")
    parser.add_argument("--prefix", default="", help="put before each printed name")
    args = parser.parse_args()
    try:
        if min(args.amp_tol, args.freq_tol, args.final) <= 0:
            raise Failure("tolerances and final window must be positive")
        t1 = args.t1
        if args.t1_file is not None:
            try:
                with open(args.t1_file) as handle:
                    t1 = float(handle.read().split()[0])
            except (OSError, ValueError, IndexError) as error:
                raise Failure(f"cannot read t1 from {args.t1_file}: {error}")
        time, value = read_record(args.file)
        t_settle, vpp, frequency = settle(time, value, args.t0, args.amp_tol, args.freq_tol, args.final, t1)
    except Failure as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}t_settle_us = {t_settle * 1e6:.6g}")
    print(f"{args.prefix}vpp_final = {vpp:.6g}")
    print(f"{args.prefix}f_final_mhz = {frequency * 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
