"""Phase noise of the VCO at an offset df, a Leeson estimate with an FM term, from benches/pnoise.sp.

pnoise.txt holds two points of the highest band, "point low" (vtune 0.3 V, the phase-noise row's
point) and "point mid" (mid-tuning), each with the transient's f0 and vpp, the noise current in2 of
every device into a noiseless differential short across the tank at f0 (.noise at a fresh operating
point, the oscillation's code), each device's part of it (the `print all` lines onoise_*), the noise
voltage vn on vtune and vddc at df, and from .ac with every segment off the tank's Rp, Q and the two
Kvco. For each point, with k Boltzmann's constant and T = temp_c + 273.15 K:

    F        = in2 / (4 k T / Rp)
    P_sig    = (vpp / 2)^2 / (2 Rp)
    L_tank   = 10 log10( 2 F k T / P_sig * (f0 / (2 Q df))^2 )
    L_vtune  = 20 log10( |Kvco_vtune| vn_vtune / (sqrt(2) df) )
    L_vddc   = 20 log10( |Kvco_vddc| vn_vddc / (sqrt(2) df) )
    L        = 10 log10( 10^(L_tank / 10) + 10^(L_vtune / 10) + 10^(L_vddc / 10) )

L_tank is Leeson's 1/df^2 region without its floor term (the "1 +", 0.01 dB at 100 kHz here) and
without a flicker corner; each FM term is narrow-band FM of a frequency noise Kvco vn. A device's part
is its onoise^2 over onoise_spectrum^2, the same share of in2 since every part sees the same transfer.
It is an estimate from .noise at an operating point, not a periodic noise analysis: no noise folding,
no cyclostationary tail noise.
"""
import argparse
import math
import sys

BOLTZMANN = 1.380649e-23
POINTS = ("low", "mid")
KEYS = (
    "vtune_v", "f0_hz", "vpp", "vpp_drift_pct", "temp_c", "in2_a2_hz", "frequency", "offset_hz",
    "vn_vtune_v_rthz", "vn_vddc_v_rthz", "rp_ohm", "q", "f_res_hz", "kvco_vtune_hz_v", "kvco_vddc_hz_v",
)
POSITIVE = ("f0_hz", "vpp", "in2_a2_hz", "frequency", "offset_hz", "rp_ohm", "q", "f_res_hz")
NOT_NEGATIVE = ("vn_vtune_v_rthz", "vn_vddc_v_rthz")
TOTAL = "onoise_spectrum"
LABEL = "estimate: Leeson from .noise, not a periodic noise analysis"


class Failure(Exception):
    pass


def number(path, line_number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{path}:{line_number}: {name} is not a number: {text.strip()!r}")
    if not math.isfinite(value):
        raise Failure(f"{path}:{line_number}: {name} is not finite")
    return value


def read_points(path):
    """Each point's figures and its noise parts, in the order .noise printed them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")
    points = {}
    point = None
    for line_number, line in enumerate(lines, 1):
        if line.startswith("point "):
            tag = line[len("point "):].strip()
            if tag in points:
                raise Failure(f"{path}:{line_number}: point {tag} given twice")
            point = points[tag] = {"values": {}, "parts": []}
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if point is None or not equals:
            continue
        if name.startswith("onoise_"):
            value = number(path, line_number, name, text)
            if value < 0:
                raise Failure(f"{path}:{line_number}: {name} is negative")
            point["parts"].append((name, value))
        elif name in KEYS:
            if name in point["values"]:
                raise Failure(f"{path}:{line_number}: {name} given twice in one point")
            point["values"][name] = number(path, line_number, name, text)
    for tag in POINTS:
        if tag not in points:
            raise Failure(f"{path}: missing point {tag}")
        missing = [name for name in KEYS if name not in points[tag]["values"]]
        if missing:
            raise Failure(f"{path}: point {tag}: missing {', '.join(missing)}")
        if not any(name == TOTAL for name, _ in points[tag]["parts"]):
            raise Failure(f"{path}: point {tag}: missing {TOTAL}")
    return points


def devices(parts):
    """Each device's total onoise, V/sqrt(Hz). .noise prints a device's total and then its sources as
    NAME_source; a name that extends the last total by "_" is one of its sources."""
    totals = []
    for name, value in parts:
        if name == TOTAL:
            continue
        if totals and name.startswith(totals[-1][0] + "_"):
            continue
        totals.append((name, value))
    return [(name[len("onoise_"):], value) for name, value in totals]


def fm_level(kvco, vn, offset):
    deviation = abs(kvco) * vn
    if deviation == 0:
        return None
    return 20 * math.log10(deviation / (math.sqrt(2) * offset))


def estimate(tag, point):
    values = point["values"]
    for name in POSITIVE:
        if values[name] <= 0:
            raise Failure(f"point {tag}: {name} = {values[name]:g} must be positive")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise Failure(f"point {tag}: {name} = {values[name]:g} must not be negative")
    kelvin = values["temp_c"] + 273.15
    if kelvin <= 0:
        raise Failure(f"point {tag}: temp_c = {values['temp_c']:g} is below absolute zero")
    if abs(values["frequency"] / values["f0_hz"] - 1) > 1e-3:
        raise Failure(f"point {tag}: .noise ran at {values['frequency']:g} Hz, not at f0 = {values['f0_hz']:g} Hz")
    total = dict(point["parts"])[TOTAL]
    if total <= 0:
        raise Failure(f"point {tag}: {TOTAL} = {total:g} must be positive")
    shares = devices(point["parts"])
    if not shares:
        raise Failure(f"point {tag}: no device's noise in the .noise lines")
    covered = sum(value**2 for _, value in shares) / total**2
    if abs(covered - 1) > 0.01:
        raise Failure(f"point {tag}: the devices' noise adds up to {100 * covered:.2f}% of {TOTAL}")
    shares = sorted(((name, 100 * value**2 / total**2) for name, value in shares), key=lambda item: -item[1])

    rp, offset = values["rp_ohm"], values["offset_hz"]
    factor = values["in2_a2_hz"] / (4 * BOLTZMANN * kelvin / rp)
    if factor < 1:
        raise Failure(f"point {tag}: F = {factor:.3g} is below 1: in2 is less than the noise of Rp alone")
    psig = (values["vpp"] / 2) ** 2 / (2 * rp)
    tank, fm_vtune, fm_vddc, level = levels(values, factor, psig, offset)
    return {
        "values": values, "factor": factor, "psig": psig, "tank": tank,
        "fm_vtune": fm_vtune, "fm_vddc": fm_vddc, "level": level, "shares": shares,
    }


def levels(values, factor, psig, offset):
    """L_tank, L_vtune, L_vddc and L at an offset, dBc/Hz (an FM term None where it is zero). vn on
    vtune and vddc are the bench's at its own offset, taken as white at any other."""
    kelvin = values["temp_c"] + 273.15
    tank = 10 * math.log10(2 * factor * BOLTZMANN * kelvin / psig * (values["f0_hz"] / (2 * values["q"] * offset)) ** 2)
    fm_vtune = fm_level(values["kvco_vtune_hz_v"], values["vn_vtune_v_rthz"], offset)
    fm_vddc = fm_level(values["kvco_vddc_hz_v"], values["vn_vddc_v_rthz"], offset)
    power = sum(10 ** (level / 10) for level in (tank, fm_vtune, fm_vddc) if level is not None)
    return tank, fm_vtune, fm_vddc, 10 * math.log10(power)


def offset_name(offset):
    for scale, suffix in ((1e6, "m"), (1e3, "k"), (1, "")):
        if offset >= scale:
            return f"l{offset / scale:g}{suffix}".replace(".", "p")
    return f"l{offset:g}".replace(".", "p")


def report(results, top):
    """The low point's figures carry no tag (the phase-noise row reads l100k_dbc); the others, _TAG."""
    lines = []
    for tag in POINTS:
        result = results[tag]
        values = result["values"]
        at = "" if tag == "low" else f"_{tag}"
        offset = offset_name(values["offset_hz"])
        lines += [
            f"vtune{at}_v = {values['vtune_v']:.6g}",
            f"f0{at}_mhz = {values['f0_hz'] / 1e6:.6g}",
            f"vpp{at}_v = {values['vpp']:.6g}",
            f"vpp_drift{at}_pct = {values['vpp_drift_pct']:.4g}",
            f"rp{at}_kohm = {values['rp_ohm'] / 1e3:.6g}",
            f"q_loaded{at} = {values['q']:.6g}",
            f"noise_factor{at} = {result['factor']:.6g}",
            f"psig{at}_uw = {result['psig'] * 1e6:.6g}",
            f"kvco_vtune{at}_mhz_v = {values['kvco_vtune_hz_v'] / 1e6:.6g}",
            f"kvco_vddc{at}_mhz_v = {values['kvco_vddc_hz_v'] / 1e6:.6g}",
            f"vn_vtune{at}_nv_rthz = {values['vn_vtune_v_rthz'] * 1e9:.6g}",
            f"vn_vddc{at}_nv_rthz = {values['vn_vddc_v_rthz'] * 1e9:.6g}",
            f"{offset}_tank{at}_dbc = {result['tank']:.6g}",
        ]
        for node in ("vtune", "vddc"):
            level = result[f"fm_{node}"]
            if level is None:
                lines.append(f"point {tag}: no FM term from {node} (Kvco or its noise is zero)")
            else:
                lines.append(f"{offset}_fm_{node}{at}_dbc = {level:.6g}")
        lines.append(f"{offset}{at}_dbc = {result['level']:.6g}")
        for name, share in result["shares"][:top]:
            lines.append(f"point {tag}: {name} makes {share:.3g}% of in2")
    lines.append(LABEL)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Leeson estimate of the VCO's phase noise with an FM term, from pnoise.txt")
    parser.add_argument("file")
    parser.add_argument("--top", type=int, default=6, help="largest noise contributors to list per point")
    args = parser.parse_args()
    try:
        if args.top < 0:
            raise Failure("--top must not be negative")
        points = read_points(args.file)
        results = {tag: estimate(tag, points[tag]) for tag in POINTS}
        lines = report(results, args.top)
    except Failure as error:
        print(f"leeson: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
