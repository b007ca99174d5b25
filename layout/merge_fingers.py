"""Merge the parallel fingers of each MOS device in a Magic extraction into one device, in a new netlist.

Magic writes every finger as its own device, so a drawn cell carries about three times the compact-model instances of
its schematic. One device with the summed width, junction areas and perimeters is the same circuit and simulates
several times faster. Every other line is kept as it is.

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/extracted/CELL.merged.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    """Name, the four nodes, the model and the parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"parameter without a value in {line.strip()!r}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise MergeError(f"no {key} in {line.strip()!r}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist with each group of parallel fingers as one device. Fingers are parallel where they share the
    model, gate, body and length and join the same two nets; a finger drawn the other way round gives its drain
    figures to the source side."""
    groups, order, out = {}, [], []
    for line in lines:
        parsed = parse(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = parsed
        others = {k: v for k, v in parameters.items() if k not in SUMMED and k != "ng"}
        key = (model, gate, body, tuple(sorted(others.items())), frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model, "others": others,
                           "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2]) and drain != source
        sides = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if flipped else {}
        for field in SUMMED:
            group["sums"][sides.get(field, field)] += value(parameters[field])
        group["fingers"] += int(value(parameters.get("ng", "1")))
    return [line if isinstance(line, str) else device_line(groups[line]) for line in out]


def device_line(group):
    sums = group["sums"]
    text = [group["name"], *group["nodes"], group["model"]]
    text += [f"w={sums['w'] * 1e6:.6g}u", f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
             f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u", f"ng={group['fingers']}"]
    text += [f"{key}={text_value}" for key, text_value in group["others"].items()]
    return " ".join(text) + "\n"


def main(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    merged = merge(lines)
    Path(target).write_text("".join(merged))
    before = sum(1 for line in lines if parse(line))
    after = sum(1 for line in merged if parse(line))
    print(f"{source}: {before} MOS fingers merged into {after} devices in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (OSError, MergeError) as failure:
        sys.exit(f"merge_fingers: {failure}")
