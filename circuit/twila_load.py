#!/usr/bin/env python3
"""Type out circuit/twila_load.spice: two series halves of the triode load, each with its own gate chain."""
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# tap ratio from the dc sweep of the load (about a_b/2 of the unit device)
TAP = 0.70
DIVIDER_OHMS = 10e6
OHMS_PER_UM = 928.6
C_UPPER = 4.0e-12
C_STRAY = 0.143e-12


def mos(name, drain, gate, source, body, model, width, length, fingers=1, note=""):
    area = width / 2
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}"
            + (f" nf={fingers}" if fingers > 1 else "")
            + f" ad={area:g} as={area:g} pd={width + 1:g} ps={width + 1:g}")
    return line + (f" $ {note}" if note else "")


def half(name, drain, source, body):
    """One triode half between drain and source, gated at its own tap plus V_GS plus V_PTAT."""
    n = name
    lines = [f"* half {n}, from {drain} to {source}"]
    lines.append(mos(f"xm9{n}", drain, f"g{n}", source, body, NFET, 8, 8, 4,
                     "four converter units, each half sees half of v_out"))

    lines.append(f"\n* divider across half {n}, tap at a_b/2")
    upper, lower = DIVIDER_OHMS * (1 - TAP), DIVIDER_OHMS * TAP
    # over an n-well tied to the half's foot, so the strays sit across the lower arm like c4
    lines.append(f"xr3{n} {drain} t{n} {source} {RES} w=0.35 l={upper / OHMS_PER_UM:.0f} $ {upper / 1e6:.2f} mohm")
    lines.append(f"xr4{n} t{n} {source} {source} {RES} w=0.35 l={lower / OHMS_PER_UM:.0f} $ {lower / 1e6:.2f} mohm, "
                 "0.2 % of the half's conductance")
    side = ((C_UPPER * (1 - TAP) / TAP - C_STRAY) / 2e-15) ** 0.5
    upper_side = (C_UPPER / 2e-15) ** 0.5
    lines.append(f"xc3{n} {drain} t{n} {CAP} w={upper_side:.1f} l={upper_side:.1f} "
                 f"$ {C_UPPER * 1e12:g} pf, capacitive ratio equal to the resistive one")
    lines.append(f"xc4{n} t{n} {source} {CAP} w={side:.2f} l={side:.2f} $ less the resistors' own capacitance")

    lines.append(f"\n* tap follower and matched drop, half {n}")
    lines.append(mos(f"xmf0{n}", f"nf{n}", "ibias", "vdd", "vdd", PFET, 40, 4, 4,
                     "four bias units, 20 ua, so the foot follows a step within a few mv"))
    lines.append(mos(f"xmf1{n}", f"f{n}", "vbpc", f"nf{n}", "vdd", PFET, 160, 4, 2))
    lines.append(mos(f"xmf2{n}", "vss", f"t{n}", f"f{n}", f"f{n}", PFET, 40, 2, 4,
                     "pmos follower, an nmos one would need its source below vss"))
    lines.append(mos(f"xmf3{n}", f"p{n}", f"p{n}", f"f{n}", f"f{n}", PFET, 40, 2, 4,
                     "same device at the same 10 ua, so p sits at the tap"))
    lines.append(mos(f"xmk{n}", f"p{n}", "nk", "vss", "vss", NFET, 200, 2, 4,
                     "i_f plus i_ptat, weak inversion keeps it saturated down to 0.1 v"))

    lines.append(f"\n* replica near threshold in an isolated p-well, half {n}")
    lines.append(mos(f"xmr{n}", f"b{n}", f"b{n}", f"p{n}", f"p{n}", NFET, 160, 8, 4,
                     "same l as the load, body at source; its overdrive sets the slope's first-order drift"))

    lines.append(f"\n* floating v_ptat, half {n}")
    lines.append(mos(f"xmp0{n}", f"np{n}", "vptp", "vdd", "vdd", PFET, 160, 10, 2,
                     "two i_ptat units, 5 ua, so the string's strays cost half as much on a step"))
    lines.append(mos(f"xmp1{n}", f"s{n}15", "vlc", f"np{n}", "vdd", PFET, 40, 4, 1,
                     "small cascode, so that the string top carries little capacitance"))
    # string over an n-well tied to its foot, so its strays are carried by the foot on a step
    lines.append(f"xrx{n}0 b{n} s{n}0 b{n} {RES} w=1 l=335 $ 109 kohm, v_ptat at code 0")
    for index in range(1, 16):
        lines.append(f"xrx{n}{index} s{n}{index - 1} s{n}{index} b{n} {RES} w=2 l=5"
                     + (" $ 1 kohm, 1 % of v_ptat a code" if index == 1 else ""))

    lines.append(f"\n* slope code multiplexer, half {n}")
    level_inputs = [f"s{n}{index}" for index in range(16)]
    for level in range(4):
        outputs = []
        for pair in range(len(level_inputs) // 2):
            out = f"g{n}" if level == 3 else f"m{n}{level}_{pair}"
            lines.append(mos(f"xs{n}{level}_{pair}l", out, f"s{level}", level_inputs[2 * pair], "vdd",
                             PFET, 1, 0.5))
            lines.append(mos(f"xs{n}{level}_{pair}h", out, f"s{level}b", level_inputs[2 * pair + 1], "vdd",
                             PFET, 1, 0.5))
            outputs.append(out)
        level_inputs = outputs

    lines.append(f"\n* estimated wire capacitance, half {n}")
    nets = [f"g{n}", f"t{n}", f"f{n}", f"p{n}", f"nf{n}", f"b{n}", f"np{n}"]
    nets += [f"s{n}{index}" for index in range(16)]
    nets += [f"m{n}{level}_{pair}" for level, count in ((0, 8), (1, 4), (2, 2)) for pair in range(count)]
    lines += [f"cw_{net} {net} vss 5f" for net in nets]
    return lines


def main():
    lines = [".subckt twila_load vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b",
             "* typed out by circuit/twila_load.py; edit that script, not this file", ""]
    lines += half("a", "mid", "vss", "vss")
    lines.append("")
    lines += half("b", "out", "mid", "mid")
    lines += ["", "* sink reference, i_f plus i_ptat",
              mos("xmk0", "nk0", "ibias", "vdd", "vdd", PFET, 20, 4, 2, "two bias units, 10 ua"),
              mos("xmk1", "nk", "vbpc", "nk0", "vdd", PFET, 80, 4, 2),
              mos("xmk2", "nk2", "vptp", "vdd", "vdd", PFET, 160, 10, 2, "two i_ptat units"),
              mos("xmk3", "nk", "vptpc", "nk2", "vdd", PFET, 80, 4, 2),
              mos("xmk4", "nk", "nk", "vss", "vss", NFET, 200, 2, 4),
              "", "* low-voltage cascode bias for the chain sources",
              mos("xmq0", "vlc", "vlc", "vdd", "vdd", PFET, 4, 10, 1,
                  "a twentieth of a unit at a unit's current, leaves the units about 0.2 v"),
              mos("xmq1", "vlc", "nk", "vss", "vss", NFET, 33, 2, 1, "a sixth of the sink, 2.5 ua"),
              "", "* estimated wire capacitance",
              "cw_out out vss 10f", "cw_mid mid vss 10f", "cw_nk nk vss 8f", "cw_nk0 nk0 vss 4f",
              "cw_nk2 nk2 vss 4f", "cw_vlc vlc vss 6f",
              ".ends twila_load"]
    Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
