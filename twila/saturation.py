"""Saturation margins of twila_diff's current sources and cascodes.

The extracted layout numbers its devices and gives every finger a line of its
own, so a schematic device is found there by its drain, gate, source and body
nets. Magic may write a finger with drain and source exchanged, so both orders
match. The margin of a device is |V_DS| less |V_DSAT|.
"""
import math
import re


class SaturationError(ValueError):
    pass


def subcircuit(text, cell):
    """Instance lines of one subcircuit, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(words)
    raise SaturationError(f"no complete subcircuit {cell}")


def mos_devices(text, cell):
    """MOS instances of a cell as (name, drain, gate, source, body, model), in lower case."""
    found = []
    for words in subcircuit(text, cell):
        words = [word.lower() for word in words]
        if words[0].startswith("x") and len(words) > 5 and re.search(r"__[np]fet_", words[5]):
            found.append((words[0], *words[1:6]))
    return found


def find(devices, wanted):
    """Name of the first device with the wanted nets and model, drain and source in either order."""
    _, drain, gate, source, body, model = wanted
    for name, d, g, s, b, m in devices:
        if m == model and g == gate and b == body and sorted((d, s)) == sorted((drain, source)):
            return name
    raise SaturationError(f"{wanted[0]}: no {model} with drain {drain}, gate {gate}, source {source}, body {body}")


def probe(block_path, name, model, parameter):
    return f"@m.{block_path}.{name}.m{model}[{parameter}]"


FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_probes(log, expected):
    """Values of the expected names from ngspice's echo lines; every one must be there and finite."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SaturationError(f"{match.group(1)}: unparsed value {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise SaturationError(f"{match.group(1)}: value {value} is not finite")
            values[match.group(1)] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SaturationError(f"{len(missing)} probes missing from the log, first {missing[0]}")
    return values


def margin(vds, vdsat):
    return abs(vds) - abs(vdsat)
