#!/usr/bin/env python3
import math
import os
import re
import sys

# the noise copy's output current reaches the record across 1 mohm
TRANSIMPEDANCE = 1e6
COPY = "xtailn"
MOS = re.compile(rf"^onoise\.m\.{COPY}\.(\w+)\.m\w+(\.1overf)?$")
RESISTOR = re.compile(rf"^onoise_r\.{COPY}\.(\w+)\.\w+$")


class RecordError(ValueError):
    pass


def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values_at = lines.index("Values:") + 1
        fields = " ".join(lines[values_at:]).split()
        values = [float(field) for field in fields[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise RecordError(f"{path}: not a one-point ascii raw file ({error})") from None
    if len(values) != count or len(names) != count:
        raise RecordError(f"{path}: {count} variables, {len(names)} names, {len(values)} values")
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def contributors(record):
    """Output noise current density by instance of the noise copy, and its flicker part, in A/rtHz."""
    power, flicker = {}, {}
    for name, density in record.items():
        mos = MOS.match(name)
        resistor = RESISTOR.match(name)
        if mos and mos.group(2):
            flicker[mos.group(1)] = flicker.get(mos.group(1), 0.0) + density ** 2
        elif mos:
            power[mos.group(1)] = power.get(mos.group(1), 0.0) + density ** 2
        elif resistor and not re.search(r"_(thermal|1overf)$", name):
            power[resistor.group(1)] = power.get(resistor.group(1), 0.0) + density ** 2
    if not power:
        raise RecordError(f"no contribution of {COPY} in the record")
    if "onoise_spectrum" not in record:
        raise RecordError("no total output noise in the record")
    total = record["onoise_spectrum"]
    found = math.sqrt(sum(power.values()))
    if abs(found / total - 1) > 0.02:
        raise RecordError(f"contributions add to {found:.4g}, the total is {total:.4g}")
    scale = 1.0 / TRANSIMPEDANCE
    return (total * scale, {name: math.sqrt(value) * scale for name, value in power.items()},
            math.sqrt(sum(flicker.values())) * scale)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        total, parts, flicker = contributors(read_raw(os.path.join(folder, "tail_noise.raw")))
    except (RecordError, OSError) as error:
        print(f"tail_post.py: error: {error}", file=sys.stderr)
        return 1
    print(f"noise_pa = {1e12 * total:.4g}")
    print(f"noise_flicker_pa = {1e12 * flicker:.4g}")
    for name, density in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"noise_{name.removeprefix('x')}_pa = {1e12 * density:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
