from eye.q_factor import q_factor, read_samples
from model.lane import block_runs, command, run_folder, seed, show, simulate

AVERAGE = 6e-6
SWING = 1e-6
PRBS_BITS = 32767
TRAINING_BITS = 1850


def main():
    folder = run_folder()
    printed, parameters = block_runs(folder)

    # calibration on 1010 and PRBS-15 after it, both at 1 uA peak-to-peak with the input noise
    settings = {"MODE": "prbs", "DT_BENCH_NS": 0.02, "AVERAGE": AVERAGE, "SWING": SWING,
                "PRBS_BITS": PRBS_BITS, "PHASES": 20}
    result, cpu = simulate(folder, parameters, settings, seed=seed(), noise=True, engine="verilator",
                           log="model_prbs.log")
    bits, samples, _ = read_samples(folder / "model_eye.txt")
    eye = q_factor(bits, samples, lag_max=4, skip=16)

    show({
        "q": eye["q"],
        "q_lag_ui": eye["lag"],
        "q_phase_ui": eye["phase"] / samples.shape[1],
        "q_mean_one_mv": 1e3 * eye["mean_one"],
        "q_mean_zero_mv": 1e3 * eye["mean_zero"],
        "q_sigma_one_mv": 1e3 * eye["sigma_one"],
        "q_sigma_zero_mv": 1e3 * eye["sigma_zero"],
        "code_model": result["code_model"],
        "in_rms_na": printed["in_rms_na"],
        "cpu_s_per_bit": cpu / (PRBS_BITS + TRAINING_BITS),
    })


if __name__ == "__main__":
    command(main, "eye_long")
