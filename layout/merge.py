#!/usr/bin/env python3
import re
import sys
from collections import defaultdict

SIZES = ("w", "as", "ad", "ps", "pd")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1)


def key(model, drain, gate, source, body, length):
    return (model, gate, body, round(number(length) * 1e6, 4), frozenset((drain, source)))


def schematic_names(path, cell):
    """{key: instance name} for the transistors of the schematic that no other one shares a key with."""
    found, inside = {}, False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0][0] in "Xx" and len(words) > 5 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
                values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                found.setdefault(key(words[5], *words[1:5], values["l"]), []).append(words[0])
    return {one: names[0] for one, names in found.items() if len(names) == 1}


def merge(lines, cell, names=None):
    """Join the transistors of a netlist that share model, length, gate and body and lie between the same two nets."""
    names = names or {}
    out, groups, order = [], defaultdict(list), []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0][0] in "Xx" and len(words) > 5 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            values = dict(word.split("=", 1) for word in words[6:])
            drain, gate, source, body = words[1:5]
            found = key(words[5], drain, gate, source, body, values["l"])
            if found not in groups:
                order.append((found, len(out)))
                out.append(None)
            groups[found].append((drain, source, values))
            continue
        out.append(line)
    for count, (found, place) in enumerate(order, 1):
        model, gate, body, _, _ = found
        members = groups[found]
        length = members[0][2]["l"]
        drain, source = members[0][0], members[0][1]
        total = dict.fromkeys(SIZES, 0.0)
        fingers = 0
        for one_drain, _, values in members:
            same = one_drain == drain
            total["w"] += number(values["w"])
            total["ps" if same else "pd"] += number(values.get("ps", "0"))
            total["pd" if same else "ps"] += number(values.get("pd", "0"))
            total["as" if same else "ad"] += number(values.get("as", "0"))
            total["ad" if same else "as"] += number(values.get("ad", "0"))
            fingers += int(values.get("ng", "1"))
        rest = {key: value for key, value in members[0][2].items() if key not in SIZES + ("ng", "l")}
        words = [names.get(found, f"XJ{count}"), drain, gate, source, body, model, f"w={total['w']:.6g}", f"l={length}", f"ng={fingers}",
                 *(f"{key}={total[key]:.6g}" for key in ("as", "ad", "ps", "pd")), *(f"{key}={value}" for key, value in rest.items())]
        out[place] = " ".join(words)
    return out


def main(source, target, cell, schematic=None):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"{source} is not a netlist that Magic extracted")
    # joined devices keep the schematic's instance names where they are unambiguous, so probes still reach them
    merged = merge(lines, cell, schematic_names(schematic, cell) if schematic else {})
    merged[0] = f"* {cell}, Magic's extraction with parallel fingers joined by layout/merge.py"
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: merge.py MAGIC_NETLIST OUTPUT CELL [SCHEMATIC]")
    main(*sys.argv[1:])
