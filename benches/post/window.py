import argparse
import math
import re

import numpy as np

import headroom
import waves

FULL_SCALE = 10e-6
SCALE = "i-sweep"
OUTPUT = "i(vprobe)"
SOURCE = "@isrc[dc]"
SECTION = "m.xdut."
SAME_POINT = 1e-9
SAME_LEVEL = 1e-12
OP_FILE = re.compile(r"window_op_(.+)\.txt")
PRINTED = re.compile(r"(\S+) = (\S+)")
LEVELS = {"v(xdut.p)": "input level", "v(ldin)": "next section's input"}

# the capacitor carries no dc, so the whole input reaches iout with its own sign
GAIN_AT_DC = 1.0


def table(path):
    if not path.is_file():
        raise waves.BadData(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise waves.BadData(f"{path} is empty")

    header = [name.lower() for name in lines[0][1]]
    if header[0] != SCALE or len(set(header)) != len(header):
        raise waves.BadData(f"{path}: the header does not start with {SCALE} or repeats a name")
    if OUTPUT not in header:
        raise waves.BadData(f"{path} has no column {OUTPUT}")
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
    if len(rows) < 2:
        raise waves.BadData(f"{path} holds fewer than two points")

    values = np.array(rows)
    steps = np.diff(values[:, 0])
    if not ((steps > 0).all() or (steps < 0).all()):
        raise waves.BadData(f"{path}: {SCALE} does not move one way on every row")
    return header, values


# sweeps out of the operating point, each starting at iin = 0
def parse(paths):
    tables = [table(path) for path in paths]
    header = tables[0][0]
    for path, (other, _) in zip(paths[1:], tables[1:]):
        if other != header:
            raise waves.BadData(f"{path} has other columns than {paths[0]}")
    starts = [values[0] for _, values in tables]
    if any(start[0] != 0 for start in starts):
        raise waves.BadData("a sweep does not start at iin = 0")
    output = header.index(OUTPUT)
    if np.ptp([start[output] for start in starts]) > SAME_POINT:
        raise waves.BadData("the sweeps start from different operating points")

    values = np.concatenate([tables[0][1]] + [values[1:] for _, values in tables[1:]])
    values = values[np.argsort(values[:, 0])]
    if np.any(np.diff(values[:, 0]) == 0):
        raise waves.BadData("the sweeps overlap")
    if not values[0, 0] < 0 < values[-1, 0]:
        raise waves.BadData("the sweeps do not reach both signs of iin")

    levels = {name: values[:, header.index(name)] for name in LEVELS if name in header}
    return values[:, 0], values[:, output], levels


# one op's printed source level and i(vprobe)
def operating_point(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        printed = PRINTED.fullmatch(line.strip())
        if not printed or printed[1].lower() not in (SOURCE, OUTPUT) or printed[1].lower() in values:
            raise waves.BadData(f"{path} line {number}: not a single {SOURCE} or {OUTPUT}: {line.strip()}")
        values[printed[1].lower()] = headroom.number(printed[2], f"{path} line {number}")
    lacking = [name for name in (SOURCE, OUTPUT) if name not in values]
    if lacking:
        raise waves.BadData(f"{path} has no {', '.join(lacking)}")
    return values[SOURCE], values[OUTPUT]


# the section's devices at an op for every sweep point, switches left out
def operating_points(folder, iin, iout, prefix=SECTION, sizes=()):
    found = []
    for path in sorted(folder.iterdir()):
        named = OP_FILE.fullmatch(path.name)
        if named:
            found.append((named[1], *operating_point(path)))
    if not found:
        raise waves.BadData(f"{folder} holds no window_op_*.txt")

    used, shows, differences = set(), [], []
    for level, current in zip(iin, iout):
        matches = [op for op in found if abs(op[1] - level) < SAME_LEVEL]
        if len(matches) != 1:
            raise waves.BadData(f"{len(matches)} ops at iin = {level * 1e6:.3g} uA, not one")
        label, _, op_current = matches[0]
        used.add(label)
        differences.append(op_current - current)
        if abs(op_current - current) > SAME_POINT:
            raise waves.BadData(f"the op at iin = {level * 1e6:.3g} uA lies {(op_current - current) * 1e9:.3g} nA off the "
                                f"sweep's {OUTPUT}, more than {SAME_POINT * 1e9:g} nA, so its margins belong to another solution")

        show = folder / f"window_show_{label}.txt"
        try:
            devices = headroom.select(headroom.parse(show), prefix, [], sizes)
        except waves.BadData as error:
            raise waves.BadData(f"{show.name}: {error}") from None
        shows.append({device["name"]: device for device in devices if not device["switch"]})
    unused = [label for label, *_ in found if label not in used]
    if unused:
        raise waves.BadData(f"window_op_{unused[0]}.txt lies on neither sweep")

    names = sorted(shows[0])
    for level, show in zip(iin, shows):
        if sorted(show) != names:
            raise waves.BadData(f"the op at iin = {level * 1e6:.3g} uA holds other devices than at "
                                f"{iin[0] * 1e6:.3g} uA")
    devices = {name: {key: np.array([show[name][key] for show in shows]) for key in headroom.WANTED} for name in names}
    return devices, np.array(differences)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", nargs="*", default=["window_up.dat", "window_down.dat"],
                        help="wrdata outputs, relative to SIGNOFF_DIR")
    parser.add_argument("--prefix", default=SECTION, help="count only devices whose names start with this")
    parser.add_argument("--switch-size", action="append", default=[], type=headroom.size, metavar="WxL",
                        help="drawn size in um of switch devices, left out")
    arguments = parser.parse_args()
    sweeps = arguments.sweeps

    try:
        folder = waves.run_folder()
        iin, iout, levels = parse([folder / sweep for sweep in sweeps])
        devices, differences = operating_points(folder, iin, iout, arguments.prefix, arguments.switch_size)
    except waves.BadData as error:
        waves.fail(error)

    error = (iout - iout[iin == 0][0]) - GAIN_AT_DC * iin
    worst_error = int(np.argmax(np.abs(error)))

    names = sorted(devices)
    margins = np.array([np.abs(devices[name]["vds"]) - np.abs(devices[name]["vdsat"]) for name in names])
    active = np.array([np.abs(devices[name]["id"]) > headroom.CURRENT_FLOOR for name in names])
    counted = np.where(active, margins, np.inf)

    lines = [f"{'iin_ua':>8} {'iout_ua':>9} {'error_pct':>10} {'op_na':>8} {'margin_mv':>10}  device"]
    for point in range(len(iin)):
        device = int(np.argmin(counted[:, point]))
        worst = f"{counted[device, point] * 1e3:10.2f}  {names[device]}" if active[:, point].any() else f"{'-':>10}  -"
        lines.append(f"{iin[point] * 1e6:8.3f} {iout[point] * 1e6:9.4f} {error[point] / FULL_SCALE * 100:10.4f} "
                     f"{differences[point] * 1e9:8.4f} {worst}")
    (folder / "window.txt").write_text("\n".join(lines) + "\n")

    waves.figure("err_pct", abs(error[worst_error]) / FULL_SCALE * 100)
    waves.note(f"largest error at iin = {iin[worst_error] * 1e6:.3g} uA")
    for name, level in levels.items():
        waves.note(f"{LEVELS[name]} {name} from {level.min():.3f} to {level.max():.3f} V")
    waves.note(f"every op within {np.abs(differences).max() * 1e9:.3g} nA of the sweep")
    if not active.any():
        waves.note(f"no margin_mv: none of {len(names)} devices carries more than 10 nA")
        return
    device, point = np.unravel_index(np.argmin(counted), counted.shape)
    waves.figure("margin_mv", counted[device, point] * 1e3)
    waves.note(f"worst device {names[device]} at iin = {iin[point] * 1e6:.3g} uA, "
               f"{int(active.all(axis=1).sum())} of {len(names)} devices conduct at every point")


if __name__ == "__main__":
    main()
