"""The MIM sides that layout/twila_load.tcl draws are the ones circuit/twila_load.spice holds.

LVS passes sizes within 1 %, less than the lower cells' trim, so a side typed into the script
and not into the generator, or the other way round, would go unseen there.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def netlist_side(name):
    text = (ROOT / "circuit" / "twila_load.spice").read_text()
    found = re.search(rf"^{name} \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text, re.MULTILINE)
    assert found, f"{name} is not in circuit/twila_load.spice"
    assert found.group(1) == found.group(2), f"{name} is not square"
    return float(found.group(1))


def script():
    return (ROOT / "layout" / "twila_load.tcl").read_text()


def test_lower_cells():
    sides = dict(re.findall(r"(\w) ([\d.]+)", re.search(r"set lower \[dict get \{([^}]*)\} \$half\]", script()).group(1)))
    for half in ("a", "b"):
        for cell in range(3):
            assert netlist_side(f"xc4{half}{cell}") == float(sides[half])


def test_upper_cells():
    side = float(re.search(r"lappend caps \[list xc3\$half\$k t\$half \$drain ([\d.]+)\]", script()).group(1))
    for half in ("a", "b"):
        for cell in range(7):
            assert netlist_side(f"xc3{half}{cell}") == side


def test_servo_capacitor():
    side = float(re.search(r"set caps \[list \[list xcq\$half q\$half vss ([\d.]+)\]\]", script()).group(1))
    for half in ("a", "b"):
        assert netlist_side(f"xcq{half}") == side
