import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def input_paths(error, top=False):
    """The header, netlist and run folder that signoff gives a command bench, and
    the section's schematic top where a bench builds the section from its blocks."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise error(f"{name} is not set")
        paths[name] = Path(os.environ[name]).resolve()
    files = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    if top:
        paths["EUCAPH_TOP"] = Path(os.environ.get("EUCAPH_TOP") or ROOT / "circuit/eucaph.spice").resolve()
        files.append("EUCAPH_TOP")
    for name in files:
        if not paths[name].is_file():
            raise error(f"{name} file {paths[name]} not found")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise error(f"run folder {paths['SIGNOFF_DIR']} not found")
    return paths


def number(text, where, error):
    """A finite float read from ngspice's output, or error naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"garbled number {text!r} in {where}") from None
    if not math.isfinite(value):
        raise error(f"value is not finite in {where}")
    return value
