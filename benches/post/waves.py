import os
import sys
from pathlib import Path

import numpy as np


class BadData(Exception):
    pass


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        raise BadData(f"SIGNOFF_DIR is not a folder: {folder!r}")
    return Path(folder)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise BadData(f"{path} is empty")

    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time" or len(set(header)) != len(header):
        raise BadData(f"{path}: the header {' '.join(header)} does not start with time or repeats a name")
    lacking = [name for name in names if name not in header]
    if lacking:
        raise BadData(f"{path} has no column {', '.join(lacking)}")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise BadData(f"{path} line {number}: {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadData(f"{path} line {number}: not a number: {' '.join(words)}") from None
    if len(rows) < 2:
        raise BadData(f"{path} holds fewer than two rows")

    table = np.array(rows)
    if not np.isfinite(table).all():
        number = lines[1 + int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])][0]
        raise BadData(f"{path} line {number}: a value is not finite")
    if not (np.diff(table[:, 0]) > 0).all():
        raise BadData(f"{path}: time does not rise on every row")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def tail_mean(time, values, span):
    start = time[-1] - span
    if time[0] > start:
        return None
    inside = time > start
    times = np.concatenate([[start], time[inside]])
    points = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2 / span)
