"""Gate-level runs of the routed logic against the RTL: records, simulator logs and the failure count."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
OFFSETS = {"late": 100, "early": -100}
FIELDS = {"ref": 8, "fb": 2}

# An annotated netlist takes at least this long from a clock edge to an output.
MIN_DELAY_PS = 50

VALUE = re.compile(r"[0-9a-fxzXZ]+")
DELAYS = re.compile(r"clock_to_output_ps ref (\d+) (\d+) fb (\d+) (\d+)")

# Icarus applies no timing checks and says so once for every cell that has
# them. It also leaves out the ifnone paths of the kit's models, whose
# conditional paths take the same delays from the SDF.
RUN_MESSAGES = [r"SDF WARNING: \S+: TIMINGCHECK not supported\.", r"\S+: \$finish called at \d+ \(1ps\)"]
GATE_BUILD_MESSAGES = [r"\S+: sorry: ifnone with an edge-sensitive path is not supported\.",
                       r"\S+: warning: Timing checks are not supported\..*"]
RTL_BUILD_MESSAGES = [r"\S+: warning: Omitting \$sdf_annotate\(\) since specify blocks and interconnects "
                      r"are being omitted\."]


class RecordError(Exception):
    pass


def read_record(path):
    """Samples of each clock domain in order, and the fb offset of the run."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None

    header = re.fullmatch(r"record (-?\d+)", lines[0]) if lines else None
    if not header:
        raise RecordError(f"{path}: no header line")

    samples = {domain: [] for domain in FIELDS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if words[:1] == ["end"]:
            if number != len(lines):
                raise RecordError(f"{path}:{number}: lines after the end line")
            counts = [len(samples[domain]) for domain in FIELDS]
            if words[1:] != [str(count) for count in counts]:
                raise RecordError(f"{path}:{number}: end line does not match the {counts} samples read")
            return int(header.group(1)), samples

        domain = words[0] if words else ""
        if (domain not in FIELDS or len(words) != FIELDS[domain] + 2
                or words[1] != str(len(samples[domain]) + 1)
                or not all(VALUE.fullmatch(word) for word in words[2:])):
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
        samples[domain].append(tuple(words[2:]))

    raise RecordError(f"{path}: no end line, the run stopped early")


def unknown(values):
    return any(set(value) & set("xzXZ") for value in values)


def mismatches(first, second, expected):
    """Samples that differ between two records, or that hold an unknown bit in either."""
    first_offset, first_samples = read_record(first)
    second_offset, second_samples = read_record(second)
    if first_offset != second_offset:
        raise RecordError(f"{first} and {second} were run at different offsets")

    count = 0
    for domain in FIELDS:
        for path, samples in ((first, first_samples), (second, second_samples)):
            if len(samples[domain]) != expected:
                raise RecordError(f"{path}: {len(samples[domain])} {domain} samples, {expected} expected")
        for one, other in zip(first_samples[domain], second_samples[domain]):
            if one != other or unknown(one) or unknown(other):
                count += 1
    return count


def first_difference(first, second):
    _, first_samples = read_record(first)
    _, second_samples = read_record(second)
    for domain in FIELDS:
        for index, (one, other) in enumerate(zip(first_samples[domain], second_samples[domain]), start=1):
            if one != other or unknown(one) or unknown(other):
                return f"{domain} {index}: {' '.join(one)} against {' '.join(other)}"
    return None


def read_log(path, accepted):
    """Lines of a log other than the accepted messages, of which there must be none but the delays."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the log ({error})") from None
    lines = []
    for line in text.splitlines():
        if line.strip() and not any(re.fullmatch(pattern, line) for pattern in accepted):
            if not DELAYS.fullmatch(line):
                raise RecordError(f"{path}: unexpected simulator message {line!r}")
            lines.append(line)
    return lines


def check_build(path, gate):
    read_log(path, GATE_BUILD_MESSAGES if gate else RTL_BUILD_MESSAGES)


def check_log(path, annotated):
    """Clock-to-output delays of a finished run, in ps."""
    delays = None
    for line in read_log(path, RUN_MESSAGES):
        delays = [int(value) for value in DELAYS.fullmatch(line).groups()]

    if delays is None:
        raise RecordError(f"{path}: no clock-to-output line, the run did not finish")
    if annotated and min(delays[0], delays[2]) < MIN_DELAY_PS:
        raise RecordError(f"{path}: clock-to-output delays {delays} ps, the SDF was not annotated")
    if not annotated and max(delays) != 0:
        raise RecordError(f"{path}: the RTL run shows delays {delays} ps")
    return delays


def count_failures(work, expected, report=print):
    work = Path(work)
    total = 0
    check_build(work / "build_rtl.log", gate=False)
    for corner in CORNERS:
        check_build(work / f"build_{corner}.log", gate=True)
    for name in OFFSETS:
        check_log(work / f"rtl_{name}.log", annotated=False)

    for corner in CORNERS:
        for name, offset in OFFSETS.items():
            delays = check_log(work / f"gate_{corner}_{name}.log", annotated=True)
            gate = work / f"gate_{corner}_{name}.rec"
            rtl = work / f"rtl_{name}.rec"
            if read_record(rtl)[0] != offset:
                raise RecordError(f"{rtl} was not run at {offset:+d} ps")
            count = mismatches(gate, rtl, expected)
            total += count
            line = f"{corner} {offset:+d} ps: {count} of {2 * expected} samples differ, clock to sample {delays[0]} ps"
            if count:
                line += f", first at {first_difference(gate, rtl)}"
            report(line)

    # The two corners must not have been annotated alike.
    slow = check_log(work / "gate_slow_late.log", annotated=True)
    fast = check_log(work / "gate_fast_late.log", annotated=True)
    if slow[0] <= fast[0]:
        raise RecordError(f"the slow corner's clock-to-sample delay of {slow[0]} ps is not above "
                          f"the fast corner's {fast[0]} ps")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder of the runs")
    parser.add_argument("--samples", type=int, required=True, help="samples of each clock domain in every run")
    arguments = parser.parse_args()
    try:
        total = count_failures(arguments.work, arguments.samples)
    except RecordError as error:
        print(f"gate-level case: {error}", file=sys.stderr)
        return 1
    print(f"gate_level_failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
