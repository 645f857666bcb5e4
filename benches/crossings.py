#!/usr/bin/env python3
"""Run the shortest benches once at the crossings of the specification's ranges,
outside CI: slow and cold at high supply, fast and hot at low supply, slow and
hot at both supplies, and each process corner with the other passive corner.
Prints a markdown table."""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/eucaph.toml"
OUT = ROOT / "build/crossings"

CORNERS = [
    dict(name="ss_1v89_m40C", process="ss", vdd=1.89, temp=-40, res="high", cap="high"),
    dict(name="ff_1v71_85C", process="ff", vdd=1.71, temp=85, res="low", cap="low"),
    dict(name="ss_1v71_m40C_rclow", process="ss", vdd=1.71, temp=-40, res="low", cap="low"),
    dict(name="ff_1v89_85C_rchigh", process="ff", vdd=1.89, temp=85, res="high", cap="high"),
    dict(name="ss_1v71_85C", process="ss", vdd=1.71, temp=85, res="high", cap="high"),
    dict(name="ss_1v89_85C", process="ss", vdd=1.89, temp=85, res="high", cap="high"),
]
BENCHES = ["rin", "openloop", "loop", "cmfb", "headroom", "window", "dac", "startup", "ac", "tran"]
FIGURES = {
    "rin": ["p_ohm", "n_ohm", "p_min_ohm"],
    "openloop": ["gain_db", "gbw_mhz"],
    "loop": ["pm_deg", "gm_db"],
    "cmfb": ["pm_deg"],
    "headroom": ["margin_mv"],
    "window": ["err_pct", "margin_mv"],
    "dac": ["min_step_na"],
    "startup": ["settle_us", "power_mw"],
    "ac": ["f90_err_pct", "mag_dev_db"],
    "tran": ["err_pct", "overshoot_pct"],
}


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('\\', '\\\\').replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def configuration():
    project = tomllib.loads(CONFIG.read_text())
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "crossing runs of the benches alone, outside CI"', ""]
    for corner in CORNERS:
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {toml_value(value)}" for key, value in project["library"].items()]
    lines.append("")
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines.append("[[bench]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
            lines.append("")
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def run_one(path, bench, corner):
    run = subprocess.run(["signoff", "sim", str(path), bench, "--corner", corner["name"], "--samples", "0", "-j", "1",
                          "--out", str(OUT / "runs" / f"{bench}_{corner['name']}")],
                         cwd=ROOT, capture_output=True, text=True)
    line = next((l for l in run.stdout.splitlines() if l.startswith(f"{bench} {corner['name']}:")), None)
    if run.returncode or line is None:
        said = (run.stdout + run.stderr).strip().splitlines()
        return (bench, corner["name"], "run failed: " + (said[-1] if said else f"exit {run.returncode}, no output")), True
    values = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(":", 1)[1]))
    shown = ", ".join(f"{name} {values.get(name, 'absent')}" for name in FIGURES[bench])
    return (bench, corner["name"], shown), False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    jobs = parser.parse_args().jobs
    path = configuration().relative_to(ROOT)
    cases = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_one(path, *case), cases))
    print("| bench | crossing | figures |")
    print("|---|---|---|")
    for row, _ in results:
        print("| " + " | ".join(row) + " |")
    return 1 if any(failed for _, failed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
