"""CPU-time table of every bench run of one signoff run, fault reruns included, from the cpu_s figure each run printed."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import deck

FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
DECK_CPU = re.compile(r"^ngspice cpu (?P<seconds>[0-9.]+) s$", re.MULTILINE)
LARGEST = 15
MAIN = "sign-off"


def spec_folders(run):
    """The spec folders of a signoff run folder (build/signoff/NAME): its own, then each fault's
    rerun, by the name the table gives them. A spec folder given itself stands for its run."""
    run = Path(run)
    if run.name == "spec":
        run = run.parent
    found = []
    if (run / "spec").is_dir():
        found.append((MAIN, run / "spec"))
    for spec in sorted(run.glob("faults/*/run/spec")):
        name = spec.parent.parent.name
        found.append((f"clean {name[6:]} for the faults" if name.startswith("clean-") else f"fault {name}", spec))
    return found


def gather(run):
    """CPU seconds and the count of runs by (run, bench, corner), from SPEC/BENCH/CORNER[_sample_N]/command.log
    of every spec folder of the run. A bench run without its cpu_s fails."""
    table, missing = {}, []
    for label, spec in spec_folders(run):
        for log in sorted(spec.glob("*/*/command.log")):
            bench_name = log.parent.parent.name
            corner = FOLDER.match(log.parent.name).group("corner")
            figures = deck.figures(log.read_text(errors="replace"))
            if "cpu_s" not in figures:
                missing.append(str(log))
                continue
            seconds, runs = table.get((label, bench_name, corner), (0.0, 0))
            table[(label, bench_name, corner)] = (seconds + figures["cpu_s"], runs + 1)
    if missing:
        raise ValueError(f"no cpu_s figure in {', '.join(missing)}")
    if not table:
        raise ValueError(f"{run}: no bench printed its CPU time")
    return table


def gather_decks(run):
    """CPU seconds of each deck run, summed over corners and samples, by (run, bench, deck folder)."""
    decks = {}
    for label, spec in spec_folders(run):
        for log in sorted(spec.glob("*/*/*/run.log")):
            match = DECK_CPU.search(log.read_text(errors="replace"))
            if match:
                key = (label, log.parent.parent.parent.name, log.parent.name)
                decks[key] = decks.get(key, 0.0) + float(match.group("seconds"))
    return decks


def host(cpuinfo="/proc/cpuinfo"):
    """CPU model and core count of this machine."""
    text = Path(cpuinfo).read_text(errors="replace")
    models = re.findall(r"^model name\s*:\s*(.+?)\s*$", text, re.MULTILINE)
    cores = len(re.findall(r"^processor\s*:", text, re.MULTILINE)) or os.cpu_count()
    if not models:
        raise ValueError(f"{cpuinfo} names no CPU model")
    return f"{models[0]}, {cores} cores"


def write(table, run, out, decks=None, machine=None):
    machine = machine or host()
    lines = [
        "CPU time of the benches",
        "=======================",
        "",
        f"CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in {run},",
        f"on {machine}. The table is written by ``python3 -m autswing.cputime`` from that run's folders;",
        "a fault's rows are the reruns of its row's bench in the planted copy.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run",
        "     - Bench",
        "     - Corner",
        "     - Runs",
        "     - CPU minutes",
    ]
    total = 0.0
    by_run = {}
    for (label, bench_name, corner), (seconds, runs) in sorted(table.items(), key=lambda item: (item[0][0] != MAIN, item[0])):
        total += seconds
        by_run[label] = by_run.get(label, 0.0) + seconds
        lines += [f"   * - {label}", f"     - {bench_name}", f"     - {corner}", f"     - {runs}", f"     - {seconds / 60:.1f}"]
    lines += ["", f"In all {total / 60:.0f} CPU minutes: "
              + ", ".join(f"{label} {seconds / 60:.0f}" for label, seconds in sorted(by_run.items(), key=lambda item: item[0] != MAIN))
              + ". The builds (netlists, layouts, Verilator) and the unit tests do not print their CPU time and are not in the table.", ""]
    if decks:
        lines += [
            f"The {LARGEST} costliest deck runs, each summed over corners and samples (ngspice's own CPU time):",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Run",
            "     - Bench",
            "     - Deck run",
            "     - CPU minutes",
        ]
        ranked = sorted(decks.items(), key=lambda item: -item[1])[:LARGEST]
        for (label, bench_name, tag), seconds in ranked:
            lines += [f"   * - {label}", f"     - {bench_name}", f"     - {tag}", f"     - {seconds / 60:.1f}"]
        lines.append("")
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the folder of a signoff run, e.g. build/signoff/autswing")
    parser.add_argument("run", help="words naming the run, e.g. 'the clean-clone CI run of commit abc1234'")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(gather(args.run_folder), args.run, args.out, gather_decks(args.run_folder))
    except (OSError, ValueError) as error:
        print(f"no table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
