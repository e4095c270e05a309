#!/usr/bin/env python3
"""Largest noise contributors of a .noise run, from ngspice's ascii raw file."""
import argparse
import math
import os
import re
import sys


class RawError(Exception):
    pass


def read_ascii_raw(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e.strerror}")
    if not lines:
        raise RawError(f"{path} is empty")

    header = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, value = lines[i].partition(":")
        header[key.strip()] = value.strip()
        i += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count")
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path} holds complex data, not a noise spectrum")

    names = []
    for line in lines[i + 1:i + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit():
            raise RawError(f"garbled variable line in {path}: {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise RawError(f"{path} lists {len(names)} of {count} variables")

    start = i + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise RawError(f"{path} has no Values section")
    numbers = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        # a point starts with its index, then its first value
        if len(fields) == 2 and fields[0].isdigit():
            fields = fields[1:]
        if len(fields) != 1:
            raise RawError(f"garbled value line in {path}: {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise RawError(f"garbled value line in {path}: {line!r}")
    if len(numbers) != count * points:
        raise RawError(f"{path} holds {len(numbers)} values, expected {count * points}")
    return {name: numbers[k::count] for k, name in enumerate(names)}


def device_parts(data):
    """Output noise power density of each instance, summed over its own sources."""
    # ngspice names sources onoise.m.xdut.xota.xm1.msky130... or onoise_r.xdut.xfb.xr1.rbody,
    # with sub-sources beside them (....id, ....1overf, ...rbody_thermal)
    names = {name[len("onoise."):]: name for name in data
             if re.match(r"onoise[._][a-z]", name) and name not in ("onoise_spectrum", "onoise_total")}
    parts = {}
    for device, name in names.items():
        if any(device.startswith(other + sep) for other in names for sep in "._" if other != device):
            continue
        pieces = device.split(".")
        # a kit device is a subcircuit: group its inner elements under the instance
        instance = ".".join(pieces[1:-1]) if len(pieces) > 2 else device
        power = [value ** 2 for value in data[name]]
        parts[instance] = [a + b for a, b in zip(parts.get(instance, [0.0] * len(power)), power)]
    if not parts:
        raise RawError("no per-device noise in the raw file")
    return parts


def top_parts(path, freq, count):
    data = read_ascii_raw(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise RawError(f"{path} is not a noise spectrum")
    freqs = data["frequency"]
    index = min(range(len(freqs)), key=lambda k: abs(math.log(freqs[k] / freq)))
    if abs(freqs[index] / freq - 1) > 0.01:
        raise RawError(f"no point at {freq:g} Hz in {path}")
    total = data["onoise_spectrum"][index] ** 2
    if not total > 0:
        raise RawError(f"total output noise at {freq:g} Hz is {total}")
    parts = device_parts(data)
    shares = sorted(((power[index] / total, device) for device, power in parts.items()),
                    reverse=True)
    return shares[:count]


def short(instance):
    pieces = instance.split(".")
    return ".".join(pieces[1:]) if pieces[0] == "xdut" and len(pieces) > 1 else instance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_parts.raw"))
    parser.add_argument("--freq", type=float, default=100e3)
    parser.add_argument("--count", type=int, default=5)
    args = parser.parse_args()
    try:
        shares = top_parts(args.file, args.freq, args.count)
    except RawError as e:
        print(f"noise_top: {e}", file=sys.stderr)
        return 2
    for rank, (share, device) in enumerate(shares, 1):
        print(f"noise part {rank} at {args.freq / 1e3:g} kHz: {short(device)}")
        print(f"noise_part{rank}_pct = {100 * share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
