"""Wake of the reference from the data that wake.sp writes."""

import sys

import numpy as np

REFERENCE_TOLERANCE = 0.02
FOLLOWER_BAND = 1e-3
COLUMNS = ("vdd", "en", "out", "in", "nr", "su", "pb", "nb1")
CASES = ("sleep_long", "sleep_short", "en_ramp", "supply_ramp")


def read(path):
    data = np.loadtxt(path)
    return data[:, 0], dict(zip(COLUMNS, data[:, 1::2].T))


def last_exit(time, ok, event):
    """Seconds from event to the last moment ok was false, or None if ok is false at the end."""
    if not ok[-1]:
        return None
    off = np.nonzero(~ok & (time >= event))[0]
    return 0.0 if off.size == 0 else time[off[-1] + 1] - event


def wake(time, signals, vref, su_off):
    """Times from en's last rising crossing of VDD/2: the reference running, and out within 1 mV of in.

    The reference runs when v(nr) is within 2% of vref and su is under su_off (start-up branch off).
    """
    above = signals["en"] >= 0.5 * signals["vdd"]
    event = time[np.nonzero(~above[:-1] & above[1:])[0][-1] + 1]
    low = np.nonzero((signals["en"] <= 1e-3 * signals["vdd"]) & (time < event))[0]
    start = time[low[-1]] if low.size else event
    reference = (np.abs(signals["nr"] - vref) <= REFERENCE_TOLERANCE * vref) & (signals["su"] < su_off)
    follower = np.abs(signals["out"] - signals["in"]) <= FOLLOWER_BAND
    return event, start, last_exit(time, reference, event), last_exit(time, follower, event)


def main(folder, su_off):
    values = dict(line.split(" = ") for line in open(f"{folder}/running.txt").read().strip().split("\n"))
    vref = float(values["vref"])
    print(f"{folder}: vref {vref * 1e3:.3f} mV from the en-high operating point, su off under {su_off * 1e3:.0f} mV")
    for case in CASES:
        time, signals = read(f"{folder}/{case}.txt")
        event, start, reference, follower = wake(time, signals, vref, su_off)
        end = signals["nr"][-1]
        if reference is None:
            print(f"  {case}: reference NOT RUNNING at the end, nr {end * 1e3:.3f} mV, su {signals['su'][-1] * 1e3:.1f} mV")
            continue
        ramp = f" ({(reference + event - start) * 1e6:.3f} us from the ramp's start)" if event - start > 1e-7 else ""
        out = "never within 1 mV" if follower is None else f"{follower * 1e6:.3f} us"
        print(f"  {case}: reference running {reference * 1e6:.3f} us after en crossed VDD/2{ramp}; "
              f"out within 1 mV of in after {out}; at the end nr {(end / vref - 1) * 100:+.3f}%, su {signals['su'][-1] * 1e3:.2f} mV")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 0.05)
