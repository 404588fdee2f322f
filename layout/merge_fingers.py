"""Extracted leg with its fingers merged"""
import argparse
import collections
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """Return a SPICE number with its scale suffix as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """Return (name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unparsed MOS field {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + AREA_KEYS:
        if key not in parameters:
            raise ValueError(f"MOS line without {key}: {line}")
    if int(parameters.get("ng", "1")) != 1:
        raise ValueError(f"MOS line already has fingers: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """Return the subcircuit's lines with parallel fingers of one size joined into one device each.

    Fingers join when they share model, gate, bulk, length, finger width and the drain-source pair in
    either order. A finger whose drain and source are swapped adds its source area to the drain's.
    """
    groups = collections.OrderedDict()
    out = []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        first, second = sorted((drain, source))
        rest = tuple(sorted((key, text) for key, text in parameters.items() if key not in ("w",) + AREA_KEYS))
        key = (model, first, gate, second, bulk, parameters["w"], rest)
        if key not in groups:
            groups[key] = {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        swapped = drain != first
        group["ad"] += value(parameters["as" if swapped else "ad"])
        group["as"] += value(parameters["ad" if swapped else "as"])
        group["pd"] += value(parameters["ps" if swapped else "pd"])
        group["ps"] += value(parameters["pd" if swapped else "ps"])

    # Write each group as one device of ng fingers
    result = []
    for index, entry in enumerate(out):
        if isinstance(entry, str):
            result.append(entry)
            continue
        model, first, gate, second, bulk, width, rest = entry
        group = groups[entry]
        count = group["count"]
        extras = " ".join(f"{key}={text}" for key, text in rest)
        result.append(f"Xm{index} {first} {gate} {second} {bulk} {model} w={value(width) * count:.6g} ng={count} "
                      f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} {extras}".rstrip())
    return result


def totals(lines):
    """Return the total width and finger count of each (model, gate, length) in a netlist's MOS lines."""
    found = collections.Counter()
    fingers = collections.Counter()
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:])
        key = (fields[5], fields[2], parameters["l"])
        found[key] += value(parameters["w"])
        fingers[key] += int(parameters.get("ng", "1"))
    return found, fingers


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    args = parser.parse_args(argv)
    lines = args.source.read_text().splitlines()
    merged = merge(lines)

    # Check that every gate keeps its width and fingers
    if totals(lines)[1] != totals(merged)[1] or any(
            abs(width - totals(merged)[0][key]) > 1e-3 * width for key, width in totals(lines)[0].items()):
        sys.exit(f"merge_fingers: widths or fingers of {args.source} changed in the merge")
    before = sum(1 for line in lines if device(line))
    after = sum(1 for line in merged if line.startswith("Xm"))
    text = "\n".join(merged) + "\n"
    text = text.replace("extracted by Magic", "extracted by Magic, fingers merged by layout/merge_fingers.py", 1)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"merge_fingers: {before} fingers into {after} devices, {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
