# ------------------------------------------------------------------------------
# merge_parallel.py  merge parallel devices of an extracted netlist
# ------------------------------------------------------------------------------
"""Merge the parallel transistors of a Magic netlist into m= instances.

The drawn coarse array holds one kit device for every unit and switch finger,
which makes a whole-channel transient three times slower. Devices that share
model, size and all four nets (drain and source in either order) are one
instance with m = N here, with their junction areas averaged. The kit divides
only the threshold and mobility draws of such an instance by the root of m and
draws its length and width once, so a merged bit spreads somewhat more than N
separate units (about 0.08 % of current for a 10/3 um bit). Capacitors and
every other line pass through unchanged.

Usage: python3 layout/merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^[xX]\S*\s")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"a device line has too few fields: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"a device parameter has no value: {line!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if "m" in params:
        raise MergeError(f"the device already carries m: {line!r}")
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"the device has no {key}: {line!r}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        if not DEVICE.match(line):
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = parse_device(line)
        ends = tuple(sorted((drain, source)))
        fixed = tuple(sorted((key, value) for key, value in params.items()
                             if key not in JUNCTION))
        key = (model, ends, gate, bulk, fixed)
        if key not in groups:
            groups[key] = dict(name=name, drain=drain, gate=gate, source=source,
                               bulk=bulk, model=model, params=params, count=0,
                               junction={item: 0.0 for item in JUNCTION})
            order.append(key)
            kept.append(("device", key))
        group = groups[key]
        group["count"] += 1
        # areas follow the group's drain, whichever end this device names so
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        for item in JUNCTION:
            own = item if drain == group["drain"] else swap[item]
            group["junction"][item] += parse_value(params.get(own, "0"))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = dict(group["params"])
        for junction in JUNCTION:
            params[junction] = f"{group['junction'][junction] / count:.6g}"
        text = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                   f"{group['bulk']} {group['model']} {text} m={count}")
    return out, len(order)


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read; the netlist must be one line a device")
    devices = sum(1 for line in lines if DEVICE.match(line))
    if devices == 0:
        raise MergeError(f"{source} holds no device")
    out, merged = merge(lines)
    out.insert(1, f"* {devices} devices merged into {merged} by layout/merge_parallel.py")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    print(f"{source.name}: {devices} devices into {merged}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MergeError, OSError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
