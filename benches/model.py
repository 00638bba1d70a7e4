#!/usr/bin/env python3
"""Fit the TWILA Verilog-A model to block benches at the run's corner and judge it against the whole circuit.

Run by signoff as a command bench. The model is fitted at the default codes
only and predicts the other code pair from its code laws.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trimmed  # noqa: E402
from trimmed import SimulationError, environment, model_header, pwl, sample_times  # noqa: E402
from twila import fit, measure  # noqa: E402

DEFAULT_CODES = (8, 8)
OTHER_CODES = (3, 13)
RAILS = [5.0 * 10 ** (step / 5) for step in range(11)]
R_PIN = 10e6

BLOCK_CURRENTS = [0.5e-6 * 10 ** (step / 5) for step in range(11)]
BLOCK_VOLTAGES = [0.10 + 0.12 * step for step in range(11)]
DESIGN_SLOPE = 0.5
I_REF = 5e-6
AREA_RATIO = 24

# threshold of a copy of the lower load device at its terminal voltages, since a drawn block's
# extracted devices have no names to probe
VTH = "@m.xvth.msky130_fd_pr__nfet_g5v0d10v5[vth]"


class ModelError(RuntimeError):
    pass


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def supplies():
    return float(environment("SIGNOFF_VDD")), os.environ.get("SIGNOFF_VDDL", "1.8")


def shifters(prefix, nodes, code):
    lines = []
    for bit in range(4):
        level = "vddl" if (code >> bit) & 1 else "0"
        lines.append(f"xsh{prefix}{bit} vdd 0 vddl {level} {nodes}{bit} {nodes}{bit}b vddl_absent vddl_present twila_shift")
    return lines


def block_deck(temp):
    """twila_ptat, twila_diff and twila_load at the default codes, with the diff's and the load's outputs apart."""
    vdd, vddl = supplies()
    # the diff's output is held near where the whole circuit puts it
    holds = [DESIGN_SLOPE * numpy.log10(AREA_RATIO * current / I_REF) for current in BLOCK_CURRENTS]
    stop = sample_times(len(BLOCK_CURRENTS))[-1] + 0.5e-6
    gain_code, slope_code = DEFAULT_CODES
    lines = [
        "TWILA model fit, ptat, diff and load blocks at the default codes",
        model_header(),
        f".temp {temp}",
        f".param vdd={vdd} vddl={vddl}",
        f".include {environment('SIGNOFF_NETLIST')}",
        "vdd vdd 0 pwl(0 0 20u {vdd})",
        "vddl vddl 0 pwl(0 0 20u {vddl})",
        # the host's sink as the harness has it, so the blocks get the bias the whole circuit gets
        "bbias ibias 0 i=20u*tanh(v(ibias)/0.05)",
        "rbias ibias 0 20meg",
        "xvddl vdd 0 vddl vddl_absent vddl_present twila_vddl",
        *shifters("g", "g", gain_code),
        *shifters("s", "s", slope_code),
        "xptat vdd 0 vptp vptpc vbgp 0 vdd twila_ptat",
        "xdiff vdd 0 pin ibias dout vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b 0 vdd ibg twila_diff",
        "xload vdd 0 lout ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b 0 vdd twila_load",
        "evthd vthd 0 xload.mid 0 1",
        "evthg vthg 0 xload.ga 0 1",
        "xvth vthd vthg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=9 ps=9",
        f"ipin 0 pin {pwl(BLOCK_CURRENTS)}",
        f"vdout dout 0 {pwl(holds)}",
        f"vlout lout 0 {pwl(BLOCK_VOLTAGES)}",
        f".save v(pin) i(vdout) i(vlout) v(xload.ga) v(xload.ba) v(xload.pa) v(xload.gb) v(xload.bb) {VTH}",
        ".control",
        "set num_threads=1",
        f"tran 0.5u {stop:.6g}",
        "let i_diff = i(vdout)",
        "let i_load = -i(vlout)",
        "let v_pin = v(pin)",
        "let v_ptat = (v(xload.ga) - v(xload.ba) + v(xload.gb) - v(xload.bb)) / 2",
        f"let v_ovr = v(xload.ba) - v(xload.pa) - {VTH}",
        "linearize i_diff i_load v_pin v_ptat v_ovr",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata blocks_raw.txt i_diff i_load v_pin v_ptat v_ovr",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sampled(path, count, names):
    """Named columns of a staircase's wrdata file, read at the end of each of count steps."""
    try:
        columns, _ = measure.read_wrdata(str(path))
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    time = columns["time"]
    moments = sample_times(count)
    if time[-1] < moments[-1]:
        raise SimulationError(f"{path}: ends at {time[-1]:g} s, before the last step at {moments[-1]:g} s")
    picks = [int(numpy.argmin(numpy.abs(time - moment))) for moment in moments]
    return {name: columns[name][picks] for name in names}


def run_blocks(temp):
    folder = run_folder()
    path = folder / "blocks.sp"
    path.write_text(block_deck(temp))
    trimmed.run(path)
    columns = sampled(folder / "blocks_raw.txt", len(BLOCK_CURRENTS), ("i_diff", "i_load", "v_pin", "v_ptat", "v_ovr"))
    table = numpy.column_stack([
        BLOCK_CURRENTS, columns["v_pin"], columns["i_diff"], BLOCK_VOLTAGES,
        columns["i_load"], columns["v_ptat"], columns["v_ovr"]])
    blocks = folder / "blocks.txt"
    numpy.savetxt(blocks, table, fmt="%.9e", header=" ".join(fit.COLUMNS), comments="")
    return blocks


def transistor_sweep(temp, codes):
    vdd, _ = supplies()
    gain_code, slope_code = codes
    return trimmed.staircase(f"circuit_{gain_code}_{slope_code}", temp, vdd, (slope_code, gain_code, 0, 0),
                             {"rail": RAILS}, ["(v(rail) - v(pin))/10e6", "v(out)"])


def compile_model():
    target = run_folder() / "twila.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "twila.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def model_sweep(osdi, parameters, temp, code_pairs):
    """Both code pairs side by side on one rail, 10 MOhm and 10 pF each, as in the harness."""
    vdd, _ = supplies()
    stop = sample_times(len(RAILS))[-1] + 0.5e-6
    lines = ["TWILA model over the rail staircase", f".temp {temp}", f"vdd vdd 0 {vdd}", f"vrail rail 0 {pwl(RAILS)}"]
    probes = []
    for index, (gain_code, slope_code) in enumerate(code_pairs):
        extra = {"GAIN_CODE": gain_code, "SLOPE_CODE": slope_code}
        lines += [f"rpin{index} rail pin{index} {R_PIN:g}", f"cout{index} out{index} 0 10p",
                  f"n{index} vdd 0 pin{index} out{index} atest{index} 0 twila_{index}",
                  fit.model_card(parameters, f"twila_{index}", extra)]
        probes += [f"(v(rail) - v(pin{index}))/{R_PIN:g}", f"v(out{index})"]
    names = " ".join(f"p{index}" for index in range(len(probes)))
    lines += [".control", "set num_threads=1", f"pre_osdi {osdi}", f"tran 0.5u {stop:.6g}"]
    lines += [f"let p{index} = {probe}" for index, probe in enumerate(probes)]
    lines += ["linearize " + names, "set wr_singlescale", "set wr_vecnames", f"wrdata model.txt {names}",
              ".endc", ".end"]
    path = run_folder() / "model.sp"
    path.write_text("\n".join(lines) + "\n")
    trimmed.run(path)
    columns = sampled(path.with_suffix(".txt"), len(RAILS), [f"p{index}" for index in range(len(probes))])
    return [numpy.column_stack([columns[f"p{2 * index}"], columns[f"p{2 * index + 1}"]])
            for index in range(len(code_pairs))]


def worst_error_mv(model_out, circuit_out):
    """Worst magnitude of the difference of two output sweeps taken at the same rail steps, in mV."""
    model_out = numpy.asarray(model_out, dtype=float)
    circuit_out = numpy.asarray(circuit_out, dtype=float)
    if model_out.shape != circuit_out.shape or model_out.ndim != 1 or len(model_out) == 0:
        raise ModelError(f"sweeps differ in shape: {model_out.shape} against {circuit_out.shape}")
    if not (numpy.all(numpy.isfinite(model_out)) and numpy.all(numpy.isfinite(circuit_out))):
        raise ModelError("a sweep holds a value that is not finite")
    return float(numpy.max(numpy.abs(model_out - circuit_out))) * 1e3


def main():
    source = trimmed.core_netlist()
    temp = float(environment("SIGNOFF_TEMP"))

    blocks = run_blocks(temp)
    parameters = fit.fit(fit.read_blocks(str(blocks)), temp)
    fit.write_parameters(parameters, run_folder() / "twila_model.json")
    osdi = compile_model()

    code_pairs = [DEFAULT_CODES, OTHER_CODES]
    modelled = model_sweep(osdi, parameters, temp, code_pairs)
    errors = []
    for codes, model_data in zip(code_pairs, modelled):
        circuit_data = transistor_sweep(temp, codes)
        error = worst_error_mv(model_data[:, 1], circuit_data[:, 1])
        errors.append(error)
        gain_code, slope_code = codes
        print(f"error_g{gain_code}_s{slope_code}_mv = {error:.6g}")
        pin_error = numpy.max(numpy.abs(model_data[:, 0] / circuit_data[:, 0] - 1)) * 100
        print(f"pin_error_g{gain_code}_s{slope_code}_pct = {pin_error:.6g}")

    print(f"note: twila_diff simulated from its {source}; model fitted at gain and slope codes "
          f"{DEFAULT_CODES[0]} and {DEFAULT_CODES[1]}")
    print(f"error_mv = {max(errors):.6g}")
    print(f"s_v_per_dec = {parameters.S:.6g}")
    print(f"v0_v = {parameters.V_0:.6g}")
    print(f"c_mv_per_dec2 = {parameters.C * 1e3:.6g}")
    print(f"r_out_kohm = {parameters.R_OUT / 1e3:.6g}")
    print(f"v_ptat_v = {parameters.V_PTAT:.6g}")
    print(f"v_ovr_mv = {parameters.V_OVR * 1e3:.6g}")
    print(f"pin_n = {parameters.N:.6g}")
    print(f"fit_residual_mv = {parameters.residual_v * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, fit.FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
