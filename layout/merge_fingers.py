#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py - extracted core with its MOS fingers merged
# ------------------------------------------------------------------------------
# Magic writes every finger of a multi-finger MOS as a device of its own.
# Fingers that share model, gate, bulk, width, length and the pair of
# source/drain nets are written back as one device with ng fingers, the
# junction areas and perimeters summed on each side. Capacitors, resistors
# and wiring capacitance pass through unchanged.
#
# Every MOS is written with pre_layout=1. Magic extracts the wiring but not
# the gate-to-contact fringe and overlap that pre_layout=0 leaves to the
# extractor, so pre_layout=0 would simulate each gate about a third light.

import collections
import re
import sys

MOS = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>sg13_lv_[np]mos)\s+(?P<rest>.*)$", re.I)
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def joined(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    if not found:
        raise NetlistError(f"'{word}' is not a number")
    return float(found[1]) * scale.get(found[2], 1)


def parameters(rest):
    pairs = {}
    for word in rest.split():
        if "=" not in word:
            raise NetlistError(f"'{word}' is not a parameter of a MOS device")
        key, number = word.split("=", 1)
        pairs[key.lower()] = number
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in pairs:
            raise NetlistError(f"a MOS device has no {key}")
    if pairs.get("ng", "1") not in ("1", "1.0"):
        raise NetlistError("a MOS device has more than one finger already")
    return pairs


def merge(text):
    groups = collections.OrderedDict()
    output = []
    for line in joined(text):
        device = MOS.match(line)
        if not device:
            output.append(line)
            continue
        pairs = parameters(device["rest"])
        ends = tuple(sorted((device["d"], device["s"])))
        key = (device["model"].lower(), device["g"], device["b"], ends, pairs["w"], pairs["l"])
        if key not in groups:
            groups[key] = {"name": device["name"], "fingers": [], "extra": {k: v for k, v in pairs.items() if k not in ("w", "l", "ng", *SIDES)}}
            output.append(key)
        groups[key]["fingers"].append((device["d"], pairs))

    lines = []
    for item in output:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, gate, bulk, ends, width, length = item
        group = groups[item]
        drain = group["fingers"][0][0]
        source = ends[1] if drain == ends[0] else ends[0]
        total = dict.fromkeys(SIDES, 0.0)
        for finger_drain, pairs in group["fingers"]:
            for key in SIDES:
                total[key if finger_drain == drain else SIDES[key]] += value(pairs[key])
        count = len(group["fingers"])
        words = [group["name"], drain, gate, source, bulk, model,
                 f"ad={total['ad'] * 1e12:.6g}p", f"pd={total['pd'] * 1e6:.6g}u",
                 f"as={total['as'] * 1e12:.6g}p", f"ps={total['ps'] * 1e6:.6g}u",
                 f"w={count * value(width) * 1e6:.6g}u", f"l={length}", f"ng={count}"]
        group["extra"]["pre_layout"] = "1"
        words += [f"{key}={number}" for key, number in group["extra"].items()]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(source, target):
    try:
        text = merge(open(source).read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    with open(target, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
