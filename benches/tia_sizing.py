"""Input-device sizing of the shunt-feedback TIA at the transimpedance-to-noise optimum.

Equations (2.4), (2.7) and (2.15) of "Energy Efficient Integrated Circuits and Systems for
Communications and Sensing: RF to Optical", section 2.2.3, with f_T, Gamma and the capacitances
per micron taken from benches/device.sp. Usage: python3 benches/tia_sizing.py RUN_LOG
"""

import math
import re
import sys

K = 1.380649e-23
T = 300.15

# capacitance at the input besides the device: photodiode, dac cells that are on, wiring
C_PD = 100e-15 + 18e-15 + 5e-15
BW = 600e6        # tia alone, so that the lane keeps 300 MHz at ss_hot after the pa
A0 = 13.0         # open-loop gain of the common-source core, low-frequency loop gain in loop.sp
C_D = 60e-15      # output node: both drains, r_d, r_f and the pa's input pair


def figures(text):
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$", text))
    try:
        return {name: float(found[name]) for name in ("ft_ghz", "gamma", "cgg_ff_um", "cgd_ff_um", "gm_id")}
    except KeyError as missing:
        sys.exit(f"tia_sizing: {missing} is not in the device bench's log")


def feedback_resistor(c_t, gbw):
    return gbw / (2 * math.pi * c_t * BW**2)                                     # (2.7)


def input_noise(c_t, c_i, gbw, f_t, gamma):
    return math.sqrt(8.8 * math.pi * K * T * BW**3 * (c_t / gbw + gamma * c_t**2 / (f_t * c_i)))  # (2.15)


def damping(r_f, c_t, c_gd, omega_a):
    return 0.5 * (r_f * (c_t + A0 * c_gd) * omega_a + 1) / math.sqrt((A0 + 1) * omega_a * r_f * c_t)  # (2.4)


def optimum(device, miller):
    f_t, gamma = device["ft_ghz"] * 1e9, device["gamma"]
    best = None
    for step in range(5, 201):
        c_i = C_PD * step / 100
        c_gd = c_i * device["cgd_ff_um"] / device["cgg_ff_um"]
        c_t = C_PD + c_i + (A0 * c_gd if miller else 0)
        gbw = f_t * c_i / C_D                                                     # g_m = 2 pi c_i f_t
        r_f = min(feedback_resistor(c_t, gbw), math.sqrt(2) * A0 / (2 * math.pi * c_t * BW))  # (2.7), or (2.6) where a0 binds
        merit = r_f / input_noise(c_t, c_i, gbw, f_t, gamma)
        if best is None or merit > best[0]:
            best = (merit, c_i, c_gd, c_t, r_f, gbw)
    return best


def main():
    device = figures(open(sys.argv[1]).read())
    print(f"f_t {device['ft_ghz']:.1f} GHz, gamma {device['gamma']:.2f}, cgg {device['cgg_ff_um']:.3f} fF/um, "
          f"cgd {device['cgd_ff_um']:.3f} fF/um, c_pd {C_PD*1e15:.0f} fF, bw {BW/1e6:.0f} MHz, a0 {A0:.0f}")
    for miller in (False, True):
        merit, c_i, c_gd, c_t, r_f, gbw = optimum(device, miller)
        omega_a = 2 * math.pi * gbw / A0
        print(f"{'with' if miller else 'without'} the miller share of cgd: c_i {c_i*1e15:.0f} fF "
              f"({c_i/C_PD:.2f} c_pd, w {c_i*1e15/device['cgg_ff_um']:.0f} um), r_f {r_f/1e3:.1f} kOhm, "
              f"damping {damping(r_f, c_t - (A0*c_gd if miller else 0), c_gd, omega_a):.2f}")


if __name__ == "__main__":
    main()
