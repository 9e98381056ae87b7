#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED

Magic writes every finger of a multi-finger PCell as a device of its own,
which makes the channel benches about ten times slower. Fingers on the same
four nets and of the same model and length become one device with the
summed width, junction areas and perimeters and ng set to their count.
Every other line, the wiring capacitors among them, is copied as it is.
A merged device takes the name of the first schematic device on the same
nets with the same length, so that benches can probe it as on the
schematic (XM1A then stands for XM1A and XM1B together). Dummies, which
the schematic lacks, are named XD and a number.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = {"rhigh": 2, "rppd": 2, "cap_cmim": 2}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mos(line):
    """Nets, model and parameters of a MOS instance line, drain and source in a
    fixed order with their junctions; None for any other line."""
    fields = line.split()
    if line.startswith("+"):
        raise NetlistError("continuation lines are not expected")
    if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unexpected field {item!r} in {line.strip()!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if drain > source:
        drain, source = source, drain
        params["as"], params["ad"] = params.get("ad", "0"), params.get("as", "0")
        params["ps"], params["pd"] = params.get("pd", "0"), params.get("ps", "0")
    return fields[0], (drain, gate, source, bulk, model, number(params["l"])), params


def passive(line):
    """Name, model, end nets and size of a resistor or capacitor line; None for any other."""
    fields = line.split()
    for index, field in enumerate(fields[:6]):
        if field in PASSIVE_MODELS and fields[0].upper().startswith("X"):
            ends = PASSIVE_MODELS[field]
            params = dict(item.lower().split("=", 1) for item in fields[index + 1:] if "=" in item)
            try:
                size = (number(params["w"]), number(params["l"]))
            except KeyError:
                raise NetlistError(f"no w or l in {line.strip()!r}") from None
            return fields[0], field, frozenset(fields[1:1 + ends]), size
    return None


def schematic_names(lines):
    """First schematic device name for each set of nets, model and length,
    and the schematic's resistors and capacitors in their order."""
    names = {}
    passives = []
    for line in lines:
        found = mos(line)
        if found:
            names.setdefault(found[1], found[0])
        found = passive(line)
        if found:
            passives.append(found)
    return names, passives


def passive_names(lines, passives):
    """Schematic name of each extracted resistor and capacitor, by its line index.

    A device on the same end nets comes first, then one that shares an end
    net, then the first one left of the same model and size, which is how the
    chain segments between unnamed nets are matched. A dummy, both ends on
    one net, takes no schematic name and is called XDR and its line index.
    """
    left = list(passives)
    found = [(index, passive(line)) for index, line in enumerate(lines)]
    found = [(index, device) for index, device in found if device]
    names = {index: f"XDR{index}" for index, (_, _, ends, _) in found if len(ends) == 1}
    for shared in (2, 1, 0):
        for index, (_, model, ends, size) in found:
            if index in names:
                continue
            for candidate in left:
                _, other_model, other_ends, other_size = candidate
                if other_model == model and all(abs(a - b) <= 1e-3 * b for a, b in zip(size, other_size)) \
                        and len(other_ends & ends) >= shared:
                    names[index] = candidate[0]
                    left.remove(candidate)
                    break
    return names


def merge(lines, names=None, passives=()):
    """Return the netlist lines with parallel fingers merged."""
    names = names or {}
    renamed = passive_names(lines, passives)
    devices = OrderedDict()
    out = []
    for index, line in enumerate(lines):
        found = mos(line)
        if found is None:
            if index in renamed:
                line = renamed[index] + line[len(line.split()[0]):]
            out.append((None, line))
            continue
        _, nets, params = found
        if "ng" in params or "m" in params:
            raise NetlistError(f"a finger that is already a group: {line.strip()!r}")
        key = nets + (params.get("pre_layout", "0"),)
        if key not in devices:
            devices[key] = {name: 0.0 for name in SUMMED} | {"ng": 0, "l": params["l"]}
            out.append((key, None))
        group = devices[key]
        for name in SUMMED:
            group[name] += number(params.get(name, "0"))
        group["ng"] += 1

    text = ["* generated by layout/merge_fingers.py from Magic's extraction: parallel fingers merged\n"]
    for index, (key, line) in enumerate(out):
        if key is None:
            text.append(line)
            continue
        drain, gate, source, bulk, model, _, pre_layout = key
        group = devices[key]
        name = names.get(key[:6], f"XD{index}")
        sizes = " ".join(f"{size}={group[size]:.6g}" for size in SUMMED)
        text.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} l={group['l']} "
                    f"ng={group['ng']} pre_layout={pre_layout}\n")
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            lines = source.readlines()
        with open(argv[1]) as source:
            names, passives = schematic_names(source.readlines())
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[0]}: no subcircuit")
        merged = merge(lines, names, passives)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
