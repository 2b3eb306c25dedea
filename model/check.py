from model.lane import ModelError, bandwidth, bandwidth_error_pct, block_runs, command, figures, ngspice, prepared_deck, run_folder, show, simulate


def main():
    folder = run_folder()
    printed, parameters = block_runs(folder)

    # the transistors' bandwidth from the ac bench itself
    measured = figures(ngspice(folder, prepared_deck(folder, "benches/ac.sp"), "ac.log"))
    if "bw_mhz" not in measured:
        raise ModelError("the ac bench printed no bw_mhz")

    model_hz, model_ohm = bandwidth(folder, parameters)

    # noise alone at the balance point, referred back to the input by the model's own transimpedance
    settings = {"MODE": "noise", "I_BALANCE": parameters["I_PATH"], "NOISE_POINTS": 100000}
    noise, _ = simulate(folder, parameters, settings, noise=True, log="model_noise.log")
    if "noise_rms_v" not in noise:
        raise ModelError("the model's noise run printed no noise_rms_v")
    model_noise_na = 1e9 * noise["noise_rms_v"] / model_ohm

    show({
        "bw_transistor_mhz": measured["bw_mhz"],
        "bw_model_mhz": model_hz / 1e6,
        "bw_error_pct": bandwidth_error_pct(model_hz, 1e6 * measured["bw_mhz"]),
        "in_rms_na": printed["in_rms_na"],
        "in_rms_model_na": model_noise_na,
        "noise_error_pct": abs(100 * (model_noise_na - printed["in_rms_na"]) / printed["in_rms_na"]),
        "model_r_f_kohm": parameters["R_F"] / 1e3,
        "model_f_n_mhz": parameters["F_N"] / 1e6,
        "model_zeta": parameters["ZETA"],
        "model_a_pa": parameters["A_PA"],
        "model_f_pa_mhz": parameters["F_PA"] / 1e6,
    })


if __name__ == "__main__":
    command(main, "model_check")
