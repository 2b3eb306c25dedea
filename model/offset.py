from model.lane import ModelError, block_runs, command, run_folder, show, simulate

AVERAGE = 6e-6


def main():
    folder = run_folder()
    printed, parameters = block_runs(folder, offset=True)

    # the model's search on 1010 at 1 and 11 uA, then dout's threshold on a slow ramp; noise is
    # left out, as in the transistors' runs
    settings = {"MODE": "search", "DT_BENCH_NS": 0.1, "AVERAGE": AVERAGE, "SWING": 10e-6,
                "RAMP_SPAN_A": 2e-6, "RAMP_NS": 1000.0}
    result, _ = simulate(folder, parameters, settings, noise=False, log="model_search.log")
    if "threshold_model_a" not in result or "code_model" not in result:
        raise ModelError("the model's search printed no code or threshold")
    offset_model = 1e6 * abs(result["threshold_model_a"] - AVERAGE)

    show({
        "offset_before_ua": printed["offset_before_ua"],
        "code_dc": printed["code_dc"],
        "offset_after_dc_ua": printed["offset_after_dc_ua"],
        "comp_offset_mv": printed["comp_offset_mv"],
        "code_model": result["code_model"],
        "offset_after_model_ua": offset_model,
        "offset_after_ua": max(printed["offset_after_dc_ua"], offset_model),
        **{f"dac_bit{bit}_ua": printed[f"dac_bit{bit}_ua"] for bit in range(6)},
        "dac_half_ua": printed["dac_half_ua"],
    })


if __name__ == "__main__":
    command(main, "offset")
