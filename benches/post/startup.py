import argparse

import numpy as np

import waves

FINAL_SPAN = 1e-6
FINAL_LIMIT = 2e-6
BAND = 0.1e-6


def settling(time, iout, ramp_end):
    if not time[0] <= ramp_end <= time[-1] - FINAL_SPAN:
        return None, f"the ramp end {ramp_end:g} s is not at least 1 us before the run ends at {time[-1]:g} s"
    final = waves.tail_mean(time, iout, FINAL_SPAN)
    if abs(final) > FINAL_LIMIT:
        return None, f"iout ends at {final * 1e6:.3g} uA, beyond 2 uA of zero"

    outside = np.abs(iout - final) > BAND
    if outside[-1]:
        return None, "iout is still more than 0.1 uA from its final value at the last sample"
    if not outside.any():
        return 0.0, ""
    return max(time[outside][-1] - ramp_end, 0.0), ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-end-a", type=float, required=True, help="end of the later ramp in case a, s")
    parser.add_argument("--ramp-end-b", type=float, required=True, help="end of the later ramp in case b, s")
    arguments = parser.parse_args()

    try:
        folder = waves.run_folder()
        cases = {case: waves.read(folder / f"startup_{case}.dat", ["iout", "pwr"]) for case in "ab"}
    except waves.BadData as error:
        waves.fail(error)

    settled = {}
    for case, ramp_end in (("a", arguments.ramp_end_a), ("b", arguments.ramp_end_b)):
        wave = cases[case]
        settle, reason = settling(wave["time"], wave["iout"], ramp_end)
        if settle is None:
            waves.note(f"no settle_{case}_us: {reason}")
        else:
            settled[case] = settle
            waves.figure(f"settle_{case}_us", settle * 1e6)
    if len(settled) == 2:
        waves.figure("settle_us", max(settled.values()) * 1e6)
    else:
        waves.note("no settle_us, because a case has no settle time")

    power = waves.tail_mean(cases["a"]["time"], cases["a"]["pwr"], FINAL_SPAN)
    if power is None:
        waves.note("no power_mw: case a is shorter than 1 us")
    else:
        waves.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    main()
