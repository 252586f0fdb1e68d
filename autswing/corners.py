"""Process corners of the specification, and the model header and ngspice start-up file of a run."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "autswing.limits.toml"

FET = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
MODEL_FILES = (
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
)

# SIGN-OFF'S NGSPICE SETTINGS
# The same lines as the start-up file that signoff writes for its own runs. Without them a
# design run reads the kit's models differently and its figures move by several percent.
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name}; known: {', '.join(table)}")
    return table[name]


def header(name, seed=None, entry=None):
    """Model header of a design run, line for line the one that signoff writes at that corner
    (ENTRY for a corner that the limits do not list)."""
    entry = entry or corner(name)
    process = FET[entry["process"]]
    res = entry.get("res")
    cap = entry.get("cap")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {name}" + (f" sample {seed}" if seed is not None else ""),
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res or 'nom'}.spice",
        f".include {combined}/continuous/parameters_cap_{cap or 'nom'}.spice",
    ]
    lines += [f".include {combined}/{path}" for path in MODEL_FILES]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res or 'typical'}__cap_{cap or 'typical'}.spice",
        f".include {combined}/rescap/res_{res or 'typical'}__cap_{cap or 'typical'}__lin.spice",
        f".option seed={seed if seed is not None else 1} ",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """Start-up file of a design run, the one that signoff gives its own runs."""
    lines = list(SPICEINIT) + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"
