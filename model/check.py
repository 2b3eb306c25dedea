import numpy as np

from model.lane import (BENCH_DEFAULTS, NOISE_BAND, ModelError, bandwidth, bandwidth_error_pct, block_runs, command,
                        figures, ngspice, prepared_deck, record_band_power, run_folder, show, simulate,
                        transistor_band_noise)

# 200 ns at 20 ps, so the bins lie 5 MHz apart and both band edges fall on one
NOISE_SEGMENT = 10000


def main():
    folder = run_folder()
    printed, parameters = block_runs(folder)

    # the transistors' bandwidth from the ac bench itself
    measured = figures(ngspice(folder, prepared_deck(folder, "benches/ac.sp"), "ac.log"))
    if "bw_mhz" not in measured:
        raise ModelError("the ac bench printed no bw_mhz")

    model_hz, model_ohm = bandwidth(folder, parameters)

    # noise over the band alone, the transistors' from their .noise, the model's from its record at the balance point
    transistor_na = 1e9 * transistor_band_noise(folder)
    settings = {"MODE": "noise", "I_BALANCE": parameters["I_PATH"]}
    simulate(folder, parameters, settings, noise=True, log="model_noise.log")
    record = np.loadtxt(folder / BENCH_DEFAULTS["NOISE_FILE"], ndmin=1)
    points = BENCH_DEFAULTS["NOISE_POINTS"]
    if record.size != points:
        raise ModelError(f"the model's noise record holds {record.size} points, not {points}")
    dt = 1e-9 * BENCH_DEFAULTS["DT_BENCH_NS"]
    model_na = 1e9 * np.sqrt(record_band_power(record, dt, *NOISE_BAND, NOISE_SEGMENT)) / model_ohm

    show({
        "bw_transistor_mhz": measured["bw_mhz"],
        "bw_model_mhz": model_hz / 1e6,
        "bw_error_pct": bandwidth_error_pct(model_hz, 1e6 * measured["bw_mhz"]),
        "in_rms_na": printed["in_rms_na"],
        "in_band_transistor_na": transistor_na,
        "in_band_model_na": model_na,
        "noise_error_pct": abs(100 * (model_na - transistor_na) / transistor_na),
        "model_r_f_kohm": parameters["R_F"] / 1e3,
        "model_f_n_mhz": parameters["F_N"] / 1e6,
        "model_zeta": parameters["ZETA"],
        "model_a_pa": parameters["A_PA"],
        "model_f_pa_mhz": parameters["F_PA"] / 1e6,
    })


if __name__ == "__main__":
    command(main, "model_check")
