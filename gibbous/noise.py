"""Input-referred noise of one held sample, estimated from .noise runs of each frozen state."""

import math
import os
import re
import sys

DRAWN_CF = 1.2e-12
BOLTZMANN = 1.380649e-23
COMPLETENESS = 0.01

# term: (integrated-noise file in volts at VOUT, counted blocks, blocks that another term holds)
# The reset-switch run starts at 1 Hz, so it also carries the OTA's slow noise, which the
# auto-zero differences. The OTA's frozen part above 100 kHz is the reset_ota term's, and
# analog ground's noise, which reaches every node, is the ground term's.
TERMS = {
    "reset_ota": ("noise_reset_ota.raw", ("xint", "xbias", "xhold"), ("xref", "xagnd")),
    "reset_switches": ("noise_reset_switches.raw", ("xref",), ("xint", "xbias", "xhold", "xagnd")),
    "ground": ("noise_ground.raw", ("xagnd", "xbias", "xint"), ()),
    "sample": ("noise_sample_ch.raw", ("xint", "xref", "xhold", "xbias", "xagnd"), ()),
    "hold": ("noise_hold_vout.raw", ("xhold", "xbias"), ("xagnd",)),
}
BENCH_INSTANCE = "xdut"

# In bridge mode the bridge's own resistors, bench parts beside the macro, are sampled onto the
# fixed plates in reset, so they count in the reset term with the array's switches.
BRIDGE_RESISTORS = ("rbridge_s", "rbridge_r")
BRIDGE_OHM = 22e3


def read_integrated(path):
    """Output-noise entries (name without the onoise_total prefix, rms volts) of an ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) != 4:
            raise ValueError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[2])
    values = []
    for line in lines[values_at:values_at + count]:
        fields = line.split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}: unparsed value line {line!r}") from error
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values for {count} variables")
    entries = []
    for name, value in zip(names, values):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if name == "onoise_total":
            entries.append(("", value))
        elif name.startswith("onoise_total_"):
            entries.append((name[len("onoise_total_"):], value))
    if not any(name == "" for name, _ in entries):
        raise ValueError(f"{path}: no onoise_total")
    for name, value in entries:
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {name or 'onoise_total'} is {value}")
    return entries


def noise_parts(entries):
    """Per-source parts and the total, dropping device totals that only repeat their parts."""
    total = next(value for name, value in entries if name == "")
    names = [name for name, _ in entries if name]
    parts = []
    for name, value in entries:
        if not name or any(other.startswith(name + "_") for other in names):
            continue
        parts.append((re.sub(r"^[a-z]\.", "", name), value))
    summed = math.sqrt(sum(value ** 2 for _, value in parts))
    if total > 0 and abs(summed - total) > COMPLETENESS * total:
        raise ValueError(f"parts add up to {summed:.4g} V against onoise_total {total:.4g} V")
    return total, parts


def source_groups(parts, instance=BENCH_INSTANCE):
    """Noise power by block of the bench instance, and by device for the bench's own parts."""
    groups = {}
    for name, value in parts:
        if name.startswith(instance + "."):
            group = name.split(".")[1]
        else:
            group = re.sub(r"_(thermal|1overf)$", "", name)
        groups[group] = groups.get(group, 0.0) + value ** 2
    return groups


def block_noise(parts, blocks, held=(), instance=BENCH_INSTANCE, bench_parts=()):
    """rms of the named blocks and bench parts. Every one of them must carry noise, and any
    other source that no other term holds must stay under COMPLETENESS of their power."""
    groups = source_groups(parts, instance)
    counted = tuple(blocks) + tuple(bench_parts)
    missing = [group for group in counted if group not in groups]
    if missing:
        raise ValueError(f"no noise source in {', '.join(missing)}")
    power = sum(groups[group] for group in counted)
    if power <= 0:
        raise ValueError(f"no noise in {', '.join(counted)}")
    for group, group_power in groups.items():
        if group not in counted and group not in held and group_power > COMPLETENESS * power:
            raise ValueError(f"{group} carries {100 * group_power / power:.2f} % of the power of "
                             f"{', '.join(counted)} and is in no term's list")
    return math.sqrt(power)


def device_noise(parts, instance=BENCH_INSTANCE):
    """rms of each device, named by its path below the bench instance."""
    devices = {}
    for name, value in parts:
        if not name.startswith(instance + "."):
            continue
        device = name[len(instance) + 1:].rsplit(".", 1)[0]
        devices[device] = devices.get(device, 0.0) + value ** 2
    return {device: math.sqrt(power) for device, power in devices.items()}


def output_per_ff(vdd, charge_gain_f):
    """Held output per fF of sensor change, in V, for a charge gain given as a capacitance."""
    return (vdd / 2) * 1e-15 / charge_gain_f


def combine(terms_at_vout, vdd, charge_gain_f):
    """Total rms at VOUT and its input-referred value in fF."""
    values = list(terms_at_vout.values())
    if vdd <= 0 or not all(math.isfinite(v) and v >= 0 for v in values):
        raise ValueError(f"bad noise inputs {terms_at_vout}, vdd {vdd}")
    check_charge_gain(charge_gain_f)
    total = math.sqrt(sum(v ** 2 for v in values))
    return total, total / output_per_ff(vdd, charge_gain_f)


def check_charge_gain(charge_gain_f):
    # A probe that failed, or a value in the wrong unit, lands far outside half to twice Cf.
    if not (math.isfinite(charge_gain_f) and DRAWN_CF / 2 < charge_gain_f < 2 * DRAWN_CF):
        raise ValueError(f"charge gain of {charge_gain_f:.4g} F is not near the drawn Cf of {DRAWN_CF:.3g} F")


def read_printed(path, name):
    """The value of one 'name = value' line that ngspice printed into a file."""
    with open(path) as handle:
        lines = [line.split("=") for line in handle.read().splitlines() if line.strip()]
    values = [fields[1].strip() for fields in lines if len(fields) == 2 and fields[0].strip() == name]
    if len(values) != 1:
        raise ValueError(f"{path}: expected one value of {name}")
    try:
        value = float(values[0])
    except ValueError as error:
        raise ValueError(f"{path}: {name} = {values[0]} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value


def output_per_ohm(vdd, fixed_f, charge_gain_f, rs=BRIDGE_OHM, rr=BRIDGE_OHM):
    """Held output per ohm of Rs at the bridge's operating point, in V."""
    if not (math.isfinite(fixed_f) and 1e-12 < fixed_f < 5e-12):
        raise ValueError(f"fixed part of {fixed_f:.4g} F is not near 2.8 pF")
    check_charge_gain(charge_gain_f)
    return (fixed_f / charge_gain_f) * vdd * rr / (rs + rr) ** 2


def ktc_error_pct(noise_rms, capacitance, temperature_c):
    """Sampled noise against sqrt(kT/C), in percent."""
    if capacitance <= 0 or noise_rms <= 0 or not math.isfinite(noise_rms):
        raise ValueError(f"bad kT/C inputs {noise_rms}, {capacitance}")
    expected = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
    return 100.0 * (noise_rms / expected - 1.0)


def macro(folder, environment, bridge=False):
    vdd = float(environment["SIGNOFF_VDD"])
    charge_gain = read_printed(os.path.join(folder, "noise_charge_gain.txt"), "charge_gain_f")
    terms = {}
    devices = {}
    groups = {}
    for term, (filename, blocks, held) in TERMS.items():
        _, parts = noise_parts(read_integrated(os.path.join(folder, filename)))
        bench_parts = ()
        if bridge:
            if term == "reset_switches":
                bench_parts = BRIDGE_RESISTORS
            else:
                held = held + BRIDGE_RESISTORS
        try:
            terms[term] = block_noise(parts, blocks, held, bench_parts=bench_parts)
        except ValueError as error:
            raise ValueError(f"{filename}: {error}") from error
        for group, power in source_groups(parts).items():
            groups[f"{term} {group}"] = math.sqrt(power)
        for device, value in device_noise(parts).items():
            if device.split(".")[0] in blocks:
                devices[f"{term} {device}"] = value
        for name, value in parts:
            if name in bench_parts:
                devices[f"{term} {name}"] = value
    total, input_ff = combine(terms, vdd, charge_gain)
    with open(os.path.join(folder, "noise_breakdown.txt"), "w") as handle:
        handle.write("by block, counted or not\n")
        for name, value in groups.items():
            handle.write(f"{name} {value * 1e6:.2f} uV at VOUT\n")
        handle.write("leading devices of the counted blocks\n")
        for name, value in sorted(devices.items(), key=lambda item: -item[1])[:20]:
            handle.write(f"{name} {value * 1e6:.2f} uV at VOUT\n")
    for term, value in terms.items():
        print(f"{term}_uv = {value * 1e6:.4g}")
    print(f"total_uv = {total * 1e6:.4g}")
    print(f"charge_gain_ff = {charge_gain * 1e15:.5g}")
    if bridge:
        fixed = read_printed(os.path.join(folder, "noise_fixed_cap.txt"), "cfix_f")
        print(f"output_per_ohm_uv = {output_per_ohm(vdd, fixed, charge_gain) * 1e6:.4g}")
        print(f"noise_ohm = {total / output_per_ohm(vdd, fixed, charge_gain):.4g}")
    else:
        print(f"input_ff = {input_ff:.4g}")


def ktc(folder, environment):
    entries = read_integrated(os.path.join(folder, "ktc_noise.raw"))
    total, _ = noise_parts(entries)
    capacitance = read_printed(os.path.join(folder, "ktc_cap.txt"), "cap_f")
    print(f"noise_uv = {total * 1e6:.4g}")
    print(f"error_pct = {ktc_error_pct(total, capacitance, float(environment['SIGNOFF_TEMP'])):.4g}")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments == ["ktc"]:
        ktc(folder, os.environ)
    elif arguments == ["bridge"]:
        macro(folder, os.environ, bridge=True)
    elif not arguments:
        macro(folder, os.environ)
    else:
        raise ValueError(f"unknown arguments {arguments}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
