import argparse

import numpy as np

import waves

# edge: faster than 0.2 pk-pk per 10 ns
EDGE_SLOPE = 0.2 / 10e-9
EDGE_SETTLE = 100e-9
START_SHARE = 1e-3


def edges(time, iin, pkpk):
    steep = np.abs(np.diff(iin) / np.diff(time)) > EDGE_SLOPE * pkpk
    starts, ends = time[:-1][steep], time[1:][steep] + EDGE_SETTLE
    if not len(starts):
        return np.zeros(len(time), bool), None
    last = np.searchsorted(starts, time, side="right") - 1
    near = (last >= 0) & (time <= ends[np.maximum(last, 0)])
    return near, starts[0]


def edge_runs(time, iin, pkpk):
    steep = np.flatnonzero(np.abs(np.diff(iin) / np.diff(time)) > EDGE_SLOPE * pkpk)
    if not len(steep):
        return []
    breaks = np.flatnonzero(np.diff(steep) > 1)
    firsts = np.concatenate([steep[:1], steep[breaks + 1]])
    lasts = np.concatenate([steep[breaks], steep[-1:]]) + 1
    return list(zip(firsts, lasts))


def overshoot(time, iin, iout, iref, pkpk):
    """Largest excursion of iout past iref, in the direction of iref's jump, within
    EDGE_SETTLE after each edge, in percent of that jump; None without edges."""
    worst = None
    for first, last in edge_runs(time, iin, pkpk):
        jump = iref[last] - iref[first]
        if first == 0 or jump == 0:
            continue
        baseline = iout[first - 1] - iref[first - 1]
        after = (time >= time[first]) & (time <= time[last] + EDGE_SETTLE)
        excursion = np.sign(jump) * (iout[after] - iref[after] - baseline)
        share = 100 * excursion.max() / abs(jump)
        worst = share if worst is None else max(worst, share)
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, help="window start in s (default: first non-zero iin)")
    start = parser.parse_args().start

    try:
        wave = waves.read(waves.run_folder() / "tran.dat", ["iin", "iout", "iref"])
    except waves.BadData as error:
        waves.fail(error)
    time, iin = wave["time"], wave["iin"]

    # a solver residue before the stimulus is not a start, so non-zero means 0.1 % of pk-pk here
    if start is None:
        alive = np.abs(iin) > START_SHARE * np.ptp(iin)
        if not alive.any():
            waves.note("iin is zero throughout, so no window starts")
            return
        start = time[np.flatnonzero(alive)[0]]
    window = time >= start
    if not window.any():
        waves.note(f"no sample at or after the window start {start:g} s")
        return
    pkpk = np.ptp(iin[window])
    if pkpk == 0:
        waves.note("iin is flat over the window")
        return

    # both parts are scaled by the whole window's pk-pk, so err_pct is the larger of the two
    near, first_edge = edges(time, iin, pkpk)
    counted = window & ~near
    error = np.abs(wave["iout"] - wave["iref"]) * 100 / pkpk
    square = time >= first_edge if first_edge is not None else np.zeros(len(time), bool)
    parts = [("err_pct", counted, "every sample of the window lies within 100 ns after an edge"),
             ("err_sine_pct", counted & ~square, "the window holds no sine part before the first edge"),
             ("err_square_pct", counted & square, "the window holds no square part clear of its edges")]
    for name, chosen, absent in parts:
        if chosen.any():
            waves.figure(name, error[chosen].max())
        else:
            waves.note(f"no {name}: {absent}")

    peak = overshoot(time[window], iin[window], wave["iout"][window], wave["iref"][window], pkpk)
    if peak is None:
        waves.note("no overshoot_pct: the window holds no edge")
    else:
        waves.figure("overshoot_pct", peak)


if __name__ == "__main__":
    main()
