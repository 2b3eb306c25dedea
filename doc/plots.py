import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

# the eye readers are modules of the project root, which is not on the path of a script in doc/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eye.lane_eye import crossings, eye_centre, measure, read_wrdata
from eye.q_factor import q_factor, read_samples
from eye.wrdata import EyeError, read_columns

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
OFFSET_LIMIT_UA = 0.6
START = 3.7e-6
UI = 2e-9
BITS = 254
LATENCY_MAX = 10e-9
EYE_TRACES = 3000
EYE_SKIP = 16


class PlotError(Exception):
    pass


def bench_folder(specs, bench):
    """The bench's folder in the first spec folder that holds it."""
    for spec in specs:
        if (spec / bench).is_dir():
            return spec / bench
    raise PlotError(f"no {bench}/ in {' '.join(str(spec) for spec in specs)}")


def runs(folder, samples=False):
    """Run folders of a bench, corners in the usual order, with or without the mismatch samples."""
    found = []
    for path in sorted(folder.iterdir()):
        if path.is_dir() and ("_sample_" in path.name) == samples:
            found.append(path)
        elif path.is_dir():
            print(f"left out {path}, {'not ' if samples else ''}a mismatch sample")
    if not found:
        raise PlotError(f"{folder}: no run folders")

    def key(path):
        corner = path.name.split("_sample_")[0]
        number = int(path.name.split("_sample_")[1]) if samples else 0
        rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
        return rank, corner, number

    found.sort(key=key)
    for path in found:
        print(f"read {path}")
    return found


def curve(path, name):
    columns = read_columns(path)
    if "frequency" not in columns or name not in columns:
        raise PlotError(f"{path}: needs columns frequency and {name}, found {' '.join(columns)}")
    return columns["frequency"], columns[name]


def save(figure, path):
    # 64 colours keep the eyes' thousands of faint traces well under 80 kB
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(64, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def transimpedance(specs, out):
    figure, axes = plt.subplots(figsize=(8, 5))
    for run in runs(bench_folder(specs, "ac")):
        frequency, zt = curve(run / "ac_curve.txt", "zt")
        axes.semilogx(frequency, 20 * np.log10(zt), label=run.name)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential transimpedance (dBohm)")
    axes.set_title("Transimpedance, photodiode current to post-amplifier output, code 24")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="corner")
    save(figure, out / "transimpedance.png")


def input_noise(specs, out):
    figure, axes = plt.subplots(figsize=(8, 5))
    for run in runs(bench_folder(specs, "noise")):
        frequency, density = curve(run / "noise_density.txt", "inoise_spectrum")
        axes.loglog(frequency, 1e12 * density, label=run.name)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise density (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise current density, 6 uA average photocurrent")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="corner")
    save(figure, out / "input_noise.png")


def eye_lane(specs, out):
    run = bench_folder(specs, "lane") / "tt"
    print(f"read {run}")
    columns = read_wrdata(run / "lane_out.txt")
    time, dout = columns["time"], columns["v(dout)"]
    threshold = 0.5 * dout.max()
    count, errors, eye_ui = measure(time, dout, columns.get("v(doutb)"), START, UI, BITS, threshold, LATENCY_MAX)

    # every compared bit centred in its own 2 UI window
    centre, shift, _ = eye_centre(time, dout, threshold, START, UI, BITS, LATENCY_MAX)
    first = centre + shift * UI
    grid = np.linspace(-UI, UI, 401)
    traces = np.array([np.interp(first + bit * UI + grid, time, dout) for bit in range(count)])

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(grid / UI, traces.T, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(threshold, color="gray", linewidth=0.8, linestyle=":", label=f"threshold {threshold:.2f} V")
    axes.plot([-eye_ui / 2, eye_ui / 2], [threshold, threshold], color="tab:red", linewidth=3,
              label=f"eye opening {eye_ui:.4f} UI")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the eye centre (UI, 2 ns)")
    axes.set_ylabel("v(dout) (V)")
    axes.set_title(f"Lane output eye at tt, PRBS-7, {count} bits compared, {errors} errors")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center", bbox_to_anchor=(0.5, 0.7))
    save(figure, out / "eye_lane_tt.png")


def eye_model(specs, out):
    run = bench_folder(specs, "eye_long") / "tt"
    print(f"read {run}")
    bits, samples, _ = read_samples(run / "model_eye.txt")
    best = q_factor(bits, samples, lag_max=4, skip=EYE_SKIP)

    # samples joined bit after bit, 2 UI around the point of the largest Q of each bit sent
    phases = samples.shape[1]
    record = samples.ravel()
    sent = np.arange(EYE_SKIP + 1, min(bits.size - best["lag"] - 2, EYE_SKIP + 1 + EYE_TRACES))
    window = np.arange(-phases, phases + 1)
    first = (sent + best["lag"]) * phases + best["phase"]
    traces = record[first[:, None] + window]

    # the largest Q lies late in the bit, so the window is moved to the eye's centre, half a UI
    # after the mean crossing of the edges into the bit, rising and falling alike
    threshold = 0.5 * (best["mean_one"] + best["mean_zero"])
    entries = []
    for level in (0, 1):
        edge = traces[(bits[sent - 1] != level) & (bits[sent] == level), :phases + 1].mean(axis=0)
        found = crossings(window[:phases + 1] / phases, edge, threshold)
        if found.size != 1:
            raise PlotError(f"{run}: the mean {'rising' if level else 'falling'} edge crosses {found.size} times")
        entries.append(found[0])
    move = int(round((np.mean(entries) + 0.5) * phases))
    traces = 1e3 * record[(first + move)[:, None] + window]

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(window / phases, traces.T, color="tab:blue", alpha=0.03, linewidth=0.8)
    for name, color in (("one", "tab:red"), ("zero", "tab:green")):
        mean, sigma = 1e3 * best[f"mean_{name}"], 1e3 * best[f"sigma_{name}"]
        axes.errorbar(-move / phases, mean, yerr=sigma, color=color, marker="o", capsize=4,
                      label=f"{name}s {mean:.1f} mV, sigma {sigma:.2f} mV")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the eye centre (UI, 2 ns)")
    axes.set_ylabel("post-amplifier differential output (mV)")
    axes.set_title(f"Lane model eye at tt, PRBS-15 at 1 uA pp with noise, {sent.size} bits, Q = {best['q']:.2f}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center", title="at the largest Q", fontsize="small")
    save(figure, out / "eye_model_tt.png")


def printed(run, name):
    """A figure that a run printed once, from its log."""
    logs = [run / log for log in ("run.log", "command.log") if (run / log).is_file()]
    if not logs:
        raise PlotError(f"{run}: no run.log or command.log")
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", logs[0].read_text(), re.M)
    if len(values) != 1:
        raise PlotError(f"{logs[0]}: {name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{logs[0]}: {name} = {values[0]} is not a number") from None


def offset(specs, out):
    corners = {}
    for run in runs(bench_folder(specs, "offset"), samples=True):
        pair = printed(run, "offset_before_ua"), printed(run, "offset_after_ua")
        corners.setdefault(run.name.split("_sample_")[0], []).append(pair)

    figure, axes = plt.subplots(figsize=(8, 5))
    for index, (corner, pairs) in enumerate(corners.items()):
        before, after = np.array(pairs).T
        for one, other in pairs:
            axes.plot([index - 0.15, index + 0.15], [one, other], color="gray", alpha=0.4, linewidth=0.8)
        axes.plot(np.full(len(pairs), index - 0.15), before, "o", color="tab:orange",
                  label="before calibration" if index == 0 else None)
        axes.plot(np.full(len(pairs), index + 0.15), after, "o", color="tab:blue",
                  label="after calibration" if index == 0 else None)
    axes.axhline(OFFSET_LIMIT_UA, color="tab:red", linestyle="--", label=f"limit after calibration {OFFSET_LIMIT_UA} uA")
    axes.set_xticks(range(len(corners)), [f"{corner}\n{len(pairs)} samples" for corner, pairs in corners.items()])
    axes.set_xlim(-0.6, len(corners) - 0.4)
    highest = max(OFFSET_LIMIT_UA, *(max(pair) for pairs in corners.values() for pair in pairs))
    axes.set_ylim(0, 1.25 * highest)
    axes.set_ylabel("input offset magnitude (uA)")
    axes.set_title("Input offset before and after calibration, mismatch samples")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="upper center", ncol=3)
    save(figure, out / "offset.png")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Datasheet plots from signoff run folders.",
        epilog="Each bench is taken from the first SPEC_FOLDER that holds it.",
    )
    parser.add_argument("specs", nargs="+", type=Path, metavar="SPEC_FOLDER", help="spec folder of a signoff run")
    parser.add_argument("out", type=Path, metavar="OUT_FOLDER", help="folder for the PNG files")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (transimpedance, input_noise, eye_lane, eye_model, offset):
            plot(args.specs, args.out)
    except (PlotError, EyeError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
