import argparse
import fnmatch
import math
import re

import waves

CURRENT_FLOOR = 10e-9
WANTED = ("vds", "vdsat", "id")
NAME_CUT = 21

TYPE_LINE = re.compile(r" (\w+): (.+)")
NAME_LINE = re.compile(r"(\S+):")
MODEL_LINE = re.compile(r" +model += (\S+)")
VALUE_LINE = re.compile(r" +(\w+) +(\S+)")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise waves.BadData(f"{where}: not a number: {word}") from None
    if not math.isfinite(value):
        raise waves.BadData(f"{where}: {word} is not finite")
    return value


# default layout, three devices side by side, names cut to 21 characters
def columns(lines, index, devices, where):
    rows = [lines[index + step].split() if index + step < len(lines) else [] for step in (0, 1)]
    if [row[:1] for row in rows] != [["device"], ["model"]] or len(rows[0]) != len(rows[1]):
        raise waves.BadData(f"{where(index)}: a show table must start with its device and model lines")
    table = [{"name": name, "cut": len(name) >= NAME_CUT} for name in rows[0][1:]]

    index += 2
    while index < len(lines) and lines[index].strip():
        words = lines[index].split()
        if len(words) != len(table) + 1 or not re.fullmatch(r"\w+", words[0]):
            raise waves.BadData(f"{where(index)}: not a row of {len(table)} values: {lines[index].strip()}")
        for device, word in zip(table, words[1:]):
            device[words[0].lower()] = number(word, where(index))
        index += 1
    devices += table
    return index


# altshow layout, one device a block under its full name
def single(lines, index, devices, where):
    device = {"name": NAME_LINE.fullmatch(lines[index - 1])[1], "cut": False}
    if index >= len(lines) or not MODEL_LINE.fullmatch(lines[index]):
        raise waves.BadData(f"{where(index)}: the model line of {device['name']} is missing")

    index += 1
    while index < len(lines) and lines[index].strip() and not NAME_LINE.fullmatch(lines[index]):
        value = VALUE_LINE.fullmatch(lines[index])
        if not value:
            raise waves.BadData(f"{where(index)}: not a value of {device['name']}: {lines[index].strip()}")
        device[value[1].lower()] = number(value[2], where(index))
        index += 1
    devices.append(device)
    return index


def parse(path):
    if not path.is_file():
        raise waves.BadData(f"{path} is missing")
    lines = path.read_text().splitlines()

    def where(index):
        return f"{path} line {index + 1}"

    devices, index = [], 0
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
        elif TYPE_LINE.fullmatch(line):
            index = columns(lines, index + 1, devices, where)
        elif NAME_LINE.fullmatch(line):
            index = single(lines, index + 1, devices, where)
        else:
            raise waves.BadData(f"{where(index)}: not part of a show table: {line.strip()}")

    if not devices:
        raise waves.BadData(f"{path} holds no show table")
    for device in devices:
        lacking = [name for name in WANTED if name not in device]
        if lacking:
            raise waves.BadData(f"{path}: {device['name']} has no {', '.join(lacking)}")
    return devices


def size(text):
    """A drawn size given as W x L in um, such as 0.84x0.35."""
    try:
        width, length = (float(part) for part in text.lower().split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a size W x L in um: {text}") from None
    if not (width > 0 and length > 0):
        raise argparse.ArgumentTypeError(f"not a size W x L in um: {text}")
    return width * 1e-6, length * 1e-6


def sized(device, dimensions):
    width, length = dimensions
    return abs(device["w"] - width) < 1e-9 and abs(device["l"] - length) < 1e-9


def select(devices, prefix, switches, sizes=()):
    if prefix or switches:
        cut = [device["name"] for device in devices if device["cut"]]
        if cut:
            raise waves.BadData(f"device names are cut to {NAME_CUT} characters ({cut[0]}), "
                                "so --prefix and --switch need the altshow layout")
    chosen = [device for device in devices if device["name"].startswith(prefix)]
    if not chosen:
        raise waves.BadData(f"no device name starts with {prefix}")

    # an extracted netlist renumbers its devices, so its switches are known by their size
    if sizes:
        lacking = [device["name"] for device in chosen if "w" not in device or "l" not in device]
        if lacking:
            raise waves.BadData(f"{lacking[0]} has no w and l, which --switch-size needs")
    for dimensions in sizes:
        if not any(sized(device, dimensions) for device in chosen):
            width, length = dimensions
            raise waves.BadData(f"no device is {width * 1e6:g} x {length * 1e6:g} um")
    for pattern in switches:
        if not any(fnmatch.fnmatchcase(device["name"], pattern) for device in chosen):
            raise waves.BadData(f"no device matches the switch pattern {pattern}")
    for device in chosen:
        device["switch"] = (any(fnmatch.fnmatchcase(device["name"], pattern) for pattern in switches)
                            or any(sized(device, dimensions) for dimensions in sizes))
    return chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("show", nargs="?", default="show.txt", help="show output, relative to SIGNOFF_DIR")
    parser.add_argument("--prefix", default="", help="count only devices whose names start with this")
    parser.add_argument("--switch", action="append", default=[], metavar="PATTERN",
                        help="glob of switch devices, listed but not counted")
    parser.add_argument("--switch-size", action="append", default=[], type=size, metavar="WxL",
                        help="drawn size in um of switch devices, listed but not counted")
    arguments = parser.parse_args()

    try:
        folder = waves.run_folder()
        devices = select(parse(folder / arguments.show), arguments.prefix, arguments.switch,
                         arguments.switch_size)
    except waves.BadData as error:
        waves.fail(error)

    for device in devices:
        device["margin"] = abs(device["vds"]) - abs(device["vdsat"])
        device["idle"] = abs(device["id"]) <= CURRENT_FLOOR
    devices.sort(key=lambda device: (device["switch"] or device["idle"], device["margin"]))

    lines = [f"{'margin_mv':>10} {'vds_v':>11} {'vdsat_v':>11} {'id_a':>12}  device"]
    for device in devices:
        lines.append(f"{device['margin'] * 1e3:10.2f} {device['vds']:11.6g} {device['vdsat']:11.6g} "
                     f"{device['id']:12.5g}  {device['name']}" + " idle" * device["idle"]
                     + " switch" * device["switch"])
    (folder / "headroom.txt").write_text("\n".join(lines) + "\n")

    active = [device for device in devices if not device["idle"] and not device["switch"]]
    switches = [device for device in devices if device["switch"]]
    if switches:
        waves.note(f"{len(switches)} switch devices left out")
    if not active:
        waves.note(f"no margin_mv: none of {len(devices)} devices carries more than 10 nA")
        return
    worst = active[0]
    waves.figure("margin_mv", worst["margin"] * 1e3)
    waves.note(f"worst device {worst['name']} margin {worst['margin'] * 1e3:.1f} mV, "
               f"{len(active)} of {len(devices)} devices counted")


if __name__ == "__main__":
    main()
