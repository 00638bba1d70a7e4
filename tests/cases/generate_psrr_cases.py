#!/usr/bin/env python3
"""Write the synthetic supply-rejection inputs in this folder."""
import os
import numpy as np

OUT = os.path.dirname(os.path.abspath(__file__))


def write(name, text):
    with open(os.path.join(OUT, name), "w") as handle:
        handle.write(text)


# ac transfer: a zero at 10 kHz against 0.001 (-60 dB), rising 20 dB a decade, 20 points a decade
frequency = 10 ** np.linspace(3, 7, 81)
transfer = 1e-3 * (1 + 1j * frequency / 1e4)
rows = "".join(f" {f: .10e}  {h.real: .10e}  {h.imag: .10e}\n" for f, h in zip(frequency, transfer))
write("psrr_transfer.txt", f" {'frequency':<16}{'h_re':<16}{'h_im':<16}\n" + rows)
write("psrr_no_imag.txt", f" {'frequency':<16}{'h_re':<16}\n"
      + "".join(f" {f: .10e}  {h.real: .10e}\n" for f, h in zip(frequency, transfer)))
write("psrr_narrow.txt", f" {'frequency':<16}{'h_re':<16}{'h_im':<16}\n"
      + "".join(f" {f: .10e}  {h.real: .10e}  {h.imag: .10e}\n"
                for f, h in zip(frequency, transfer) if f >= 1e4))

# ascii rawfile of a ramp: three points, node out ends at 1.19 V and the string at 0.607 V
header = """Title: synthetic ramp
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\tv(xdut.xload.sb15)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
"""
points = [(0.0, 0.0, 0.0, 0.0), (30e-6, 1.0, 0.55, -3e-4), (60e-6, 1.19, 0.607, -3.2e-4)]
values = "".join(f" {index}\t{point[0]:.6e}\n" + "".join(f"\t{value:.6e}\n" for value in point[1:])
                 for index, point in enumerate(points))
write("psrr_ramp_raw.txt", header + values)
# the last line of the last point is missing
write("psrr_ramp_short_raw.txt", header + values.rsplit("\t", 1)[0].rstrip() + "\n")
write("psrr_ramp_no_count_raw.txt", header.replace("No. Points: 3\n", "") + values)
