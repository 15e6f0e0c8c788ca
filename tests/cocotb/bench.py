"""Runs the cocotb cases on Icarus and tallies their failed checks."""

import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOPLEVEL = "vestigespur_logic"
# six cold starts, fourteen LMS runs and seven single cases
EXPECTED_CASES = 27


class TallyError(Exception):
    pass


def run(work):
    from cocotb_tools.runner import get_runner

    records = work / "records.jsonl"
    records.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(HERE)]
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOPLEVEL, build_dir=work,
                 build_args=["-g2012"], always=True)
    runner.test(hdl_toplevel=TOPLEVEL, test_module="logic_cases", build_dir=work, test_dir=work,
                results_xml=str(work / "results.xml"), seed=1,
                extra_env={"LOGIC_BENCH_RECORDS": str(records)})


def tally(results_path, records_path, expected=EXPECTED_CASES):
    """Failed checks over all cases and the cases that missed. A case that did not finish raises."""
    try:
        cases = ElementTree.parse(results_path).getroot().findall(".//testcase")
    except (OSError, ElementTree.ParseError) as error:
        raise TallyError(f"no readable results in {results_path}: {error}") from error
    if len(cases) != expected:
        raise TallyError(f"{len(cases)} cases ran, {expected} expected")

    records = []
    try:
        lines = Path(records_path).read_text().splitlines()
    except OSError as error:
        raise TallyError(f"no records in {records_path}: {error}") from error
    for line in lines:
        try:
            record = json.loads(line)
            records.append((str(record["case"]), int(record["checks"]), int(record["failures"])))
        except (ValueError, KeyError, TypeError) as error:
            raise TallyError(f"garbled record {line!r}") from error
    if len(records) != len(cases):
        raise TallyError(f"{len(cases)} cases ran but {len(records)} finished their checks")
    if len({name for name, _, _ in records}) != len(records):
        raise TallyError("two records carry the same case name")
    for name, checks, failures in records:
        if checks < 1 or not 0 <= failures <= checks:
            raise TallyError(f"case {name!r} reports {failures} failures of {checks} checks")

    missed = [(name, checks, failures) for name, checks, failures in records if failures]
    return sum(failures for _, _, failures in records), missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=("run", "tally"))
    parser.add_argument("work", type=Path)
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    if arguments.command == "run":
        work.mkdir(parents=True, exist_ok=True)
        run(work)
        return 0
    try:
        failures, missed = tally(work / "results.xml", work / "records.jsonl")
    except TallyError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, checks, count in missed:
        print(f"missed: {name} ({count} of {checks} checks failed)")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
