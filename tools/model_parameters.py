#!/usr/bin/env python3
"""Print the model's fitted parameters at each corner from the model bench of a signoff run.

    python3 tools/model_parameters.py build/signoff/twila

The figures are those that benches/model.py prints after its fit; a corner whose log lacks one of
them stops the script.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import CORNERS, command_figures  # noqa: E402

# printed name, datasheet name, unit, format
PARAMETERS = [
    ("s_v_per_dec", "S", "V/decade", "{:.4f}"),
    ("v0_v", "V_0 (I_0 = 5 uA)", "V", "{:.4f}"),
    ("c_mv_per_dec2", "C", "mV/decade^2", "{:.2f}"),
    ("r_out_kohm", "R_OUT", "kOhm", "{:.1f}"),
    ("v_ptat_v", "V_PTAT", "V", "{:.4f}"),
    ("v_ovr_mv", "V_OVR", "mV", "{:.1f}"),
    ("pin_n", "N (pin junction)", "", "{:.4f}"),
    ("fit_residual_mv", "fit residual", "mV", "{:.2f}"),
    ("error_mv", "model against transistors (row model)", "mV", "{:.2f}"),
]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: model_parameters.py SIGNOFF_RUN_FOLDER")
    run = Path(argv[1])
    columns = {corner: command_figures(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    print("| Parameter | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for key, name, unit, form in PARAMETERS:
        cells = []
        for corner in CORNERS:
            if key not in columns[corner]:
                sys.exit(f"model_parameters: {key} missing from the model bench's log at {corner}")
            cells.append(form.format(columns[corner][key]))
        print(f"| {name} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
