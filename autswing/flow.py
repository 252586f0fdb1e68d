"""Take the logic through the stock OpenROAD flow on sky130hd and time the routed layout at the slow and fast corners.

rx_lane is hardened once as a block and placed eight times by the top. Both routed databases
are timed at each corner: the block with its own constraints, the top with the block's timing
model of that corner, and every figure is the worse, or the sum, of the two."""

import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import corners

ROOT = corners.ROOT
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "autswing_top"
BLOCK = "rx_lane"
BLOCK_CONFIG = ROOT / "flow" / BLOCK / "config.mk"
BLOCK_SDC = ROOT / "flow" / BLOCK / "constraint.sdc"
BLOCK_COPIES = 8
PLATFORM = "sky130hd"
CELL_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"
NUM_CORES = 3
TIMEOUT_MINUTES = 230
DERATE_PCT = 5
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

SLACK = re.compile(r"^(setup|hold) worst slack (?:max|min) (-?[0-9.]+)$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations", re.MULTILINE)
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) u(?:m)?\^2 (\d+(?:\.\d+)?)% utilization\.$", re.MULTILINE)
POWER_SECTION = re.compile(r"^finish report_power$", re.MULTILINE)
SECTION_END = re.compile(r"^={20,}$", re.MULTILINE)
POWER_CORNER = re.compile(r"^Corner: (\S+)$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this script and of every tool that it ran."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def folders(work, nickname=DESIGN):
    """The flow's own folders for one design under the work folder; a block's nickname is
    the top's name and its own."""
    tail = Path(PLATFORM) / nickname / "base"
    return {name: work / name / tail for name in ("results", "logs", "reports", "objects")}


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set: the flow and its Liberty cannot be found")
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({env['FLOW_HOME']}) holds no flow Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return env


def run(command, env, log, deadline, cwd):
    """One tool run, its output in log; a failure or the deadline is an error."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes before {command[0]}")
    with open(log, "w") as output:
        # The tools run in a process group of their own, which is ended as a whole at the
        # time-out or when this script is stopped, since make leaves its children running.
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)

        def stop(number, frame):
            os.killpg(process.pid, signal.SIGTERM)
            raise FlowError(f"stopped by signal {number} (log {log})")

        previous = signal.signal(signal.SIGTERM, stop)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes (log {log})") from None
        finally:
            signal.signal(signal.SIGTERM, previous)
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{' '.join(command[:3])} ... exited with {code} (log {log}):\n{tail}")
    return log.read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# REPORT PARSING
def once_each(pairs, kinds, what):
    """{kind: value} of (kind, value) pairs in which each of KINDS appears exactly once."""
    found = {}
    for kind, value in pairs:
        if kind in found:
            raise FlowError(f"{what} printed its {kind} figure twice")
        found[kind] = value
    if set(found) != set(kinds):
        raise FlowError(f"{what} printed no parsable {' or '.join(kinds)} figure")
    return found


def slacks(text):
    """Setup and hold slack in ns of one corner's timing log."""
    pairs = ((kind, float(value)) for kind, value in SLACK.findall(text))
    return once_each(pairs, ("setup", "hold"), "the timing log")


def worst(per_corner):
    """Worst setup and hold slack over the corners, each {'setup': ns, 'hold': ns}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {kind: min(values[kind] for values in per_corner.values()) for kind in ("setup", "hold")}


def route_violations(text):
    """Violations listed in the detailed router's report; an empty report is a clean route."""
    count = len(VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise FlowError("the detailed-route report holds text but no violation entry")
    return count


def antenna_violations(text):
    """Net violations that check_antennas found; it must report both its counts exactly once."""
    pairs = ((kind, int(count)) for count, kind in ANTENNA.findall(text))
    return once_each(pairs, ("net", "pin"), "check_antennas")["net"]


def design_area(text):
    """Standard-cell area in um2 from report_design_area in the final report's log."""
    found = AREA.findall(text)
    if len(found) != 1:
        raise FlowError(f"the final report's log has {len(found)} design area lines, not one")
    return float(found[0][0])


def cell_count(text):
    """Instances from report_cell_usage in the final report's log, fill and tap cells included."""
    start = text.find("Cell type report:")
    if start < 0:
        raise FlowError("the final report's log has no cell usage report")
    match = re.search(r"^\s*Total\s+(\d+)\s+(\d+(?:\.\d+)?)$", text[start:], re.MULTILINE)
    if not match:
        raise FlowError("the cell usage report has no total line")
    return int(match.group(1))


def power_mw(text):
    """Total power in mW at each corner of the final report's report_power section; the timing
    reports before it name corners too."""
    heads = list(POWER_SECTION.finditer(text))
    if len(heads) != 1:
        raise FlowError(f"the final report has {len(heads)} report_power sections, not one")
    text = text[heads[0].end():]
    end = SECTION_END.search(text)
    text = text[:end.start()] if end else text
    marks = list(POWER_CORNER.finditer(text))
    if not marks:
        raise FlowError("the final report has no power at any corner")
    found = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        totals = POWER_TOTAL.findall(text[mark.end():end])
        if len(totals) != 1:
            raise FlowError(f"the power report of corner {mark.group(1)} has no single total line")
        try:
            found[mark.group(1)] = float(totals[0][3]) * 1e3
        except ValueError:
            found[mark.group(1)] = math.nan
        if not math.isfinite(found[mark.group(1)]):
            raise FlowError(f"the total power of corner {mark.group(1)} does not parse")
    return found


# BLOCK ABSTRACT
def gate_areas(lef_text):
    """{(cell, pin): gate area in um2} of every pin that carries ANTENNAGATEAREA in a cell LEF."""
    areas = {}
    for macro, body in re.findall(r"^MACRO (\S+)$(.*?)^END \1$", lef_text, re.MULTILINE | re.DOTALL):
        for pin, pin_body in re.findall(r"^\s*PIN (\S+)$(.*?)^\s*END \1$", body, re.MULTILINE | re.DOTALL):
            found = re.findall(r"ANTENNAGATEAREA\s+([0-9.]+)\s*;", pin_body)
            if found:
                areas[(macro, pin)] = sum(float(value) for value in found)
    if not areas:
        raise FlowError("the cell LEF gives no gate area")
    return areas


def port_gate_areas(netlist, areas):
    """{net: gate area in um2} of the cell inputs on each net of a mapped Verilog netlist."""
    loads = {}
    for cell, connections in re.findall(r"^\s*(sky130_\S+)\s+\S+\s*\((.*?)\);", netlist,
                                        re.MULTILINE | re.DOTALL):
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", connections):
            area = areas.get((cell, pin))
            if area:
                net = net.strip().lstrip("\\").strip()
                loads[net] = loads.get(net, 0.0) + area
    return loads


def with_antenna_areas(abstract, loads):
    """The block's abstract LEF with each input pin's gate area inside the block, which
    OpenROAD's abstract leaves out, so that the top's antenna check and repair count it."""
    def pin(match):
        name, body = match.group(1), match.group(2)
        if not re.search(r"DIRECTION INPUT\s*;", body) or re.search(r"USE (POWER|GROUND)", body):
            return match.group(0)
        if "ANTENNAGATEAREA" in body or not loads.get(name):
            return match.group(0)
        body = re.sub(r"(DIRECTION INPUT\s*;\n)", lambda m: m.group(1) +
                      f"    ANTENNAGATEAREA {loads[name]:.6f} ;\n", body, count=1)
        return f"  PIN {name}{body}END {name}"
    text, count = re.subn(r"^  PIN (\S+)(.*?)END \1", pin, abstract, flags=re.MULTILINE | re.DOTALL)
    if count == 0:
        raise FlowError("the block's abstract has no pins")
    return text


# FLOW
def time_corner(work, env, deadline, corner, name, odb, spef, liberty, sdc):
    """One routed database timed at one corner; its slack, and the log's text."""
    session = dict(env)
    session.update({
        "FLOW_ODB": str(odb),
        "FLOW_SPEF": str(spef),
        "FLOW_LIBERTY": " ".join(str(path) for path in liberty),
        "FLOW_CORNER": corner,
        "FLOW_DERATE_PCT": str(DERATE_PCT),
        "FLOW_ANTENNAS": "1" if corner == "slow" else "0",
        "AUTSWING_SDC": str(sdc),
    })
    for path in [odb, spef, *liberty]:
        read(Path(path))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit", str(TIMING)],
               session, work / f"timing_{corner}{name}.log", deadline, work)
    if CORNER.findall(text) != [corner]:
        raise FlowError(f"the timing log of corner {corner}{name} names no single corner")
    return slacks(text), text


def flow(work, env, deadline, resume):
    if not resume:
        for folder in ("results", "logs", "reports", "objects"):
            shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    top = folders(work)
    block = folders(work, f"{DESIGN}_{BLOCK}")
    common = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"WORK_HOME={work}",
              f"NUM_CORES={NUM_CORES}"]

    # Metrics reports on every stage cost minutes and no figure reads them, so only the final
    # report step makes its own. The block goes first, to its routed database, final report and
    # abstract; the top then reads the abstract and the timing models.
    block_make = common + [f"DESIGN_CONFIG={BLOCK_CONFIG}"]
    run(block_make + ["SKIP_REPORT_METRICS=1", "route"], env, work / "block_route.log", deadline, work)
    run(block_make + [str(block["logs"] / "6_report.log")], env, work / "block_final.log", deadline, work)
    # A new abstract is newer than every step of the top, so a resumed run keeps the one it has.
    abstract = block["results"] / f"{BLOCK}.lef"
    if not (resume and abstract.is_file()):
        run(block_make + ["generate_abstract"], env, work / "block_abstract.log", deadline, work)
        loads = port_gate_areas(read(block["results"] / "6_final.v"),
                                gate_areas(read(Path(env["FLOW_HOME"]) / CELL_LEF)))
        abstract.write_text(with_antenna_areas(read(abstract), loads))

    make = common + [f"DESIGN_CONFIG={CONFIG}"]
    run(make + ["SKIP_REPORT_METRICS=1", "route"], env, work / "route.log", deadline, work)
    run(make + [str(top["logs"] / "6_report.log")], env, work / "final.log", deadline, work)

    figures = {}
    per_corner = {}
    antennas = 0
    kit = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for corner, liberty in LIBERTY.items():
        designs = (
            ("_" + BLOCK, block, [kit / liberty], BLOCK_SDC),
            ("", top, [kit / liberty, block["results"] / f"{BLOCK}_{corner}.lib"], SDC),
        )
        for name, paths, libraries, sdc in designs:
            slack, text = time_corner(work, env, deadline, corner, name, paths["results"] / "6_final.odb",
                                      paths["results"] / "6_final.spef", libraries, sdc)
            per_corner[corner + name] = slack
            if corner == "slow":
                antennas += antenna_violations(text)
            for kind, value in slack.items():
                print(f"{kind}_slack_{corner}{name}_ns = {value:.4f}")

    slack = worst(per_corner)
    figures["setup_slack_ns"] = slack["setup"]
    figures["hold_slack_ns"] = slack["hold"]
    figures["derate_pct"] = DERATE_PCT
    figures["route_violations"] = sum(route_violations(read(paths["reports"] / "5_route_drc.rpt"))
                                      for paths in (block, top))
    figures["antenna_violations"] = antennas

    # The top's report counts each placed block as one instance of its abstract, whose
    # timing model carries no power.
    lane_log = read(block["logs"] / "6_report.log")
    top_log = read(top["logs"] / "6_report.log")
    figures["lane_area_um2"] = design_area(lane_log)
    figures["lane_cell_count"] = cell_count(lane_log)
    figures["area_um2"] = design_area(top_log)
    figures["cell_count"] = cell_count(top_log) - BLOCK_COPIES + BLOCK_COPIES * figures["lane_cell_count"]
    lane_power = power_mw(read(block["reports"] / "6_finish.rpt"))
    top_power = power_mw(read(top["reports"] / "6_finish.rpt"))
    # The block's report also has the typical corner of its typical timing model.
    for power in (lane_power, top_power):
        if not set(LIBERTY) <= set(power):
            raise FlowError(f"the final report gives power at {sorted(power)}, not at {sorted(LIBERTY)}")
    figures["lane_power_mw"] = max(lane_power.values())
    figures["power_mw"] = max(top_power[corner] + BLOCK_COPIES * lane_power[corner] for corner in LIBERTY)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--resume", action="store_true", help="keep the steps already in the work folder")
    args = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    deadline = time.monotonic() + 60 * TIMEOUT_MINUTES
    try:
        figures = flow(work.resolve(), environment(), deadline, args.resume)
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
