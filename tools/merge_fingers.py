#!/usr/bin/env python3
# Magic writes each finger of a multi-finger PCell as its own instance, which the kit's model
# card charges its own extrinsic capacitance and which triples the core's transient time. The
# fingers of one device (same model, length, gate, bulk and pair of diffusion nets, either way
# round) become one instance of their total width and count, with each net's junction area
# and perimeter summed; every other line, the wiring capacitance among them, is kept.
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parameters(text):
    pairs = {}
    for item in text.split():
        key, sep, raw = item.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {item!r}")
        pairs[key] = raw
    return pairs


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = parameters(rest)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise ValueError(f"{name} has no {key}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise ValueError(f"{name} is already a multi-finger or multiplied instance")
        ends = tuple(sorted((drain, source)))
        key = (model, params["l"], gate, bulk, ends)
        if key not in groups:
            groups[key] = {"name": name, "area": {}, "perimeter": {}, "w": 0.0, "fingers": 0,
                           "drain": drain, "extra": {k: v for k, v in params.items()
                                                     if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            out.append(key)
        group = groups[key]
        group["w"] += value(params["w"])
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, length, gate, bulk, ends = item
        group = groups[item]
        drain = group["drain"]
        source = ends[1] if ends[0] == drain else ends[0]
        if drain == source:
            area = {"d": group["area"][drain] / 2, "s": group["area"][drain] / 2}
            perimeter = {"d": group["perimeter"][drain] / 2, "s": group["perimeter"][drain] / 2}
        else:
            area = {"d": group["area"][drain], "s": group["area"][source]}
            perimeter = {"d": group["perimeter"][drain], "s": group["perimeter"][source]}
        extra = "".join(f" {k}={v}" for k, v in group["extra"].items())
        result.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length}"
            f" ng={group['fingers']} ad={area['d']:.6g} as={area['s']:.6g}"
            f" pd={perimeter['d']:.6g} ps={perimeter['s']:.6g}{extra}")
    return result


def main(source_path, target_path):
    with open(source_path) as source:
        lines = [line.rstrip("\n") for line in source]
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in an extracted netlist")
    if not any(MOS.match(line) for line in lines):
        raise ValueError(f"no MOS instance in {source_path}")
    merged = merge(lines)
    with open(target_path, "w") as target:
        target.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
