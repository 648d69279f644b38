#!/usr/bin/env python3
"""Merge the MOS fingers of an extracted netlist into multi-finger devices.

usage: merge_fingers.py EXTRACTED OUT

Magic gives one device for each finger of a MOS PCell, so the drawn tail DAC
arrives as about 800 single-finger devices, and every filter bench ran eight
times slower than on the schematic. Fingers of one model and length whose
nets agree (drain and source in either order) become one device with their
widths, junction areas and perimeters added and ng set to their count. A
finger drawn the other way round (its drain on the first finger's source net)
adds its drain area and perimeter to the source's, and its source's to the
drain's, so each junction stays on its own net. Every other line, the
parasitic capacitors among them, is copied unchanged.
"""

import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
ADDED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def mos_device(line):
    """(name, nets, model, params) of a MOS subcircuit instance, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"a MOS device needs four nets: {line}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS device without {key}: {line}")
    return words[0], positional[:4], positional[4].lower(), params


def merge(text):
    lines = joined_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = mos_device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        ends = tuple(sorted((drain, source)))
        key = (model, value(params["l"]), gate, bulk, ends, params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "params": dict(params),
                           "fingers": 0, "sums": {k: 0.0 for k in ADDED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += int(value(params.get("ng", "1")))
        # a finger turned round puts its drain junction on the group's source net
        turned = drain != group["nets"][0]
        for added in ADDED:
            if added in params:
                onto = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(added, added) if turned else added
                group["sums"][onto] += value(params[added])

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        params = group["params"]
        for added in ADDED:
            if added in params:
                params[added] = f"{group['sums'][added]:.6g}"
        params["ng"] = str(group["fingers"])
        words = [group["name"], *group["nets"], item[0]]
        words += [f"{key}={text}" for key, text in params.items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv[1:]
    try:
        with open(source) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{source} holds no subcircuit")
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    before = sum(1 for line in joined_lines(text) if mos_device(line))
    after = sum(1 for line in joined_lines(merged) if mos_device(line))
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
