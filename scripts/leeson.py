import argparse
import math
import sys

BOLTZMANN = 1.380649e-23
KEYS = ("f0_hz", "q", "rp_ohm", "vpp", "temp_c", "noise_tank", "noise_total")
POSITIVE = ("f0_hz", "q", "rp_ohm", "vpp", "noise_tank", "noise_total")


class Failure(Exception):
    pass


def read_values(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in KEYS:
            continue
        try:
            value = float(text)
        except ValueError:
            raise Failure(f"{path}:{number}: {name} is not a number: {text.strip()!r}")
        if not math.isfinite(value):
            raise Failure(f"{path}:{number}: {name} is not finite")
        if name in values and values[name] != value:
            raise Failure(f"{path}:{number}: {name} given twice with different values")
        values[name] = value
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise Failure(f"{path}: missing {', '.join(missing)}")
    return values


def offset_name(offset):
    for scale, suffix in ((1e6, "m"), (1e3, "k"), (1, "")):
        if offset >= scale:
            return f"l{offset / scale:g}{suffix}_dbc".replace(".", "p")
    return f"l{offset:g}_dbc".replace(".", "p")


def leeson(values, offset):
    for name in POSITIVE:
        if values[name] <= 0:
            raise Failure(f"{name} = {values[name]:g} must be positive")
    if values["noise_total"] < values["noise_tank"]:
        raise Failure("noise_total is below noise_tank: the two noise runs do not match")
    kelvin = values["temp_c"] + 273.15
    if kelvin <= 0:
        raise Failure(f"temp_c = {values['temp_c']:g} is below absolute zero")
    factor = values["noise_total"] / values["noise_tank"]
    vrms = values["vpp"] / (2 * math.sqrt(2))
    psig = vrms**2 / values["rp_ohm"]
    ratio = values["f0_hz"] / (2 * values["q"] * offset)
    level = 10 * math.log10(2 * factor * BOLTZMANN * kelvin / psig * (1 + ratio**2))
    return factor, psig, level


def main():
    parser = argparse.ArgumentParser(description="Leeson estimate of oscillator phase noise from .noise figures")
    parser.add_argument("file")
    parser.add_argument("--offset", type=float, default=100e3, help="offset frequency, Hz")
    args = parser.parse_args()
    try:
        if not args.offset > 0:
            raise Failure("offset must be positive")
        values = read_values(args.file)
        factor, psig, level = leeson(values, args.offset)
    except Failure as error:
        print(f"leeson: {error}", file=sys.stderr)
        return 1
    print(f"noise_factor = {factor:.6g}")
    print(f"psig_uw = {psig * 1e6:.6g}")
    print(f"q_loaded = {values['q']:.6g}")
    print(f"{offset_name(args.offset)} = {level:.6g}")
    print("estimate: Leeson from .noise, not a periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
