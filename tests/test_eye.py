import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eye.lane_eye import EyeError, main, measure
from eye.prbs import prbs7
from eye.stimulus import light_bits, light_source

ROOT = Path(__file__).resolve().parent.parent
UI = 2e-9
START = 3.7e-6
VDD = 1.8
RAMP = 60e-12
JITTER = [0.1, -0.1, 0.04, -0.07, 0.0]


def waveform(delay, offsets=None, rise=0.0, fall=0.0, flip=None, prbs_bits=300, ramp=RAMP, step=None):
    """Breakpoints of an NRZ dout for the lane's light, with per-transition offsets and edge shifts in UI,
    or its samples every step seconds from 0 s when step is given."""
    bits = light_bits(prbs_bits)
    if flip is not None:
        bits[len(bits) - prbs_bits + flip] ^= 1
    time, level = [0.0], [VDD * bits[0]]
    transition = 0
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        shift = rise if bits[k] else fall
        if offsets is not None:
            shift += offsets[transition % len(offsets)]
        centre = k * UI + delay + shift * UI
        time += [centre - ramp / 2, centre + ramp / 2]
        level += [VDD * bits[k - 1], VDD * bits[k]]
        transition += 1
    time.append(len(bits) * UI + 20e-9)
    level.append(VDD * bits[-1])
    if step is not None:
        grid = np.arange(0.0, time[-1], step)
        return grid, np.interp(grid, time, level)
    return np.array(time), np.array(level)


def write_wrdata(path, time, dout, doutb=None):
    columns = [time, dout] + ([] if doutb is None else [doutb])
    names = ["time", "v(dout)", "v(doutb)"][:len(columns)]
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" " + "  ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


# prbs

def test_prbs7_recurrence_and_period():
    bits = prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    assert all(bits[:period] != bits[period:period + 127] for period in range(1, 127))


# known eyes

@pytest.mark.parametrize("delay", [0.7e-9, 4.0e-9, 9.5e-9])
def test_jittered_eye(delay):
    time, dout = waveform(delay, JITTER)
    assert measure(time, dout) == (254, 0, pytest.approx(0.8, abs=1e-3))


def test_clean_eye_is_one_ui():
    time, dout = waveform(3.3e-9)
    assert measure(time, dout) == (254, 0, pytest.approx(1.0, abs=1e-6))


def test_duty_cycle_distortion():
    time, dout = waveform(3.3e-9, rise=0.12, fall=-0.05)
    assert measure(time, dout) == (254, 0, pytest.approx(0.83, abs=1e-3))


def test_explicit_threshold():
    time, dout = waveform(3.3e-9, rise=0.12, fall=-0.05)
    bits, errors, eye_ui = measure(time, dout, threshold=0.9)
    assert (bits, errors) == (254, 0) and eye_ui == pytest.approx(0.83, abs=1e-3)


def test_edges_outside_compared_bits_ignored():
    inside = sum(a != b for a, b in zip(prbs7(254), prbs7(254)[1:]))
    offsets = [0.0] * 1849 + [0.0] * inside + [-0.3] * 200
    offsets[1845:1849] = [0.3] * 4
    assert measure(*waveform(9.5e-9, offsets)) == (254, 0, pytest.approx(1.0, abs=1e-6))


def test_edges_before_start_ignored():
    # training edges half a UI off the data's grid would set the edge phase and split the eye
    offsets = [0.5] * 1849 + JITTER * 100
    assert measure(*waveform(3.3e-9, offsets)) == (254, 0, pytest.approx(0.8, abs=1e-3))


def test_off_grid_samples_slow_edges():
    # 360 ps edges sampled every 37 ps; at VDD / 4 rising edges cross 90 ps early and falling ones 90 ps late
    time, dout = waveform(3.3e-9, ramp=360e-12, step=37e-12)
    assert measure(time, dout, threshold=VDD / 4) == (254, 0, pytest.approx(0.91, abs=1e-3))


def test_centre_away_from_edge_phase():
    # rising edges 0.1 UI late and one in ten 0.5 UI late: the eye spans 0.5 to 1 UI, its centre 0.2 UI past
    # half a UI after the edge phase, so a correction of the wrong sign samples before the late edges
    time, dout = waveform(3.3e-9, [0.0] * 19 + [0.4], rise=0.1)
    assert measure(time, dout) == (254, 0, pytest.approx(0.5, abs=1e-3))


# order of values

def test_shuffled_jitter_same_answer():
    offsets = list(np.random.default_rng(7).choice(JITTER, size=400))
    shuffled = list(np.random.default_rng(11).permutation(offsets))
    first = measure(*waveform(2.1e-9, offsets))
    second = measure(*waveform(2.1e-9, shuffled))
    assert first[:2] == second[:2] == (254, 0)
    assert first[2] == pytest.approx(0.8, abs=1e-3)
    assert second[2] == pytest.approx(first[2], abs=1e-9)


def test_swapped_extremes_same_answer():
    offsets = [0.0] * 2100
    offsets[1900], offsets[1940] = 0.13, -0.09
    swapped = list(offsets)
    swapped[1900], swapped[1940] = -0.09, 0.13
    first = measure(*waveform(5.2e-9, offsets))
    second = measure(*waveform(5.2e-9, swapped))
    assert first[:2] == second[:2] == (254, 0)
    assert first[2] == pytest.approx(0.78, abs=1e-3)
    assert second[2] == pytest.approx(first[2], abs=1e-9)


# errors

def test_inverted_output_fails():
    time, dout = waveform(3.3e-9)
    bits, errors, _ = measure(time, VDD - dout)
    assert bits == 254 and errors >= bits // 4


def test_flipped_bit_is_one_error():
    time, dout = waveform(3.3e-9, JITTER, flip=100)
    assert measure(time, dout) == (254, 1, pytest.approx(0.8, abs=1e-3))


def test_doutb_must_be_complement():
    time, dout = waveform(3.3e-9)
    assert measure(time, dout, VDD - dout)[1] == 0
    assert measure(time, dout, dout)[1] == 254


def test_short_record_is_not_padded():
    time, dout = waveform(3.3e-9)
    keep = time < START + 3.3e-9 + 100.2 * UI
    bits, errors, _ = measure(time[keep], dout[keep])
    assert bits == 100 and errors == 0


# command line

def test_command_prints_three_figures(tmp_path):
    write_wrdata(tmp_path / "lane_out.txt", *waveform(3.3e-9, JITTER))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "eye.lane_eye", "lane_out.txt"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["bits = 254", "errors = 0", "eye_ui = 0.8000"]


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "eye.lane_eye", str(tmp_path / "absent.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == "" and "absent.txt" in run.stderr


def bad_records(tmp_path):
    """Bad records, each with the message it must give."""
    time, dout = waveform(3.3e-9)
    good = write_wrdata(tmp_path / "good.txt", time, dout).read_text().splitlines()
    keep = time < 3e-6
    short = write_wrdata(tmp_path / "short.txt", time[keep], dout[keep]).read_text()
    flat = write_wrdata(tmp_path / "flat.txt", time, np.full(time.size, VDD)).read_text()
    yield "empty", "", "no header and data rows"
    yield "header only", good[0] + "\n", "no header and data rows"
    yield "garbled entry", "\n".join(good[:50] + [" 1.0e-09  abc"] + good[50:]) + "\n", "entry is not a number"
    yield "ragged row", "\n".join(good[:50] + [" 1.0e-09"] + good[50:]) + "\n", "1 entries, the header has 2"
    yield "no dout column", "\n".join(["time v(out)"] + good[1:]) + "\n", "header must start with time"
    yield "no header", "\n".join(good[1:]) + "\n", "header must start with time"
    # a nan where time still rises, and time running backwards with no nan
    yield "nan", "\n".join(good[:50] + [good[50].split()[0] + "  nan"] + good[51:]) + "\n", "holds nan or inf"
    yield "time backwards", "\n".join(good[:50] + [good[51], good[50]] + good[52:]) + "\n", "time runs backwards"
    yield "ends before start", short, "before the start"
    yield "cut mid row", "\n".join(good[:-1]) + "\n" + good[-1][:12], "1 entries, the header has 2"
    yield "no crossings", flat, "never crosses"


def test_bad_records_fail(tmp_path, capsys):
    for name, text, message in bad_records(tmp_path):
        path = tmp_path / "bad.txt"
        path.write_text(text)
        assert main([str(path)]) != 0, name
        out, err = capsys.readouterr()
        assert out == "" and err.startswith("lane_eye:") and message in err, name


def test_stuck_low_raises():
    time, _ = waveform(3.3e-9)
    with pytest.raises(EyeError):
        measure(time, np.zeros(time.size))


# stimulus

def pwl(text):
    body = re.search(r"^ilight 0 iph pwl\((.*)\)\s*$", text, re.M | re.S).group(1)
    tokens = body.replace("+", " ").split()
    time = [int(token.removesuffix("p")) for token in tokens[0::2]]
    level = [int(token.removesuffix("u")) for token in tokens[1::2]]
    return np.array(time), np.array(level)


def test_stimulus_file_is_current():
    text = (ROOT / "tests/cases/lane_light.spice").read_text()
    assert text.startswith("* generated by 'python3 -m eye.stimulus")
    assert "do not edit by hand" in text.splitlines()[1]
    assert text.split("\n", 1)[1] == light_source().split("\n", 1)[1]


def test_stimulus_waveform():
    time, level = pwl(light_source(prbs_bits=290))
    assert set(level) == {1, 11}
    assert np.all(np.diff(time) > 0)

    # edges of 150 ps centred on bit boundaries, flat elsewhere
    step = np.flatnonzero(np.diff(level) != 0)
    assert np.all(time[step + 1] - time[step] == 150)
    assert np.all((time[step] + 75) % 2000 == 0)
    assert np.all(np.diff(level)[np.flatnonzero(np.diff(time) != 150)] == 0)

    # bits at the bit centres
    centres = np.arange(1850 + 290) * 2000 + 1000
    bits = (np.interp(centres, time, level) == 11).astype(int).tolist()
    assert bits[:1850] == [1, 0] * 925
    assert bits[1850:] == prbs7(290)
    centre = time[step] + 75
    assert centre[centre.searchsorted(3_700_000) - 1] == 3_698_000
    assert centre[centre.searchsorted(3_700_000)] == 3_712_000
    assert time[-1] == (1850 + 290) * 2000
