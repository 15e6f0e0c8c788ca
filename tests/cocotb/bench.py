"""Runs the cocotb cases on Icarus and tallies their failed checks."""

import argparse
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOPLEVEL = "vestigespur_logic"
# six cold starts, six from the reset gain with slow figures, fourteen LMS runs and seven single cases
EXPECTED_CASES = 33

WORD_MIN = 1900544
WORD_MAX = 1996685
# The acquisition sweep takes every 0.01 of the range and the top word, and steps of 0.002 where the
# residue moves slowly from cycle to cycle (near integers) or from one conversion to the next (fractions
# near 2/17 and 15/17).
DENSE_RATIOS = ((29.0, 29.06), (29.1, 29.14), (29.86, 29.9), (29.92, 30.0), (30.1, 30.14))


class TallyError(Exception):
    pass


def run(work, cases="logic_cases"):
    from cocotb_tools.runner import get_runner

    records = work / "records.jsonl"
    records.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(HERE)]
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOPLEVEL, build_dir=work,
                 build_args=["-g2012"], always=True)
    # A module that imports another's helpers would otherwise run that module's cases too.
    runner.test(hdl_toplevel=TOPLEVEL, test_module=cases, build_dir=work, test_dir=work,
                results_xml=str(work / "results.xml"), seed=1, test_filter=f"^{cases}\\.",
                extra_env={"LOGIC_BENCH_RECORDS": str(records)})


def sweep_words():
    ratios = {29 + step / 100 for step in range(147)}
    for low, high in DENSE_RATIOS:
        ratios |= {low + step * 0.002 for step in range(round((high - low) / 0.002))}
    words = {round(ratio * 65536) for ratio in ratios} | {WORD_MAX}
    return sorted(word for word in words if WORD_MIN <= word <= WORD_MAX)


def sweep(work, params, jobs):
    """Cold starts over the sweep's words with one set of figures, in parallel simulator runs.

    Returns the failed checks, the cases that missed and the slowest time from reset to calibrated."""
    words = sweep_words()
    runs = []
    for index in range(jobs):
        chunk = words[index::jobs]
        if not chunk:
            continue
        folder = work / f"job{index}"
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, ACQUISITION_PARAMS=str(params.resolve()),
                           ACQUISITION_WORDS=",".join(map(str, chunk)))
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen([sys.executable, __file__, "run", str(folder), "--cases", "acquisition_cases"],
                                       env=environment, stdout=log, stderr=subprocess.STDOUT)
        runs.append((folder, chunk, process))

    for folder, _, process in runs:
        if process.wait() != 0:
            raise TallyError(f"the simulator run in {folder} exited with {process.returncode}")
    return (len(words), *summarise([(folder, len(chunk)) for folder, chunk, _ in runs]))


def summarise(runs):
    """Failed checks, missed cases and the slowest time to calibrated over the run folders of a sweep.

    runs holds (folder, cases expected) pairs. A case that never read calibrated counts only as a miss."""
    failures, missed, slowest = 0, [], 0.0
    for folder, expected in runs:
        count, misses = tally(folder / "results.xml", folder / "records.jsonl", expected=expected)
        failures += count
        missed += misses
        for line in (folder / "records.jsonl").read_text().splitlines():
            try:
                value = json.loads(line)["calibrated_us"]
                if value is not None:
                    slowest = max(slowest, float(value))
            except (ValueError, KeyError, TypeError) as error:
                raise TallyError(f"no time to calibrated in {line!r}") from error
    return failures, missed, slowest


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
    parser.add_argument("command", choices=("run", "tally", "sweep"))
    parser.add_argument("work", type=Path)
    parser.add_argument("--cases", default="logic_cases", help="the cocotb module that run takes its cases from")
    parser.add_argument("--params", type=Path, help="the set of figures that sweep gives the plant")
    parser.add_argument("--jobs", type=int, default=1, help="simulator runs that sweep starts side by side")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    if arguments.command == "run":
        work.mkdir(parents=True, exist_ok=True)
        run(work, arguments.cases)
        return 0
    try:
        if arguments.command == "sweep":
            if arguments.params is None or arguments.jobs < 1:
                parser.error("sweep needs --params and at least one job")
            words, failures, missed, slowest = sweep(work, arguments.params, arguments.jobs)
            print(f"figures = {arguments.params}")
            print(f"words = {words}")
            print(f"slowest_calibration_us = {slowest:.1f}")
        else:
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
