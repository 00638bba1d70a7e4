#!/usr/bin/env python3
"""Type out circuit/twila_load.spice: two series halves of the triode load, each with its own gate chain."""
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# tap ratio from the dc sweep of the load (about a_b/2 of the unit device)
# r_x string, w and l of its base and of each of its 15 steps; twila/trim.py holds their
# simulated values in kohm (PTAT_BASE, PTAT_STEP), which the trim needs as a ratio
STRING_BASE = (1, 335)
STRING_STEP = (2, 5)

TAP = 0.70
DIVIDER_OHMS = 10e6
OHMS_PER_UM = 928.6
DIVIDER_WIDTH = 0.35

# divider capacitors: ten equal mim cells, seven across the upper arm and three across the lower
C_UPPER = 4.0e-12
# the drawn taps carry routing capacitance to their lower side that the schematic does not hold
# (17 and 26 ff in the extraction at tt); the lower cells give up twice that between them, the
# trim at which the drawn load's step overshoot came back under 0.8 % at every corner
LOWER_WIRING = {"a": 34e-15, "b": 52e-15}
CELLS_UPPER = 7
CELLS_LOWER = 3

# res_high_po strays as the kit models them: 0.106 ff/um2 over the drawn area, half at each end
POLY_FF_PER_UM2 = 0.106
HEAD_UM = 2.08


def poly_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def string(prefix, foot, taps, body):
    """The r_x string from its foot up through taps 0 to 15, as the load and the ATEST replica draw it."""
    width, length = STRING_BASE
    lines = [f"{prefix}0 {foot} {taps[0]} {body} {RES} w={width:g} l={length:g} $ 109 kohm, v_ptat at code 0"]
    width, length = STRING_STEP
    for index in range(1, len(taps)):
        lines.append(f"{prefix}{index} {taps[index - 1]} {taps[index]} {body} {RES} w={width:g} l={length:g}"
                     + (" $ 1 kohm, 1 % of v_ptat a code" if index == 1 else ""))
    return lines


def mos(name, drain, gate, source, body, model, width, length, fingers=1, note=""):
    area = width / 2
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}"
            + (f" nf={fingers}" if fingers > 1 else "")
            + f" ad={area:g} as={area:g} pd={width + 1:g} ps={width + 1:g}")
    return line + (f" $ {note}" if note else "")


def divider(n, drain, source):
    upper, lower = DIVIDER_OHMS * (1 - TAP), DIVIDER_OHMS * TAP
    upper_length = round(upper / OHMS_PER_UM)
    lower_length = round(lower / OHMS_PER_UM)
    lines = [f"\n* divider across half {n}, tap at a_b/2"]
    # the upper arm sits over a well tied to the drain and the lower arm over one tied to the foot,
    # so each arm's strays act across its own arm
    lines.append(f"xr3{n} {drain} t{n} {drain} {RES} w={DIVIDER_WIDTH} l={upper_length} $ {upper / 1e6:.2f} mohm")
    lines.append(f"xr4{n} t{n} {source} {source} {RES} w={DIVIDER_WIDTH} l={lower_length} $ {lower / 1e6:.2f} mohm, "
                 "0.2 % of the half's conductance")

    # poly plate over a well tied to the drain: brings the upper arm's poly to 7/3 of the lower's,
    # so the ratio holds when poly and mim move apart over the cap corners
    width = poly_width(DIVIDER_WIDTH)
    upper_area = width * (upper_length + HEAD_UM) / 2
    lower_area = width * (lower_length + HEAD_UM) / 2
    plate_area = lower_area * CELLS_UPPER / CELLS_LOWER - upper_area
    plate_length = plate_area / poly_width(1.0) - HEAD_UM
    lines.append(f"xcp{n} t{n} t{n} {drain} {RES} w=1 l={plate_length:.0f} "
                 f"$ {plate_area * POLY_FF_PER_UM2 / 1e3:.3f} pf of poly, no current")

    side = (C_UPPER / CELLS_UPPER / 2e-15) ** 0.5
    for cell in range(CELLS_UPPER):
        lines.append(f"xc3{n}{cell} t{n} {drain} {CAP} w={side:.1f} l={side:.1f}"
                     + (f" $ {C_UPPER / CELLS_UPPER * 1e12:.3f} pf cell" if cell == 0 else ""))
    lower_side = ((C_UPPER / CELLS_UPPER - LOWER_WIRING[n] / CELLS_LOWER) / 2e-15) ** 0.5
    for cell in range(CELLS_LOWER):
        lines.append(f"xc4{n}{cell} t{n} {source} {CAP} w={lower_side:.2f} l={lower_side:.2f}"
                     + (f" $ {LOWER_WIRING[n] * 1e15:.0f} ff less, for the drawn tap wiring" if cell == 0 else ""))
    return lines


def half(name, drain, source, body):
    """One triode half between drain and source, gated at its own tap plus V_GS plus V_PTAT."""
    n = name
    lines = [f"* half {n}, from {drain} to {source}"]
    lines.append(mos(f"xm9{n}", drain, f"g{n}", source, body, NFET, 8, 8, 4,
                     "four converter units, each half sees half of v_out"))
    lines += divider(n, drain, source)

    lines.append(f"\n* tap follower and matched drop, half {n}")
    lines.append(mos(f"xmf0{n}", f"nf{n}", "ibias", "vdd", "vdd", PFET, 40, 4, 4,
                     "four bias units, 20 ua, so the foot follows a step within a few mv"))
    lines.append(mos(f"xmf1{n}", f"f{n}", "vbpc", f"nf{n}", "vdd", PFET, 160, 4, 2))
    lines.append(mos(f"xmf2{n}", f"q{n}", f"t{n}", f"f{n}", f"f{n}", PFET, 14, 1.4, 1,
                     "pmos follower, small because its gate charge at power-up sets the tap off for the divider's 12 us"))
    lines.append(mos(f"xmf3{n}", f"p{n}", f"p{n}", f"f{n}", f"f{n}", PFET, 14, 1.4, 1,
                     "same device at the same 10 ua, so p sits at the tap"))

    # the foot sits as low as 50 mv, where no mirror output stays saturated. the follower's drain
    # current is held at 10 ua instead, by driving the foot's sink from the follower's drain
    lines.append(f"\n* foot sink, servoed, half {n}")
    lines.append(mos(f"xmf4{n}", f"q{n}", "nk", "vss", "vss", NFET, 40, 8, 4, "10 ua, half of the follower bias"))
    lines.append(mos(f"xmk{n}", f"p{n}", f"q{n}", "vss", "vss", NFET, 200, 2, 4,
                     "any current at the foot, triode when the foot is low"))
    lines.append(f"xcq{n} q{n} vss {CAP} w=100 l=100 $ 20 pf, dominant pole of the servo, against the drawn replica well's 0.4 pf on p")

    lines.append(f"\n* replica near threshold in an isolated p-well, half {n}")
    lines.append(mos(f"xmr{n}", f"b{n}", f"b{n}", f"p{n}", f"p{n}", NFET, 160, 8, 4,
                     "same l as the load, body at source; its overdrive sets the slope's first-order drift"))

    lines.append(f"\n* floating v_ptat, half {n}")
    lines.append(mos(f"xmp0{n}", f"np{n}", "vptp", "vdd", "vdd", PFET, 160, 10, 2,
                     "two i_ptat units, 5 ua, so the string's strays cost half as much on a step"))
    lines.append(mos(f"xmp1{n}", f"s{n}15", "vlc", f"np{n}", "vdd", PFET, 40, 4, 1,
                     "small cascode, so that the string top carries little capacitance"))
    # string over an n-well tied to its foot, so its strays are carried by the foot on a step
    lines += string(f"xrx{n}", f"b{n}", [f"s{n}{index}" for index in range(16)], f"b{n}")

    # the switches' n-well is the string top, so their v_sb stays near zero at every code
    lines.append(f"\n* slope code multiplexer, half {n}")
    level_inputs = [f"s{n}{index}" for index in range(16)]
    for level in range(4):
        outputs = []
        for pair in range(len(level_inputs) // 2):
            out = f"g{n}" if level == 3 else f"m{n}{level}_{pair}"
            lines.append(mos(f"xs{n}{level}_{pair}l", out, f"s{level}", level_inputs[2 * pair], f"s{n}15",
                             PFET, 1, 0.5))
            lines.append(mos(f"xs{n}{level}_{pair}h", out, f"s{level}b", level_inputs[2 * pair + 1], f"s{n}15",
                             PFET, 1, 0.5))
            outputs.append(out)
        level_inputs = outputs

    return lines


def main():
    lines = [".subckt twila_load vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb",
             "* typed out by circuit/twila_load.py; edit that script, not this file", ""]
    lines += half("a", "mid", "vss", "vss")
    lines.append("")
    lines += half("b", "out", "mid", "mid")
    lines += ["", "* sink reference, 10 ua of ibias",
              mos("xmk0", "nk0", "ibias", "vdd", "vdd", PFET, 20, 4, 2, "two bias units, 10 ua"),
              mos("xmk1", "nk", "vbpc", "nk0", "vdd", PFET, 80, 4, 2),
              mos("xmk4", "nk", "nk", "vss", "vss", NFET, 40, 8, 4),
              "", "* low-voltage cascode bias for the chain sources",
              mos("xmq0", "vlc", "vlc", "vdd", "vdd", PFET, 4, 10, 1,
                  "a twentieth of a unit at a unit's current, leaves the units about 0.2 v"),
              mos("xmq1", "vlc", "nk", "vss", "vss", NFET, 10, 8, 1, "a quarter of the reference, 2.5 ua"),
              "", "* power-down",
              mos("xmpdo", "out", "pd", "vss", "vss", NFET, 2, 0.5, 1, "holds out low with 10 pf on it"),
              mos("xmpdk", "nk", "pd", "vss", "vss", NFET, 0.42, 1, 1,
                  "foot sinks and cascode bias off at once, not after a slow decay of nk"),
              ".ends twila_load"]
    Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
