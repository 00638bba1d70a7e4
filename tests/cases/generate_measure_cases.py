#!/usr/bin/env python3
"""Write the synthetic test inputs in this folder; rerun after a change of the trim constants."""
import math, os
import numpy as np
OUT = os.path.dirname(os.path.abspath(__file__))

def write(name, names, columns, extra=None):
    with open(os.path.join(OUT, name), "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in zip(*columns):
            f.write("".join(f"{v: .8e} " for v in row) + "\n")
        if extra:
            f.write(extra)

# conformance: 0.5 V/decade over 0.5 to 50 uA, +10 mV bump at 5 uA, -40 mV below 1 uA
i_pin = 0.5e-6 * 10 ** np.linspace(0, 2, 101)
v_out = 0.5 * np.log10(i_pin / 0.5e-6) + 0.2
v_out[50] += 0.010
v_out[i_pin < 1e-6] -= 0.040
write("measure_conformance.txt", ["v-sweep", "ipin", "v(out)"], [i_pin * 1e7, i_pin, v_out])

# step: underdamped up edge at 10 us (zeta 0.6, fn 1 MHz), first-order down edge at 60 us (tau 1.5 us)
t = np.linspace(0, 110e-6, 11001)
zeta, wn = 0.6, 2 * math.pi * 1e6
wd = wn * math.sqrt(1 - zeta ** 2)
up = np.where(t >= 10e-6, t - 10e-6, 0)
rise = 1 - np.exp(-zeta * wn * up) * (np.cos(wd * up) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * up))
down = np.where(t >= 60e-6, t - 60e-6, 0)
v = 0.7 + 1.0 * np.where(t < 60e-6, rise, np.exp(-down / 1.5e-6))
write("measure_step.txt", ["time", "v(out)"], [t, v])

# drift: two forced currents over temperature
write("measure_drift.txt", ["temp-sweep", "v(lo)", "v(hi)"],
      [[-40.0, 27.0, 125.0], [0.2070, 0.2000, 0.1910], [1.1950, 1.2000, 1.2120]])

# garbled files
write("measure_unparsed.txt", ["time", "v(out)"], [t[:20], v[:20]], " 2.00000000e-07  1.2V\n")
write("measure_short_row.txt", ["time", "v(out)"], [t[:20], v[:20]], " 2.00000000e-07\n")
with open(os.path.join(OUT, "measure_no_header.txt"), "w") as f:
    f.write("".join(f" {a: .8e}  {b: .8e}\n" for a, b in zip(t[:20], v[:20])))
write("measure_header_only.txt", ["time", "v(out)"], [[], []])
write("measure_two_points.txt", ["ipin", "v(out)"], [i_pin[:2], v_out[:2]])
write("measure_not_finite.txt", ["ipin", "v(out)"], [i_pin[:5], [0.2, 0.3, float("nan"), 0.5, 0.6]])
