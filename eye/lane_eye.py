import argparse
import os
import sys

import numpy as np

from eye.prbs import prbs7
from eye.wrdata import EyeError, read_columns


def read_wrdata(path):
    """The lane bench's record: time first, v(dout) among the columns, time never running back."""
    columns = read_columns(path)
    names = list(columns)
    if names[0] != "time" or "v(dout)" not in names:
        raise EyeError(f"{path}: header must start with time and hold v(dout), found {' '.join(names)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise EyeError(f"{path}: time runs backwards")
    return columns


def crossings(time, voltage, threshold):
    """Times at which voltage crosses threshold, interpolated linearly between points."""
    above = voltage > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, voltage, threshold, first, ui):
    """Logic levels at first, first + ui, ... up to the end of the record."""
    count = int(np.floor((time[-1] - first) / ui)) + 1
    instants = first + ui * np.arange(max(count, 0))
    return np.interp(instants, time, voltage) > threshold


def eye_centre(time, dout, threshold, start=3.7e-6, ui=2e-9, bits=254, latency_max=10e-9):
    """Centre of the eye in the first bit's slot, the lane delay in whole bits and the horizontal
    eye opening (UI) of dout against PRBS-7 sent from start."""
    if time[-1] <= start:
        raise EyeError(f"record ends at {time[-1]:.4g} s, before the start at {start:.4g} s")

    edges = crossings(time, dout, threshold)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise EyeError(f"dout never crosses {threshold:.4g} V after {start:.4g} s")

    # edge phase on the bit grid
    angle = 2 * np.pi * (edges - start) / ui
    phase = ui * np.angle(np.exp(1j * angle).sum()) / (2 * np.pi)

    # lane delay in whole bits
    shifts = int(np.ceil(latency_max / ui)) + 1
    expected = np.array(prbs7(bits), dtype=bool)
    received = sample(time, dout, threshold, start + phase + ui / 2, ui)
    length = min(bits, received.size - shifts + 1)
    if length < 1:
        raise EyeError("record too short to find the lane delay")
    mismatches = [np.count_nonzero(received[shift:shift + length] != expected[:length]) for shift in range(shifts)]
    shift = int(np.argmin(mismatches))
    count = min(bits, received.size - shift)

    # crossing spread between the compared bits
    low = start + phase + (shift + 0.5) * ui
    high = start + phase + (shift + count - 0.5) * ui
    inside = edges[(edges >= low) & (edges < high)]
    if inside.size == 0:
        raise EyeError("no crossings between the compared bits")
    offset = (inside - start - phase + ui / 2) % ui - ui / 2
    eye_ui = 1 - (offset.max() - offset.min()) / ui
    return start + phase + (offset.max() + offset.min()) / 2 + ui / 2, shift, float(eye_ui)


def measure(time, dout, doutb=None, start=3.7e-6, ui=2e-9, bits=254, threshold=None, latency_max=10e-9):
    """Bits compared, errors and horizontal eye opening (UI) of dout against PRBS-7 sent from start."""
    if threshold is None:
        threshold = 0.5 * dout.max()
        if threshold <= 0:
            raise EyeError("dout never rises above 0 V")
    centre, shift, eye_ui = eye_centre(time, dout, threshold, start, ui, bits, latency_max)

    # errors at the eye centre
    expected = np.array(prbs7(bits), dtype=bool)
    received = sample(time, dout, threshold, centre, ui)[shift:shift + bits]
    count = received.size
    if count == 0:
        raise EyeError("record ends before the first compared bit")
    wrong = received != expected[:count]
    if doutb is not None:
        complement = sample(time, doutb, threshold, centre, ui)[shift:shift + count]
        wrong |= complement == received
    return count, int(np.count_nonzero(wrong)), eye_ui


def run_path(path):
    """A relative path taken in $SIGNOFF_DIR when that is set."""
    if "SIGNOFF_DIR" in os.environ and not os.path.isabs(path):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m eye.lane_eye",
        description="Bit errors and horizontal eye of the lane output against PRBS-7.",
        epilog="A relative FILE is taken in $SIGNOFF_DIR when that is set.",
    )
    parser.add_argument("file", help="wrdata file with time, v(dout) and optionally v(doutb)")
    parser.add_argument("--start", type=float, default=3.7e-6, help="first PRBS bit at the light source, s")
    parser.add_argument("--ui", type=float, default=2e-9, help="unit interval, s")
    parser.add_argument("--bits", type=int, default=254, help="bits to compare")
    parser.add_argument("--threshold", type=float, help="decision level, V (default half the largest dout)")
    parser.add_argument("--latency-max", type=float, default=10e-9, help="upper bound of the lane delay, s")
    args = parser.parse_args(argv)
    if args.ui <= 0 or args.bits < 1 or args.latency_max < 0:
        parser.error("--ui and --bits must be positive and --latency-max not negative")

    try:
        columns = read_wrdata(run_path(args.file))
        bits, errors, eye_ui = measure(
            columns["time"], columns["v(dout)"], columns.get("v(doutb)"),
            args.start, args.ui, args.bits, args.threshold, args.latency_max,
        )
    except (EyeError, OSError) as error:
        print(f"lane_eye: {error}", file=sys.stderr)
        return 1

    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"eye_ui = {eye_ui:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
