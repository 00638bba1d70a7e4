#!/usr/bin/env python3
"""Write the synthetic records of the system comparison tests in this folder."""
import os

import numpy as np

OUT = os.path.dirname(os.path.abspath(__file__))


def write(name, names, columns):
    with open(os.path.join(OUT, name), "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in zip(*columns):
            f.write("".join(f"{v: .8e} " for v in row) + "\n")


# direct run: out ramps 1 mV/us from 0.2 V, atest holds 0.55 V
t = np.linspace(0, 100e-6, 401)
out = 0.2 + 1e3 * t
atest = np.full_like(t, 0.55)
write("system_direct.txt", ["time", "v(out)", "v(atest)"], [t, out, atest])

# register run: out +2 mV from 39 to 41 us and -5 mV from 69 to 71 us, atest +1.5 mV throughout
bumped = out + np.where((t >= 39e-6) & (t <= 41e-6), 0.002, 0) - np.where((t >= 69e-6) & (t <= 71e-6), 0.005, 0)
write("system_register.txt", ["time", "v(out)", "v(atest)"], [t, bumped, atest + 0.0015])

# garbled runs: stops at 50 us, and a value that is not finite
half = t <= 50e-6
write("system_truncated.txt", ["time", "v(out)", "v(atest)"], [t[half], out[half], atest[half]])
broken = out.copy()
broken[200] = np.nan
write("system_not_finite.txt", ["time", "v(out)", "v(atest)"], [t, broken, atest])
