"""Crossed corners: the blocks bench once at each crossing that the specification's ranges allow."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners
from .corners import ROOT

CONFIG = ROOT / "build" / "sweeps" / "crossed.toml"
RECORD = ROOT / "doc" / "sweeps.rst"

# CROSSINGS
# Transistors and supply against temperature, and the passives against the transistors. The
# specification allows 1.71 to 1.89 V, -40 to 125 C and the kit's resistor and capacitor corners.
CROSSINGS = (
    ("ss_n40C_1v71", "ss", 1.71, -40, "high", "slow and cold at low supply"),
    ("ff_125C_1v71", "ff", 1.71, 125, "low", "fast and hot at low supply"),
    ("ss_125C_1v71_rclow", "ss", 1.71, 125, "low", "slow transistors with low resistors and capacitors"),
    ("ff_n40C_1v89_rchigh", "ff", 1.89, -40, "high", "fast transistors with high resistors and capacitors"),
)

# LIMITS HELD AT EVERY CROSSING
# Figure, least, greatest, and where the bound comes from. The delay-line step and range are
# specified at the slow and fast corners alone; they are printed here against those bounds too.
CHECKS = (
    ("swing_mv", 70.4, 89.6, "specification"),
    ("common_mode_mv", 300, 400, "specification"),
    ("delay_step_min_ps", 0, None, "specification"),
    ("delay_step_max_ps", None, 25, "specification at ss"),
    ("delay_range_ps", 500, None, "specification at ff"),
    ("cm_phase_margin_code0_deg", 60, None, "plan"),
    ("cm_phase_margin_code31_deg", 60, None, "plan"),
    ("serializer_errors", None, 0, "plan"),
    ("preamp_gain_cm300", 2, None, "plan"),
    ("preamp_gain_cm400", 2, None, "plan"),
    ("preamp_bw_ghz_cm300", 1.5, None, "plan"),
    ("preamp_bw_ghz_cm400", 1.5, None, "plan"),
    ("slicer_errors_cm300", None, 0, "plan"),
    ("slicer_errors_cm400", None, 0, "plan"),
    ("slicer_errors_small_cm300", None, 0, "plan"),
    ("slicer_errors_small_cm400", None, 0, "plan"),
    ("slicer_hysteresis_mv", None, 1.0, "project row"),
    ("trim_lsb_mv_max", None, 2.0, "plan"),
    ("deser_errors_60mv", None, 0, "plan"),
    ("deser_errors_2mv", None, 0, "plan"),
    ("deser_setup_slack_60mv_ps", 50, None, "plan"),
    ("deser_hold_slack_60mv_ps", 50, None, "plan"),
    ("cm_settle_data_ns", None, 2000, "plan"),
)

# FIGURES OF EACH BLOCK DECK, AS THE BLOCKS BENCH PRINTS THEM
RENAMES = {
    "loop0": {"cm_phase_margin_deg": "cm_phase_margin_code0_deg"},
    "loop31": {"cm_phase_margin_deg": "cm_phase_margin_code31_deg"},
    "serializer": {"serializer_errors": "serializer_errors"},
    "slicer_trim": {"trim_lsb_mv_max": "trim_lsb_mv_max"},
    "powerup_data": {"cm_settle_ns": "cm_settle_data_ns"},
}
for padcm in (300, 400):
    RENAMES[f"preamp{padcm}"] = {name: f"{name}_cm{padcm}" for name in ("preamp_gain", "preamp_bw_ghz")}
    RENAMES[f"frontend{padcm}"] = {name: f"{name}_cm{padcm}" for name in ("slicer_errors", "slicer_errors_small")}
for amplitude in (60, 2):
    RENAMES[f"deser{amplitude}"] = {"deser_errors": f"deser_errors_{amplitude}mv",
                                    "setup_slack_ps_min": f"deser_setup_slack_{amplitude}mv_ps",
                                    "hold_slack_ps_min": f"deser_hold_slack_{amplitude}mv_ps"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def config_text():
    lines = ['include = "signoff/autswing.limits.toml"', 'name = "crossed"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += [
            "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
            f'res = "{passives}"', f'cap = "{passives}"', "",
        ]
    source = (ROOT / "signoff" / "autswing.toml").read_text()
    start = source.index("[library]")
    stop = source.index("[[bench]]", source.index('name = "lane"'))
    return "\n".join(lines) + source[start:stop]


def run(name):
    """Figures of the blocks bench at one crossing, or the reason it failed."""
    result = subprocess.run(
        ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "blocks", "--corner", name],
        cwd=ROOT, capture_output=True, text=True,
    )
    log = ROOT / "build" / "signoff" / "crossed.sim.blocks" / "spec" / "blocks" / name / "command.log"
    text = log.read_text() if log.exists() else result.stdout
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failure = None
    if result.returncode != 0 or not figures:
        output = result.stdout + result.stderr
        reason = re.search(r"blocks failed at [^:]+: (.+?)(?:; see |$)", output, re.MULTILINE)
        failure = reason.group(1) if reason else " ".join(output.strip().splitlines()[-3:])
        failure = failure or f"signoff sim exited {result.returncode}"
    return figures, failure


def deck_by_deck(name, process, vdd, temp, passives):
    """Design runs of the trims and the block decks at a crossing whose blocks bench failed, with
    sign-off's header and start-up file, so that one failing deck leaves the others' figures. The
    hysteresis deck runs with a ramp of +-10 mV at the same 0.05 mV a decision."""
    from . import bench, deck

    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives}
    folder = ROOT / "build" / "sweeps" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(name, entry=entry))
    ctx = bench.Context(name, process, vdd, folder, header, deck.leaf_netlists() + deck.levels())
    figures, failures = {}, []
    try:
        trimmed, codes, _ = bench.trims_and_delay(ctx)
    except (bench.BenchError, bench.measure.MeasureError) as error:
        return figures, f"trims: {error}"
    figures.update(trimmed)
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        runs = {tag: pool.submit(ctx.run, deck_name, tag, params) for deck_name, tag, params in bench.block_decks(ctx, codes)}
    for tag, run_of_deck in runs.items():
        try:
            found = run_of_deck.result()
        except bench.BenchError as error:
            failures.append(str(error))
            continue
        for name, printed in RENAMES.get(tag, {}).items():
            if name in found:
                figures[printed] = found[name]
    try:
        found = ctx.run("rx_slicer_hyst.sp", "slicer_hyst_wide", {"span": "10m", "decisions": 400})
        figures["slicer_hysteresis_mv"] = found["hysteresis_mv"]
        figures["slicer_threshold_mv"] = found["threshold_mv"]
    except (bench.BenchError, KeyError) as error:
        failures.append(f"hysteresis deck at +-10 mV: {error}")
    return figures, "; ".join(failures) or None


def judge(figures):
    misses = []
    for figure, least, greatest, source in CHECKS:
        if figure not in figures:
            misses.append(f"{figure} not printed")
            continue
        value = figures[figure]
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            bound = f">= {least}" if least is not None and value < least else f"<= {greatest}"
            misses.append(f"{figure} = {value:.4g} against {bound} ({source})")
    return misses


def record(results):
    lines = [
        "Crossed corners",
        "===============",
        "",
        "The blocks bench (trims, model parameters, every block deck and the training run, on",
        "schematic netlists) was run once at each crossing below by ``make sweeps``, which writes",
        "this file with ``autswing/sweeps.py``. Where the bench failed, its trims and block decks",
        "were run again one by one as design runs with sign-off's header, and the hysteresis deck",
        "with a ramp of +-10 mV. The locked corners stay as they are, and nothing here gates CI.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Condition",
        "     - Result",
    ]
    for name, condition, figures, failure, misses in results:
        parts = [f"blocks bench failed: {failure}"] if failure else []
        if misses:
            parts.append("misses: " + "; ".join(misses))
        outcome = ". ".join(parts) or f"every one of the {len(CHECKS)} figures within its bound"
        lines += [f"   * - {name}", f"     - {condition}", f"     - {outcome}"]
    lines += ["", "Figures", "-------", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Figure")
    lines += [f"     - {name}" for name, *_ in results]
    for figure, *_ in CHECKS:
        lines.append(f"   * - {figure}")
        for _, _, figures, _, _ in results:
            value = figures.get(figure)
            lines.append(f"     - {value:.4g}" if value is not None else "     - not printed")
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="crossings to run (default: all)")
    args = parser.parse_args(argv)
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config_text())
    results = []
    for name, process, vdd, temp, passives, condition in CROSSINGS:
        if args.only and name not in args.only:
            continue
        figures, failure = run(name)
        if failure:
            figures, second = deck_by_deck(name, process, vdd, temp, passives)
            failure = f"{failure}; deck by deck: {second}" if second else f"{failure}; deck by deck: every deck ran"
        (ROOT / "build" / "sweeps" / f"{name}.json").write_text(json.dumps({"figures": figures, "failure": failure}))
        print(f"{name}: {'FAILED ' + failure if failure else (str(len(judge(figures))) + ' misses')}", flush=True)

    # Every crossing run so far goes into the record, so that --only renews one of them.
    for name, _, _, _, _, condition in CROSSINGS:
        saved = ROOT / "build" / "sweeps" / f"{name}.json"
        if saved.exists():
            result = json.loads(saved.read_text())
            results.append((name, condition, result["figures"], result["failure"], judge(result["figures"])))
    record(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
