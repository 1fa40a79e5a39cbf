#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   parallel MOS fingers of an extraction merged
# ============================================================================
"""Merges the parallel fingers of a Magic extraction into one device each.

Magic extracts every finger of a kit MOS as a device of its own. Fingers
with the same gate, bulk, drain and source nets, model, width and length are
written as one finger with m copies and the mean junction areas and
perimeters, so that ngspice evaluates a few devices instead of every finger.
A finger drawn with drain and source the other way round has its junctions
exchanged. Every other line is kept as it is.
"""

import argparse
import re
import sys

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not match or match.group(2).lower() not in scale:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def parse(words):
    """Nets, model and parameters of one MOS line."""
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise MergeError(f"{name}: parameter without a value: {word}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{name}: no {key}")
    if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
        raise MergeError(f"{name}: already has several fingers or copies")
    return name, drain, gate, source, bulk, model, values


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices before and after."""
    groups, lines = {}, []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MODELS:
            name, drain, gate, source, bulk, model, values = parse(words)
            key = (model.lower(), gate, bulk, frozenset((drain, source)), values["w"], values["l"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
                lines.append(key)
            group = groups[key]
            if drain != group["drain"]:
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            group["fingers"].append(values)
        else:
            lines.append(line)

    out, devices = [], 0
    for item in lines:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, width, length = item
        fingers = group["fingers"]
        total = {key: sum(number(values.get(key, "0")) for values in fingers) for key in JUNCTIONS}
        # The kit's model scales the gate fringe with 1/ng, so one device of
        # ng fingers has about 30 % less gate capacitance than the drawn
        # fingers. m copies of one finger keep each finger as drawn.
        words = [group["name"], group["drain"], gate, group["source"], bulk, model,
                 f"w={width}", f"l={length}", "ng=1", f"m={len(fingers)}"]
        words += [f"{key}={total[key] / len(fingers):.6g}" for key in JUNCTIONS]
        extra = {key: value for key, value in fingers[0].items() if key not in ("w", "l", "ng", "m", *JUNCTIONS)}
        words += [f"{key}={value}" for key, value in extra.items()]
        out.append(" ".join(words))
        devices += 1
    before = sum(len(group["fingers"]) for group in groups.values())
    if before == 0:
        raise MergeError("no MOS device in the netlist")
    return "\n".join(out) + "\n", before, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text, before, after = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {before} fingers in {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
