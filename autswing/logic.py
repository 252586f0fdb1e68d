"""Run the logic bench around the model lanes and the reset test, and print their counts."""

import argparse
import re
import shutil
import subprocess
import sys

from . import corners
from .bench import cpu_seconds

ROOT = corners.ROOT
BENCH = ROOT / "build" / "logic" / "Vtb_autswing"
RESET_TEST = ROOT / "build" / "logic" / "tb_reset.vvp"
TIMEOUT = 900

CASE = re.compile(r"^case (\S+) (pass|FAIL: .*)$")
COUNT = re.compile(r"^(failures|cases) = (\d+)$")
UNKNOWN = re.compile(r"^reset_unknown_outputs = (\d+)$")
DATA_WORDS = re.compile(r"^reset_data_words = (\d+)$")


class LogicError(RuntimeError):
    pass


def run(built, command):
    """Output lines of one simulation; a missing file, a time-out or a crash is an error."""
    if not built.is_file():
        raise LogicError(f"{built.relative_to(ROOT)} is missing: run make logic first")
    if shutil.which(command[0]) is None and command[0] != str(built):
        raise LogicError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{built.name} ran past {TIMEOUT} s") from error
    if result.returncode != 0:
        raise LogicError(f"{built.name} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout.splitlines()


def bench_cases(lines):
    """Case results of the Verilator bench, checked against the counts that it prints."""
    results = {}
    counts = {}
    for line in lines:
        line = line.strip()
        match = CASE.match(line)
        if match:
            if match.group(1) in results:
                raise LogicError(f"case {match.group(1)} reported twice")
            results[match.group(1)] = match.group(2)
        match = COUNT.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"failures", "cases"}:
        raise LogicError("the logic bench printed no failures or cases count")
    failed = sum(1 for result in results.values() if result != "pass")
    if counts["cases"] != len(results) or counts["failures"] != failed or not results:
        raise LogicError(f"the logic bench counts {counts} disagree with its {len(results)} case lines")
    return results


def printed(lines, pattern, name):
    found = [int(match.group(1)) for match in map(pattern.match, (line.strip() for line in lines)) if match]
    if len(found) != 1:
        raise LogicError(f"the reset test printed no single {name}")
    return found[0]


def reset_case(lines):
    """The reset test passes with no unknown output and a run that reached data words."""
    unknown = printed(lines, UNKNOWN, "reset_unknown_outputs")
    words = printed(lines, DATA_WORDS, "reset_data_words")
    misses = []
    if unknown != 0:
        misses.append(f"{unknown} output bits unknown after reset")
    if words == 0:
        misses.append("no data word after the release")
    return "pass" if not misses else "FAIL: " + "; ".join(misses)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        results = bench_cases(run(BENCH, [str(BENCH)]))
        results["reset"] = reset_case(run(RESET_TEST, ["vvp", "-n", str(RESET_TEST)]))
    except LogicError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(f"case {name} {result}")
    print(f"failures = {sum(1 for result in results.values() if result != 'pass')}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
