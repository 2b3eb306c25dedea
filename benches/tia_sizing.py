"""Input-device sizing of the shunt-feedback TIA at the transimpedance-to-noise optimum.

Equations (2.3), (2.4) and (2.15) of "Energy Efficient Integrated Circuits and Systems for
Communications and Sensing: RF to Optical", section 2.2.3. The device figures come from
benches/device.sp swept over current density; the sweep over C_I holds the TIA current fixed, so
each width is judged with the figures of its own density. Usage:
python3 benches/tia_sizing.py RUN_LOG [RUN_LOG ...]   (one log a density)
"""

import math
import re
import sys

K = 1.380649e-23
T = 300.15

# the built tia at tt: drain current and output resistance (1 / (g_ds,in + g_ds,src + 1/R_D))
I_TIA = 0.498e-3
R_OUT = 2.4e3
BUILT_W_UM = 16.0

# capacitance at the input besides the device: photodiode, dac cells that are on, wiring
C_PD = 100e-15 + 21e-15 + 3e-15
BW = 600e6        # tia alone, so that the lane keeps 300 MHz at ss_hot after the pa
ZETA = 0.71

FIGURES = ("id_ua_um", "ft_ghz", "gamma", "cgg_ff_um", "cgd_ff_um", "gm_id")


def figures(text):
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$", text))
    try:
        return {name: float(found[name]) for name in FIGURES}
    except KeyError as missing:
        sys.exit(f"tia_sizing: {missing} is not in the device bench's log")


def at_density(table, density):
    """Device figures at a current density, linear in log density between the swept points."""
    if not table[0]["id_ua_um"] <= density <= table[-1]["id_ua_um"]:
        return None
    for low, high in zip(table, table[1:]):
        if density <= high["id_ua_um"]:
            share = math.log(density / low["id_ua_um"]) / math.log(high["id_ua_um"] / low["id_ua_um"])
            return {name: low[name] + share * (high[name] - low[name]) for name in FIGURES}


def feedback_and_pole(c_t, c_gd, a0):
    """R_F and omega_A that give the damping ZETA at omega_n = 2 pi BW, by (2.3) and (2.4)."""
    omega_n = 2 * math.pi * BW
    # (2.3) gives omega_A = omega_n^2 R_F C_T / (A0 + 1); (2.4) then reads a R_F^2 - b R_F + 1 = 0
    a = (c_t + a0 * c_gd) * omega_n**2 * c_t / (a0 + 1)
    b = 2 * ZETA * omega_n * c_t
    r_f = (b + math.sqrt(b * b - 4 * a)) / (2 * a)
    return r_f, omega_n**2 * r_f * c_t / (a0 + 1)


def damping(r_f, c_t, c_gd, a0, omega_a):
    return 0.5 * (r_f * (c_t + a0 * c_gd) * omega_a + 1) / math.sqrt((a0 + 1) * omega_a * r_f * c_t)  # (2.4)


def input_noise(c_t, c_i, gbw, f_t, gamma):
    return math.sqrt(8.8 * math.pi * K * T * BW**3 * (c_t / gbw + gamma * c_t**2 / (f_t * c_i)))  # (2.15)


def design(table, width_um):
    device = at_density(table, I_TIA * 1e6 / width_um)
    if device is None:
        return None
    g_m = device["gm_id"] * I_TIA
    a0 = g_m * R_OUT
    c_i = device["cgg_ff_um"] * width_um * 1e-15
    c_gd = device["cgd_ff_um"] * width_um * 1e-15
    c_t = C_PD + c_i
    r_f, omega_a = feedback_and_pole(c_t, c_gd, a0)
    c_d = 1 / (R_OUT * omega_a)
    gbw = g_m / (2 * math.pi * c_d)
    noise = input_noise(c_t, c_i, gbw, device["ft_ghz"] * 1e9, device["gamma"])
    return {"width_um": width_um, "density": I_TIA * 1e6 / width_um, "device": device, "a0": a0, "c_i": c_i,
            "c_gd": c_gd, "c_t": c_t, "r_f": r_f, "c_d": c_d, "gbw": gbw, "noise": noise,
            "merit": r_f / noise, "damping": damping(r_f, c_t, c_gd, a0, omega_a)}


def show(point, label):
    device = point["device"]
    print(f"{label}: w {point['width_um']:.1f} um at {point['density']:.1f} uA/um (f_t {device['ft_ghz']:.1f} GHz, "
          f"gamma {device['gamma']:.2f}, g_m/I_D {device['gm_id']:.2f} /V), c_i {point['c_i']*1e15:.1f} fF "
          f"({point['c_i']/C_PD:.2f} c_pd), a0 {point['a0']:.1f}, r_f {point['r_f']/1e3:.1f} kOhm, "
          f"c_d {point['c_d']*1e15:.0f} fF (gbw {point['gbw']/1e9:.2f} GHz), noise {point['noise']*1e9:.1f} nA, "
          f"damping {point['damping']:.2f}")


def main():
    if len(sys.argv) < 3:
        sys.exit("tia_sizing: give the device bench's logs at two densities or more")
    table = sorted((figures(open(path).read()) for path in sys.argv[1:]), key=lambda row: row["id_ua_um"])
    print(f"i_tia {I_TIA*1e3:.3f} mA, r_out {R_OUT/1e3:.1f} kOhm, c_pd {C_PD*1e15:.0f} fF, bw {BW/1e6:.0f} MHz, "
          f"damping {ZETA}")
    points = [point for point in (design(table, step / 2) for step in range(10, 201)) if point]
    if not points:
        sys.exit("tia_sizing: no width falls inside the swept densities")
    best = max(points, key=lambda point: point["merit"])
    show(best, "optimum")
    built = design(table, BUILT_W_UM)
    if built is None:
        sys.exit(f"tia_sizing: the built {BUILT_W_UM} um device lies outside the swept densities")
    show(built, f"built, {built['merit'] / best['merit']:.3f} of the optimum's r_f over noise")


if __name__ == "__main__":
    main()
