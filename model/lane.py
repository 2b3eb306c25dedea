import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from eye.wrdata import EyeError, read_columns

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__nand2_2"]
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
F_MID = 1e6
NOISE_BAND = (1e7, 1e9)


class ModelError(Exception):
    pass


def run_folder():
    """The signoff run folder, with the corner's header and the cells written into it."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set: run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")

    (folder / "header.spice").write_text(header.read_text())
    (folder / "cells.spice").write_text(netlist.read_text())
    (folder / ".spiceinit").write_text(SPICE_INIT.format(root=ROOT))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = kit.read_text()
    cells = []
    for name in KIT_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise ModelError(f"{name} is not in {kit}")
        cells.append(found.group(0))
    (folder / "kit_cells.spice").write_text("\n\n".join(cells) + "\n")
    return folder


def figures(text):
    """Every 'name = number' line, the last one of a name winning."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def ngspice(folder, deck, log):
    """Run a deck in folder; an error line or a non-zero exit fails."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {deck}: " + (errors[0] if errors else f"exit {result.returncode}"))
    return text


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def crossing(frequency, value, target):
    """First frequency at which value falls through target, interpolated on a log scale."""
    below = np.flatnonzero(value < target)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no crossing of {target:.4g} within {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    k = below[0]
    share = (value[k - 1] - target) / (value[k - 1] - value[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def at(frequency, value, point):
    return value[int(np.argmin(np.abs(frequency - point)))]


def second_order(frequency, response):
    """Natural frequency and damping of 1 / (1 + 2 zeta s / w_n + (s / w_n)^2) closest to response
    from 10 MHz to its -6 dB point, by the complex logarithm of their ratio."""
    band = (frequency >= 1e7) & (frequency <= crossing(frequency, np.abs(response), 0.5))
    s = 2j * np.pi * frequency[band]
    measured = np.log(response[band])
    best = None
    f_n, zeta = crossing(frequency, np.abs(response), 1 / np.sqrt(2)), 0.7
    for width in (0.5, 0.1, 0.02, 0.004):
        grid_f = f_n * (1 + width * np.linspace(-1, 1, 41))
        grid_zeta = zeta * (1 + width * np.linspace(-1, 1, 41))
        for candidate_f in grid_f:
            w_n = 2 * np.pi * candidate_f
            model = -np.log(1 + np.outer(grid_zeta, 2 * s / w_n) + (s / w_n) ** 2)
            error = np.sum(np.abs(model - measured) ** 2, axis=1)
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (error[index], candidate_f, grid_zeta[index])
        f_n, zeta = best[1], best[2]
    return float(f_n), float(zeta)


def prepared_deck(folder, bench):
    """A project deck with the lane's cells taken from the run folder, as signoff runs it."""
    lane = (ROOT / "spice/dhow_lane.spice").read_text()
    lane = "\n".join(line for line in lane.splitlines() if not line.lower().startswith(".include"))
    lines = (ROOT / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".include spice/dhow_lane.spice":
            body.append(lane)
        else:
            body.append(line)
    text = "\n".join([lines[0], ".include header.spice", ".include cells.spice", ".include kit_cells.spice", *body]) + "\n"
    name = Path(bench).name
    (folder / name).write_text(text)
    return name


def nodesets(folder):
    """Every node's voltage at the lane's first operating point, as .nodeset lines. The same header
    gives the same seed, and so the same draw; an operating point of the lane from scratch takes
    a few hundred iterations, from these a few dozen."""
    deck = ROOT / "benches/model_nodeset.sp"
    (folder / deck.name).write_text(deck.read_text())
    ngspice(folder, deck.name, "model_nodeset.log")
    lines = (folder / "nodeset.raw").read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        values = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise ModelError("nodeset.raw holds no operating point") from None
    names = [line.split()[1] for line in lines[start:values] if line.strip()]
    numbers = " ".join(lines[values + 1:]).split()
    voltages = [float(number) for number in numbers[1:]] if len(numbers) == len(names) + 1 else None
    if voltages is None:
        raise ModelError("nodeset.raw: values do not match the variables")
    settings = [f"{name}={value:.9g}" for name, value in zip(names, voltages)
                if name.startswith("v(") and "#" not in name]
    text = "\n".join(".nodeset " + " ".join(settings[first:first + 6]) for first in range(0, len(settings), 6))
    (folder / "nodeset.spice").write_text(text + "\n")


def block_runs(folder, offset=None):
    """Printed figures and fitted model parameters of this corner and mismatch draw. Without
    offset, the search, the offset after it and the comparator's bisection are left out; by
    default they run only in a mismatch sample, since at a corner without one the comparator,
    a symmetric schematic, has no offset."""
    if offset is None:
        offset = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    nodesets(folder)
    deck = ROOT / "benches/model_blocks.sp"
    text = deck.read_text()
    switch = "set offset_figures = 1"
    if switch not in text:
        raise ModelError(f"{deck.name} has no line '{switch}'")
    if not offset:
        text = text.replace(switch, "set offset_figures = 0")
    (folder / deck.name).write_text(text)
    printed = figures(ngspice(folder, deck.name, "model_blocks.log"))
    needed = ["path_pa_ua", "path_la1_ua", "path_la3_ua", "offset_before_ua"]
    if offset:
        needed += ["comp_offset_mv", "code_dc", "offset_after_dc_ua"]
    else:
        needed += ["in_rms_na"]
    needed += [f"dac_bit{bit}_ua" for bit in range(6)] + ["dac_half_ua"]
    needed += [f"swing_{side}_la{stage}" for side in ("high", "low") for stage in (1, 2, 3)]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise ModelError("model_blocks.sp did not print " + " ".join(missing))
    return printed, fit(folder, printed)


def fit(folder, printed):
    parameters = {}
    path = read_columns(folder / "ac_path.txt")
    frequency = path["frequency"]
    tia = complex_column(path, "tia")
    reference = complex_column(path, "ref")
    post = complex_column(path, "pa")

    # tia: R_F at midband, then the second-order section closest to the response up to its -6 dB point
    mid = at(frequency, tia, F_MID)
    parameters["R_F"] = abs(mid)
    parameters["F_N"], parameters["ZETA"] = second_order(frequency, tia / mid)

    # post amplifier on the difference of the tia and the reference: gain and its -3 dB pole
    gain = np.abs(post / (tia - reference))
    parameters["A_PA"] = float(at(frequency, gain, F_MID))
    parameters["F_PA"] = crossing(frequency, gain, parameters["A_PA"] / np.sqrt(2))

    # reference filter from the dummy's own input, and the main output's share on it above its corner
    dummy = read_columns(folder / "ac_reference.txt")
    filtered = np.abs(complex_column(dummy, "ref") / complex_column(dummy, "dummy"))
    f_ref = crossing(dummy["frequency"], filtered, filtered[0] / np.sqrt(2))
    parameters["TAU_REF"] = 1 / (2 * np.pi * f_ref)
    probe = 6 * f_ref
    share = float(np.interp(np.log(probe), np.log(frequency), np.abs(reference / tia)))
    parameters["COUPLING_REF"] = share * np.hypot(1, probe / f_ref) / (probe / f_ref)

    # limiter stages about their threshold, and the comparator's two rc sections
    limiter = read_columns(folder / "ac_limiter.txt")
    frequency = limiter["frequency"]
    stages = [complex_column(limiter, f"stage{stage}") for stage in range(4)]
    for stage in (1, 2, 3):
        transfer = np.abs(stages[stage] / stages[stage - 1])
        parameters[f"A_LA{stage}"] = float(transfer[0])
        parameters[f"F_LA{stage}"] = crossing(frequency, transfer, transfer[0] / np.sqrt(2))
        high = printed[f"swing_high_la{stage}"]
        low = printed[f"swing_low_la{stage}"]
        parameters[f"V_LA{stage}"] = (high - low) / 2
    filtered = complex_column(limiter, "filter") / stages[1]
    omega = 2 * np.pi * frequency
    band = (np.abs(filtered) > 0.05) & (np.abs(filtered) < 0.95)
    if band.sum() < 3:
        raise ModelError("the comparator's filter has too few points in its band")
    inverse = 1 / filtered[band]
    first = float(np.sum(inverse.imag * omega[band]) / np.sum(omega[band] ** 2))
    second = float(np.sum((1 - inverse.real) * omega[band] ** 2) / np.sum(omega[band] ** 4))
    root = first ** 2 - 4 * second
    if second <= 0 or root < 0:
        raise ModelError("the comparator's filter is not two real poles")
    parameters["TAU_CMP1"] = (first + np.sqrt(root)) / 2
    parameters["TAU_CMP2"] = (first - np.sqrt(root)) / 2

    # thresholds at code 0: the balance current, then stage offsets that put each threshold where it was found
    transimpedance = parameters["R_F"] * parameters["A_PA"]
    i_pa = 1e-6 * printed["path_pa_ua"]
    i_la1 = 1e-6 * printed["path_la1_ua"]
    i_la3 = 1e-6 * printed["path_la3_ua"]
    parameters["I_PATH"] = i_pa
    parameters["V_OS_LA1"] = -(i_la1 - i_pa) * transimpedance
    first_stage = parameters["V_LA1"] * np.tanh(
        parameters["A_LA1"] * ((i_la3 - i_pa) * transimpedance + parameters["V_OS_LA1"]) / parameters["V_LA1"])
    parameters["V_OS_LA3"] = -parameters["V_LA2"] * np.tanh(parameters["A_LA2"] * first_stage / parameters["V_LA2"])
    parameters["V_OS_CMP"] = 1e-3 * printed.get("comp_offset_mv", 0.0)

    for bit in range(6):
        parameters[f"I_BIT{bit}"] = 1e-6 * printed[f"dac_bit{bit}_ua"]
    parameters["I_HALF"] = 1e-6 * printed["dac_half_ua"]

    # input noise: onoise over the transimpedance, white plus f^2 fitted over the noise band;
    # a mismatch sample's block runs leave it out, and its model runs without noise
    if not (folder / "noise_output.txt").exists():
        parameters["S_WHITE"] = parameters["S_SLOPE"] = 0.0
        return parameters
    noise = read_columns(folder / "noise_output.txt")
    transfer = np.abs(np.interp(noise["frequency"], path["frequency"], np.abs(post)))
    density = (noise["onoise_spectrum"] / transfer) ** 2
    band = (noise["frequency"] >= NOISE_BAND[0]) & (noise["frequency"] <= NOISE_BAND[1])
    scale = np.median(density[band])
    squared = (noise["frequency"][band] / 1e9) ** 2
    basis = np.column_stack([np.ones(band.sum()), squared]) * scale / density[band, None]
    white, slope = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)[0]
    parameters["S_WHITE"] = max(float(white) * scale, 0.0)
    parameters["S_SLOPE"] = max(float(slope) * scale / 1e18, 0.0)
    return parameters


BENCH_DEFAULTS = {
    "MODE": "step", "DT_BENCH_NS": 0.02, "AVERAGE": 6e-6, "SWING": 10e-6, "I_BALANCE": 0.0,
    "STEP_A": 1e-7, "STEP_POINTS": 20000, "STEP_FILE": "model_step.txt", "NOISE_POINTS": 100000,
    "NOISE_FILE": "model_noise.txt",
    "RAMP_SPAN_A": 2e-6, "RAMP_NS": 400.0, "PHASES": 20, "PRBS_BITS": 32767, "EYE_FILE": "model_eye.txt",
}


def write_bench(folder, parameters, settings, seed, noise):
    bench = dict(BENCH_DEFAULTS, **settings)
    lane = dict(parameters, DT_NS=bench["DT_BENCH_NS"], SEED=seed)
    if not noise:
        lane.update(S_WHITE=0.0, S_SLOPE=0.0)
    overrides = ", ".join(f".{name}({value!r})" if isinstance(value, int) else f".{name}({value:.9e})"
                          for name, value in sorted(lane.items()))
    lines = [f"`define LANE_PARAMETERS {overrides}"]
    for name, value in bench.items():
        if isinstance(value, str):
            lines.append(f'localparam string {name} = "{value}";')
        elif isinstance(value, int):
            lines.append(f"localparam int {name} = {value};")
        else:
            lines.append(f"localparam real {name} = {value:.9e};")
    (folder / "lane_bench.svh").write_text("\n".join(lines) + "\n")


SOURCES = ["model/dhow_lane_bench.sv", "model/dhow_lane_model.sv", "rtl/offset_search.sv"]
KIT_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
# the kit's functional models, whose unit delays are left empty so that the gated clock keeps
# the clock's edges
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


def kit_models():
    """The standard cells' functional Verilog models, for the logic's clock gate."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    return [str(path) for path in paths]


def simulate(folder, parameters, settings, seed=1, noise=True, engine="icarus", log="model.log"):
    """Run the model's testbench; returns the printed figures and the simulation's cpu seconds."""
    write_bench(folder, parameters, settings, seed, noise)
    sources = [str(ROOT / source) for source in SOURCES] + kit_models()
    if engine == "icarus":
        build = ["iverilog", "-g2012", *KIT_DEFINES, "-I", str(folder), "-s", "dhow_lane_bench", "-o", "model.vvp",
                 *sources]
        run = ["vvp", "-n", "model.vvp"]
    elif engine == "verilator":
        # The search's registers stand still on their gated clock while the reset is low, so only
        # the reset's falling edge sets them. Verilator starts its signals at 0 without that edge
        # unless told to trigger one, as Icarus does from x.
        build = ["verilator", "--binary", "--timing", "--x-initial-edge", "-O3", "-Wno-fatal", "-Wno-lint",
                 "-Wno-style", *KIT_DEFINES,
                 "--top-module", "dhow_lane_bench", "-I" + str(folder), "--Mdir", "model_obj", "-o", "model", *sources]
        run = ["model_obj/model"]
    else:
        raise ModelError(f"unknown engine {engine}")

    result = subprocess.run(build, cwd=folder, capture_output=True, text=True)
    (folder / f"{log}.build").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{build[0]} failed on the model, see {log}.build")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(run, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0 or re.search(r"fatal|error", text, re.I):
        raise ModelError(f"the model's run failed, see {log}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures(text), cpu


def bandwidth(folder, parameters):
    """The model's -3 dB bandwidth from iph to the post amplifier's output, from its step response."""
    dt_ns = 0.01
    settings = {"MODE": "step", "DT_BENCH_NS": dt_ns, "I_BALANCE": parameters["I_PATH"], "STEP_POINTS": 30000}
    simulate(folder, parameters, settings, noise=False, log="model_step.log")
    step = np.loadtxt(folder / "model_step.txt")
    impulse = np.diff(step, prepend=0.0) / BENCH_DEFAULTS["STEP_A"]
    frequency = np.logspace(np.log10(F_MID), np.log10(5e9), 600)
    time = np.arange(impulse.size) * dt_ns * 1e-9
    response = np.abs(np.exp(-2j * np.pi * np.outer(frequency, time)) @ impulse)
    return crossing(frequency, response, response[0] / np.sqrt(2)), response[0]


def band_power(frequency, density, low, high):
    """Integral of a one-sided density from low to high, a power law between its points, as
    ngspice integrates its own .noise output."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ModelError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    if np.any(density <= 0):
        raise ModelError("the density is not positive throughout")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    ratio = np.log(points[1:] / points[:-1])
    power = np.log(values[1:] / values[:-1]) / ratio + 1
    share = np.where(np.abs(power) > 1e-9, np.expm1(power * ratio) / np.where(power == 0, 1, power), ratio)
    return float(np.sum(values[:-1] * points[:-1] * share))


def welch(record, dt, segment):
    """One-sided density of a sampled record by Welch's method: Hann windows of segment points,
    overlapping by half, each segment less its mean."""
    record = np.asarray(record, float)
    if record.size < segment:
        raise ModelError(f"a record of {record.size} points is shorter than one segment of {segment}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, record.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = record[start:start + segment]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * dt * total / (len(starts) * np.sum(window ** 2))
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, dt), density


def record_band_power(record, dt, low, high, segment):
    """Power of a sampled record from low to high, from its Welch density, linear between bins."""
    frequency, density = welch(record, dt, segment)
    if high > frequency[-1]:
        raise ModelError(f"{high:.3g} Hz lies above the record's Nyquist frequency")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    return float(np.trapezoid(np.interp(points, frequency, density), points))


def transistor_band_noise(folder):
    """The transistors' input noise in A rms over the noise band: the output density of the block
    runs' .noise, integrated over the band, over the midband transimpedance."""
    path = read_columns(folder / "ac_path.txt")
    transimpedance = abs(at(path["frequency"], complex_column(path, "pa"), F_MID))
    noise = read_columns(folder / "noise_output.txt")
    return np.sqrt(band_power(noise["frequency"], noise["onoise_spectrum"] ** 2, *NOISE_BAND)) / transimpedance


def bandwidth_error_pct(model_hz, transistor_hz):
    """Magnitude of the model's bandwidth error against the transistors', in percent of theirs."""
    if transistor_hz <= 0:
        raise ModelError("the transistors' bandwidth is not positive")
    return abs(100 * (model_hz - transistor_hz) / transistor_hz)


def seed():
    """The run's mismatch seed from signoff, or 1 at a corner without samples."""
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value.strip() else 1


def command(main, name):
    """Run a bench command, turning its expected failures into a message and exit status 1."""
    try:
        main()
    except (ModelError, EyeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
