"""The routed netlist and its SDF, made readable for Icarus."""

import argparse
import re
import sys
from pathlib import Path

# Icarus splits an SDF instance name at every dot, escaped or not, so the
# flow's names such as control.conversions[3]$_DFFE_PN0P_ never match. Every
# escaped identifier becomes a plain one, the same way in both files.
VERILOG_ESCAPED = re.compile(r"\\(\S+)(?=\s)")
SDF_TOKEN = re.compile(r"(?:\\.|[\w$])+")
WORD = re.compile(r"\w+")
INSTANCE_LINE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(", re.M)

# A port named like an SDF keyword (hold) stops Icarus's parser unless escaped.
SDF_KEYWORDS = {
    "ABSOLUTE", "CELL", "CELLTYPE", "COND", "CONDELSE", "DATE", "DELAY", "DELAYFILE", "DESIGN", "DIVIDER",
    "HOLD", "INCREMENT", "INSTANCE", "INTERCONNECT", "IOPATH", "PATHPULSE", "PATHPULSEPERCENT", "PERIOD",
    "PROCESS", "PROGRAM", "RECOVERY", "RECREM", "REMOVAL", "SDFVERSION", "SETUP", "SETUPHOLD",
    "TEMPERATURE", "TIMESCALE", "TIMINGCHECK", "VENDOR", "VERSION", "VOLTAGE", "WIDTH",
}

CELL = re.compile(r"\(CELL\s*\(CELLTYPE \"(\w+)\"\)\s*\(INSTANCE\s*([^)\s]*)\s*\)")
PORT = r"(\((?:posedge|negedge) [^\s()]+\)|[^\s()]+)"
VALUES = r"(?:\s*\([^()]*\))+\s*\)"
IOPATH = re.compile(rf"\(IOPATH {PORT} {PORT}{VALUES}")
CONDITIONAL = re.compile(rf"\s*\(COND\s[^()]*(?:\([^()]*\)[^()]*)*\(IOPATH {PORT} {PORT}{VALUES}\s*\)")
INTERCONNECT = re.compile(r"^(\s*\(INTERCONNECT )(\S+) (\S+)( .*\n)", re.M)


class AnnotateError(Exception):
    pass


def plain_netlist(text):
    """The netlist with plain names, and the plain name of each escaped one."""
    used = set(WORD.findall(VERILOG_ESCAPED.sub(" ", text)))
    names = {}
    for raw in VERILOG_ESCAPED.findall(text):
        if raw in names:
            continue
        plain = re.sub(r"\W", "_", raw)
        while plain in used:
            plain += "_"
        used.add(plain)
        names[raw] = plain
    return VERILOG_ESCAPED.sub(lambda found: names[found.group(1)], text), names


def instances(netlist):
    return {name for celltype, name in INSTANCE_LINE.findall(netlist) if celltype != "module"}


def plain_sdf(text, names):
    def rename(found):
        token = found.group(0)
        if "\\" not in token:
            return token
        raw = re.sub(r"\\(.)", r"\1", token)
        if raw not in names:
            raise AnnotateError(f"SDF name {token} is not in the netlist")
        return names[raw]

    return SDF_TOKEN.sub(rename, text)


def fit_sdf(text, netlist_instances):
    """The SDF with what Icarus cannot take left out, and how many entries went."""
    starts = list(CELL.finditer(text))
    if not starts:
        raise AnnotateError("no cells in the SDF")
    kept = [text[:starts[0].start()]]
    sdf_instances = set()
    conditional = 0

    # Icarus has no conditional arcs, so each is dropped, and an
    # unconditional arc of the same ports must be there to carry its delay.
    for start, end in zip(starts, starts[1:] + [None]):
        celltype, instance = start.groups()
        block = text[start.start():end.start() if end else len(text)]
        if instance:
            sdf_instances.add(instance)
            if instance not in netlist_instances:
                raise AnnotateError(f"SDF cell {instance} ({celltype}) is not in the netlist")
        arcs = CONDITIONAL.findall(block)
        block = CONDITIONAL.sub("", block)
        if "(COND" in block:
            raise AnnotateError(f"{celltype} {instance}: unparsed conditional arc")
        plain = set(IOPATH.findall(block))
        for arc in arcs:
            if arc not in plain:
                raise AnnotateError(f"{celltype} {instance}: conditional arc {arc[0]} to {arc[1]} "
                                    "has no unconditional one")
        conditional += len(arcs)
        kept.append(block)
    text = "".join(kept)

    # The netlist leaves out the antenna diodes, which have no arcs of their own.
    def load_kept(found):
        for port in found.group(2, 3):
            instance = port.rsplit(".", 1)[0] if "." in port else None
            if instance is not None and instance not in netlist_instances:
                if instance in sdf_instances:
                    raise AnnotateError(f"SDF cell {instance} is not in the netlist")
                return ""
        return found.group(0)

    interconnects = len(INTERCONNECT.findall(text))
    text = INTERCONNECT.sub(load_kept, text)
    dropped = interconnects - len(INTERCONNECT.findall(text))

    def escape(port):
        return SDF_TOKEN.sub(lambda found: "\\" + found.group(0) if found.group(0).upper() in SDF_KEYWORDS
                             else found.group(0), port)

    text = INTERCONNECT.sub(lambda found: f"{found.group(1)}{escape(found.group(2))} {escape(found.group(3))}"
                                          f"{found.group(4)}", text)
    return text, conditional, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="routed netlist of the flow")
    parser.add_argument("sdf", type=Path, nargs="+", help="SDF files, each rewritten in place")
    parser.add_argument("--out", type=Path, required=True, help="netlist with plain names")
    arguments = parser.parse_args()
    try:
        netlist, names = plain_netlist(arguments.netlist.read_text())
        arguments.out.write_text(netlist)
        for path in arguments.sdf:
            sdf, conditional, dropped = fit_sdf(plain_sdf(path.read_text(), names), instances(netlist))
            path.write_text(sdf)
            print(f"{path.name}: {len(names)} escaped names made plain, {conditional} conditional arcs "
                  f"and {dropped} interconnects to cells outside the netlist left out")
    except (OSError, UnicodeDecodeError, AnnotateError) as error:
        print(f"gate-level case: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
