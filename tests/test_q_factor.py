import re

import numpy as np
import pytest

from eye.lane_eye import EyeError
from eye.q_factor import main, q_factor, read_samples

BITS = 4000
PHASES = 8
LAG = 2
PHASE = 5
MEAN_ONE, MEAN_ZERO = 0.070, -0.070
SIGMA_ONE, SIGMA_ZERO = 0.010, 0.008
Q = (MEAN_ONE - MEAN_ZERO) / (SIGMA_ONE + SIGMA_ZERO)


def eye(seed=1, bits=BITS, sigma_one=SIGMA_ONE, sigma_zero=SIGMA_ZERO):
    """Random bits and samples with the levels at LAG and PHASE, half their separation at the other phases.

    At the other lags the samples follow bits independent of the ones they are grouped by, so only noise shows.
    """
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 2, bits)
    shape = np.full(PHASES, 0.5)
    shape[PHASE] = 1.0
    centre = np.where(sent, MEAN_ONE, MEAN_ZERO)[:bits - LAG, None]
    spread = np.where(sent, sigma_one, sigma_zero)[:bits - LAG, None]
    samples = SIGMA_ZERO * rng.standard_normal((bits, PHASES))
    samples[LAG:] = centre * shape + spread * samples[LAG:] / SIGMA_ZERO
    return sent, samples


def write_eye(path, bits, samples, header=None):
    if header is None:
        header = f"# ui_ps 2000 phases {samples.shape[1]} bits {bits.size}"
    lines = [header] + [f"{bit} " + " ".join(f"{value:.6f}" for value in row) for bit, row in zip(bits, samples)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


# known answers

@pytest.mark.parametrize("polarity", [1, -1])
def test_q_at_placed_lag_and_phase(polarity):
    bits, samples = eye()
    result = q_factor(bits, polarity * samples)
    assert result["q"] == pytest.approx(Q, rel=0.03)
    assert (result["lag"], result["phase"]) == (LAG, PHASE)
    assert result["mean_one"] == pytest.approx(polarity * MEAN_ONE, abs=1e-3)
    assert result["mean_zero"] == pytest.approx(polarity * MEAN_ZERO, abs=1e-3)
    assert result["sigma_one"] == pytest.approx(SIGMA_ONE, rel=0.05)
    assert result["sigma_zero"] == pytest.approx(SIGMA_ZERO, rel=0.05)


def test_inverted_polarity_same_q():
    bits, samples = eye()
    upright, inverted = q_factor(bits, samples), q_factor(bits, -samples)
    assert inverted["q"] == pytest.approx(upright["q"], rel=1e-12)
    assert (inverted["lag"], inverted["phase"]) == (upright["lag"], upright["phase"])
    assert inverted["mean_one"] < inverted["mean_zero"]


def test_lag_outside_search_finds_no_eye():
    bits, samples = eye()
    assert q_factor(bits, samples, lag_max=LAG - 1)["q"] < 0.5


def test_too_few_of_a_level_fails():
    bits, samples = eye(bits=150)
    with pytest.raises(EyeError, match="at least 100"):
        q_factor(bits, samples)


def test_noiseless_eye_fails():
    bits, samples = eye(sigma_one=0.0, sigma_zero=0.0)
    with pytest.raises(EyeError, match="zero sigma"):
        q_factor(bits, samples, lag_max=LAG)


# command

def test_command_prints_figures(tmp_path, capsys):
    bits, samples = eye()
    path = write_eye(tmp_path / "eye.txt", bits, samples, f"# bits {BITS} phases {PHASES} ui_ps 2000")
    assert main([str(path), "--skip", "10"]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert re.fullmatch(r"(\w+ = -?[0-9.]+\n){7}", out)
    values = figures(out)
    assert list(values) == ["q", "q_lag_ui", "q_phase_ui", "q_mean_one_mv", "q_mean_zero_mv",
                            "q_sigma_one_mv", "q_sigma_zero_mv"]
    assert float(values["q"]) == pytest.approx(Q, rel=0.03)
    assert values["q_lag_ui"] == str(LAG)
    assert float(values["q_phase_ui"]) == PHASE / PHASES
    assert float(values["q_mean_one_mv"]) == pytest.approx(1e3 * MEAN_ONE, abs=1)
    assert float(values["q_mean_zero_mv"]) == pytest.approx(1e3 * MEAN_ZERO, abs=1)
    assert float(values["q_sigma_one_mv"]) == pytest.approx(1e3 * SIGMA_ONE, rel=0.05)
    assert float(values["q_sigma_zero_mv"]) == pytest.approx(1e3 * SIGMA_ZERO, rel=0.05)


def test_read_back_matches_written(tmp_path):
    bits, samples = eye(bits=50)
    read_bits, read_samples_, ui_ps = read_samples(write_eye(tmp_path / "eye.txt", bits, samples))
    assert ui_ps == 2000
    assert np.array_equal(read_bits, bits)
    assert np.allclose(read_samples_, samples, atol=5e-7, rtol=0)


# garbled input

GOOD = ["# ui_ps 2000 phases 3 bits 4", "1 0.07 0.07 0.07", "0 -0.07 -0.07 -0.07",
        "1 0.07 0.06 0.07", "0 -0.07 -0.06 -0.07"]

GARBLED = {
    "non-number entry": GOOD[:2] + ["0 -0.07 x -0.07"] + GOOD[3:],
    "wrong entry count": GOOD[:2] + ["0 -0.07 -0.07"] + GOOD[3:],
    "bit of 2": GOOD[:2] + ["2 -0.07 -0.07 -0.07"] + GOOD[3:],
    "short file": GOOD[:-1],
    "long file": GOOD + GOOD[1:2],
    "nan": GOOD[:2] + ["0 -0.07 nan -0.07"] + GOOD[3:],
    "inf": GOOD[:2] + ["0 -0.07 -inf -0.07"] + GOOD[3:],
    "no header": GOOD[1:],
    "header without bits": ["# ui_ps 2000 phases 3"] + GOOD[1:],
    "header value not an integer": ["# ui_ps 2000 phases 3.5 bits 4"] + GOOD[1:],
    "empty": [],
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_raises(tmp_path, name):
    path = tmp_path / "eye.txt"
    path.write_text("\n".join(GARBLED[name]) + "\n")
    with pytest.raises(EyeError):
        read_samples(path)


def test_command_fails_on_garbled_input(tmp_path, capsys):
    path = tmp_path / "eye.txt"
    path.write_text("\n".join(GARBLED["bit of 2"]) + "\n")
    assert main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("q_factor: ") and "not 0 or 1" in err


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().err.startswith("q_factor: ")
