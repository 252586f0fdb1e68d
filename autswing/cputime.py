"""CPU-time table of the benches of one signoff run, from the cpu_s figure each run printed."""

import argparse
import re
import sys
from pathlib import Path

from . import deck

BENCHES = ("blocks", "lane", "offset")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
DECK_CPU = re.compile(r"^ngspice cpu (?P<seconds>[0-9.]+) s$", re.MULTILINE)
LARGEST = 15


def gather(spec):
    """CPU seconds by bench and corner, with the count of runs, from SPEC/BENCH/CORNER[_sample_N]."""
    table = {}
    logs = [log for name in BENCHES for log in sorted(Path(spec).glob(f"{name}/*/command.log"))]
    for log in logs:
        bench_name = log.parent.parent.name
        corner = FOLDER.match(log.parent.name).group("corner")
        figures = deck.figures(log.read_text())
        if "cpu_s" not in figures:
            raise ValueError(f"{log}: no cpu_s figure")
        seconds, runs = table.get((bench_name, corner), (0.0, 0))
        table[(bench_name, corner)] = (seconds + figures["cpu_s"], runs + 1)
    if not table:
        raise ValueError(f"{spec}: no bench printed its CPU time")
    return table


def gather_decks(spec):
    """CPU seconds of each deck run of the benches, summed over corners and samples, by bench and run name."""
    decks = {}
    for name in BENCHES:
        for log in sorted(Path(spec).glob(f"{name}/*/*/run.log")):
            match = DECK_CPU.search(log.read_text())
            if match:
                key = (name, log.parent.name)
                decks[key] = decks.get(key, 0.0) + float(match.group("seconds"))
    return decks


def write(table, run, out, decks=None):
    lines = [
        "CPU time of the benches",
        "=======================",
        "",
        f"CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in {run}.",
        "The table is written by ``python3 -m autswing.cputime`` from that run's folders.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Runs",
        "     - CPU minutes",
    ]
    total = 0.0
    for (bench_name, corner), (seconds, runs) in sorted(table.items()):
        total += seconds
        lines += [f"   * - {bench_name}", f"     - {corner}", f"     - {runs}", f"     - {seconds / 60:.1f}"]
    lines += ["", f"In all {total / 60:.0f} CPU minutes. The logic bench, the logic fault's rebuild and rerun, "
              "the Verilator builds and the unit tests do not print their CPU time and are not in the table.", ""]
    if decks:
        lines += [
            f"The {LARGEST} costliest deck runs, each summed over corners and samples (ngspice's own CPU time):",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Bench",
            "     - Run",
            "     - CPU minutes",
        ]
        ranked = sorted(decks.items(), key=lambda item: -item[1])[:LARGEST]
        for (bench_name, tag), seconds in ranked:
            lines += [f"   * - {bench_name}", f"     - {tag}", f"     - {seconds / 60:.1f}"]
        lines.append("")
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/autswing/spec")
    parser.add_argument("run", help="words naming the run, e.g. 'the clean-clone CI run of commit abc1234'")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(gather(args.spec), args.run, args.out, gather_decks(args.spec))
    except (OSError, ValueError) as error:
        print(f"no table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
