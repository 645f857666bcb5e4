import argparse
import math
import re

import numpy as np

import waves
from headroom import CURRENT_FLOOR

FULL_SCALE = 10e-6
SCALE = "i-sweep"
PROBE = re.compile(r"@m\.(.+)\[(id|vds|vdsat)\]")

# the capacitor carries no dc, so the whole input reaches iout with its own sign
GAIN_AT_DC = 1.0


def number_rows(path):
    if not path.is_file():
        raise waves.BadData(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise waves.BadData(f"{path} is empty")

    header = [name.lower() for name in lines[0][1]]
    if header[0] != SCALE or len(set(header)) != len(header):
        raise waves.BadData(f"{path}: the header does not start with {SCALE} or repeats a name")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise waves.BadData(f"{path} line {number}: {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise waves.BadData(f"{path} line {number}: not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise waves.BadData(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise waves.BadData(f"{path} holds fewer than three points")
    return header, np.array(rows)


def parse(path):
    header, table = number_rows(path)
    if "i(vprobe)" not in header:
        raise waves.BadData(f"{path} has no column i(vprobe)")
    iin, iout = table[:, 0], table[:, header.index("i(vprobe)")]
    if not (np.diff(iin) > 0).all():
        raise waves.BadData(f"{path}: {SCALE} does not rise on every row")
    if not iin[0] < 0 < iin[-1]:
        raise waves.BadData(f"{path}: the sweep does not cross zero")

    devices = {}
    for column, name in enumerate(header):
        probe = PROBE.fullmatch(name)
        if probe:
            devices.setdefault(probe[1], {})[probe[2]] = table[:, column]
    if not devices:
        raise waves.BadData(f"{path} has no device columns")
    for name, values in devices.items():
        lacking = [key for key in ("id", "vds", "vdsat") if key not in values]
        if lacking:
            raise waves.BadData(f"{path}: m.{name} has no {', '.join(lacking)}")
    return iin, iout, devices


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", nargs="?", default="window.dat", help="wrdata output, relative to SIGNOFF_DIR")
    name = parser.parse_args().sweep

    try:
        folder = waves.run_folder()
        iin, iout, devices = parse(folder / name)
    except waves.BadData as error:
        waves.fail(error)

    error = (iout - np.interp(0.0, iin, iout)) - GAIN_AT_DC * iin
    worst_error = int(np.argmax(np.abs(error)))

    names = sorted(devices)
    margins = np.array([np.abs(devices[name]["vds"]) - np.abs(devices[name]["vdsat"]) for name in names])
    active = np.array([np.abs(devices[name]["id"]) > CURRENT_FLOOR for name in names])
    counted = np.where(active, margins, np.inf)

    lines = [f"{'iin_ua':>8} {'iout_ua':>9} {'error_pct':>10} {'margin_mv':>10}  device"]
    for point in range(len(iin)):
        device = int(np.argmin(counted[:, point]))
        lines.append(f"{iin[point] * 1e6:8.3f} {iout[point] * 1e6:9.4f} {error[point] / FULL_SCALE * 100:10.4f} "
                     f"{counted[device, point] * 1e3:10.2f}  m.{names[device]}")
    (folder / "window.txt").write_text("\n".join(lines) + "\n")

    waves.figure("err_pct", abs(error[worst_error]) / FULL_SCALE * 100)
    waves.note(f"largest error at iin = {iin[worst_error] * 1e6:.3g} uA")
    if not active.any():
        waves.note(f"no margin_mv: none of {len(names)} devices carries more than 10 nA")
        return
    device, point = np.unravel_index(np.argmin(counted), counted.shape)
    waves.figure("margin_mv", counted[device, point] * 1e3)
    waves.note(f"worst device m.{names[device]} at iin = {iin[point] * 1e6:.3g} uA, "
               f"{int(active.all(axis=1).sum())} of {len(names)} devices conduct at every point")


if __name__ == "__main__":
    main()
