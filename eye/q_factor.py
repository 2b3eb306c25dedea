import argparse
import sys

import numpy as np

from eye.lane_eye import EyeError, run_path

HEADER_KEYS = ("ui_ps", "phases", "bits")
LEVEL_MIN = 100


def read_header(path, number, line):
    """ui_ps, phases and bits from a header line '# ui_ps 2000 phases 20 bits 32767', keys in any order."""
    if not line.startswith("#"):
        raise EyeError(f"{path}:{number}: no header, expected '# ui_ps N phases N bits N'")
    fields = line[1:].split()
    if len(fields) % 2:
        raise EyeError(f"{path}:{number}: header must hold key and value pairs")
    header = {}
    for key, value in zip(fields[::2], fields[1::2]):
        if key not in HEADER_KEYS:
            raise EyeError(f"{path}:{number}: unknown header key {key}")
        if key in header:
            raise EyeError(f"{path}:{number}: header key {key} given twice")
        try:
            header[key] = int(value)
        except ValueError:
            raise EyeError(f"{path}:{number}: header {key} is not an integer") from None
        if header[key] < 1:
            raise EyeError(f"{path}:{number}: header {key} must be positive")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise EyeError(f"{path}:{number}: header lacks {' '.join(missing)}")
    return header["ui_ps"], header["phases"], header["bits"]


def read_samples(path):
    """Bits sent, eye samples (bits x phases, V) and unit interval (ps) of an eye sample file."""
    try:
        with open(path) as stream:
            lines = [(number, line) for number, line in enumerate(stream, 1) if line.strip()]
    except UnicodeDecodeError:
        raise EyeError(f"{path}: not a text file") from None
    if not lines:
        raise EyeError(f"{path}: empty file")
    ui_ps, phases, count = read_header(path, *lines[0])

    rows = lines[1:]
    if len(rows) != count:
        raise EyeError(f"{path}: {len(rows)} sample lines, the header gives bits {count}")
    bits = np.empty(count, dtype=int)
    samples = np.empty((count, phases))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != phases + 1:
            raise EyeError(f"{path}:{number}: {len(fields)} entries, expected a bit and {phases} samples")
        if fields[0] not in ("0", "1"):
            raise EyeError(f"{path}:{number}: bit {fields[0]} is not 0 or 1")
        bits[row] = int(fields[0])
        try:
            samples[row] = [float(field) for field in fields[1:]]
        except ValueError:
            raise EyeError(f"{path}:{number}: entry is not a number") from None
    if not np.isfinite(samples).all():
        raise EyeError(f"{path}: holds nan or inf")
    return bits, samples, ui_ps


def level(values):
    """Mean and population sigma per phase of the rows of values; exactly zero sigma for a constant phase."""
    sigma = values.std(axis=0)
    sigma[np.ptp(values, axis=0) == 0] = 0.0
    return values.mean(axis=0), sigma


def q_factor(bits, samples, lag_max=4, skip=0):
    """Largest Q = |mean_one - mean_zero| / (sigma_one + sigma_zero) over lag and phase, with its levels (V)."""
    bits = np.asarray(bits)
    samples = np.asarray(samples, dtype=float)
    if lag_max < 0 or skip < 0:
        raise ValueError("lag_max and skip must not be negative")
    if bits.ndim != 1 or samples.ndim != 2 or samples.shape[0] != bits.size:
        raise EyeError(f"{bits.size} bits do not match samples of shape {samples.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be 0 or 1")

    best = None
    count = bits.size
    for lag in range(lag_max + 1):
        # bit k against the samples of line k + lag, for every k from skip with such a line
        sent = bits[skip:count - lag] == 1
        values = samples[skip + lag:]
        ones, zeros = np.count_nonzero(sent), np.count_nonzero(~sent)
        if min(ones, zeros) < LEVEL_MIN:
            raise EyeError(f"lag {lag}: {ones} ones and {zeros} zeros, at least {LEVEL_MIN} of each needed")
        mean_one, sigma_one = level(values[sent])
        mean_zero, sigma_zero = level(values[~sent])
        spread = sigma_one + sigma_zero
        flat = np.flatnonzero(spread == 0)
        if flat.size:
            raise EyeError(f"lag {lag} phase {flat[0]}: both levels have zero sigma, Q is undefined")
        q = np.abs(mean_one - mean_zero) / spread
        phase = int(np.argmax(q))
        # the smallest lag, then the smallest phase, wins a tie
        if best is None or q[phase] > best["q"]:
            best = {
                "q": float(q[phase]), "lag": lag, "phase": phase,
                "mean_one": float(mean_one[phase]), "mean_zero": float(mean_zero[phase]),
                "sigma_one": float(sigma_one[phase]), "sigma_zero": float(sigma_zero[phase]),
            }
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m eye.q_factor",
        description="Q-factor of the lane eye from the model's eye sample file.",
        epilog="A relative FILE is taken in $SIGNOFF_DIR when that is set.",
    )
    parser.add_argument("file", help="eye sample file: '# ui_ps N phases N bits N', then a bit and its samples a line")
    parser.add_argument("--skip", type=int, default=0, help="bits left out at the start")
    parser.add_argument("--lag-max", type=int, default=4, help="largest lane latency tried, UI")
    args = parser.parse_args(argv)
    if args.skip < 0 or args.lag_max < 0:
        parser.error("--skip and --lag-max must not be negative")

    try:
        bits, samples, _ = read_samples(run_path(args.file))
        result = q_factor(bits, samples, args.lag_max, args.skip)
    except (EyeError, OSError) as error:
        print(f"q_factor: {error}", file=sys.stderr)
        return 1

    print(f"q = {result['q']:.4f}")
    print(f"q_lag_ui = {result['lag']}")
    print(f"q_phase_ui = {result['phase'] / samples.shape[1]:.4f}")
    print(f"q_mean_one_mv = {1e3 * result['mean_one']:.3f}")
    print(f"q_mean_zero_mv = {1e3 * result['mean_zero']:.3f}")
    print(f"q_sigma_one_mv = {1e3 * result['sigma_one']:.3f}")
    print(f"q_sigma_zero_mv = {1e3 * result['sigma_zero']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
