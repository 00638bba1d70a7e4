#!/usr/bin/env python3
"""Write the synthetic block files for tests/test_fit.py and tests/test_model_bench.py."""
import os

import numpy as np

OUT = os.path.dirname(os.path.abspath(__file__))
NAMES = ["i_pin", "v_pin", "i_diff", "v_load", "i_load", "v_ptat", "v_ovr"]

# known parameters of the synthetic block
S, V_0, C = 0.5, 0.70, -0.006
G = 1 / 30.7e3
I_OFFSET = -0.1e-6
IS, N, TEMP = 2.3e-17, 1.016, 27.0
V_PTAT, V_OVR = 0.5727, 0.0157
A_2, A_3 = -0.005, 0.011


def write(name, names, columns, extra=None):
    with open(os.path.join(OUT, name), "w") as handle:
        handle.write(" " + "".join(f"{column:<16}" for column in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .9e} " for value in row) + "\n")
        if extra:
            handle.write(extra)


def block(slope=S, curvature=C, a_2=0.0, a_3=0.0):
    i_pin = 0.5e-6 * 10 ** (np.arange(11) / 5)
    x = np.log10(i_pin / 5e-6)
    thermal = 8.617333262e-5 * (TEMP + 273.15)
    v_pin = N * thermal * np.log(i_pin / IS)
    v_load = 0.10 + 0.12 * np.arange(11)
    i_load = G * (v_load + a_2 * v_load ** 2 + a_3 * v_load ** 3) + I_OFFSET
    # the diff's current is G u + I_OFFSET, u being the output's image through the load law
    v_out = V_0 + slope * x + curvature * x ** 2
    u = v_out + a_2 * v_out ** 2 + a_3 * v_out ** 3
    i_diff = G * u + I_OFFSET
    return [i_pin, v_pin, i_diff, v_load, i_load, np.full(11, V_PTAT), np.full(11, V_OVR)]


write("fit_known.txt", NAMES, block())
write("fit_known_load.txt", NAMES, block(a_2=A_2, a_3=A_3))
write("fit_half_slope.txt", NAMES, block(slope=S / 2))
write("fit_swapped_curvature.txt", NAMES, block(curvature=-C))
write("fit_swapped_slope.txt", NAMES, block(slope=-S))

# garbled files
columns = block()
write("fit_unparsed.txt", NAMES, [column[:10] for column in columns],
      " 5.0e-05  0.86  4.5e-05  1.3  4.3e-05  0.57  abc\n")
write("fit_missing_column.txt", NAMES[:-1], columns[:-1])
write("fit_short.txt", NAMES, [column[:4] for column in columns])
write("fit_narrow_range.txt", NAMES, [column[2:] for column in columns])

# a pair of output sweeps for the bench's own measurement, 3.2 mV apart at the sixth step
rails = 5.0 * 10 ** (np.arange(11) / 5)
circuit = 0.18 + 0.1 * np.arange(11)
model = circuit.copy()
model[5] -= 0.0032
model[9] += 0.0011
time = np.linspace(0, 400e-6, 801)
steps = np.clip(np.floor((time - 50e-6) / 30e-6) + 1, 0, 10).astype(int)
write("model_pair.txt", ["time", "p0", "p1", "p2", "p3"],
      [time, rails[steps] / 10e6, model[steps], rails[steps] / 10e6, circuit[steps]])
write("model_pair_garbled.txt", ["time", "p0", "p1", "p2", "p3"],
      [time[:40], rails[steps][:40], model[steps][:40], rails[steps][:40], circuit[steps][:40]],
      " 2.0e-05 5e-07 0.1V 5e-07 0.1\n")
write("model_pair_short.txt", ["time", "p0", "p1", "p2", "p3"],
      [time[:300], rails[steps][:300], model[steps][:300], rails[steps][:300], circuit[steps][:300]])
