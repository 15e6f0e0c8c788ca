"""Parallel fingers of an extracted netlist merged into one device of multiplier m, for runs without mismatch."""

import re
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


def parse(line):
    """Name, nodes, model and parameters of a four-terminal kit MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5].lower() not in MOS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            return None
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return fields[0], fields[1:5], fields[5].lower(), params


def mergeable(params):
    # Only extracted fingers, which carry their own diffusion figures; schematic instances stay as
    # written.
    if any(key not in params for key in AREAS + ("w", "l")):
        return False
    if number(params.get("m", "1")) != 1 or number(params.get("ng", "1")) != 1:
        return False
    return all(number(params[key]) > 0 for key in AREAS)


def merge_parallel(text):
    """The netlist with every group of parallel, equal fingers of a kit MOS as one device of multiplier m.

    Fingers are parallel when gate, bulk and the pair of drain and source nets are the same, and
    their width and length agree. The merged device is one finger of that size with m set to
    their number and the mean of their diffusion areas and perimeters (a finger turned round
    gives its source side to the drain). Junction charge is linear in area and perimeter, so this
    is the same to the model as the fingers were, apart from mismatch, which is drawn once per
    instance. ng would not do: the kit's model then takes the fingers as sharing their diffusion
    and gives about 17% less gate capacitance.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not handled")
    groups = OrderedDict()
    out = []
    for line in lines:
        if re.match(r"\s*\.ends\b", line, re.I):
            out.extend(flush(groups))
            groups.clear()
            out.append(line)
            continue
        parsed = parse(line)
        if parsed is None or not mergeable(parsed[3]):
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        key = (model, gate, bulk, frozenset((drain, source)), number(params["w"]), number(params["l"]))
        groups.setdefault(key, []).append((name, drain, gate, source, bulk, model, params))
    out.extend(flush(groups))
    return "\n".join(out) + "\n"


def flush(groups):
    merged = []
    for fingers in groups.values():
        name, drain, gate, source, bulk, model, params = fingers[0]
        if len(fingers) == 1:
            merged.append(" ".join([name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in params.items()]))
            continue
        total = {key: 0.0 for key in AREAS}
        for _, finger_drain, _, _, _, _, finger in fingers:
            turned = finger_drain != drain
            total["ad"] += number(finger["as" if turned else "ad"])
            total["as"] += number(finger["ad" if turned else "as"])
            total["pd"] += number(finger["ps" if turned else "pd"])
            total["ps"] += number(finger["pd" if turned else "ps"])
        count = len(fingers)
        extra = [f"{k}={v}" for k, v in params.items() if k not in AREAS + ("w", "l", "m")]
        merged.append(" ".join([name, drain, gate, source, bulk, model, f"w={params['w']}", f"l={params['l']}",
                                f"m={count}"] + [f"{k}={total[k] / count:.6g}" for k in AREAS] + extra))
    return merged


def inline(path, seen=()):
    """The text of a netlist with its .include lines replaced by the files they name."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match:
            lines.append(inline(path.parent / match[1].strip("'\""), seen + (path,)).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def merged_copy(netlist, folder):
    """A merged copy of a cell netlist, written into the run folder, and its path."""
    target = Path(folder, "cells_merged.spice")
    target.write_text(f"* {netlist}, its parallel extracted fingers merged\n" + merge_parallel(inline(netlist)))
    return str(target)
