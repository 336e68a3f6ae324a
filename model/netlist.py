# ==============================================================================
# netlist.py   DAC groups read from the sign-off netlist
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

GROUPS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "BX"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    port: str
    units: int          # m, the count that sets the value
    mult: int           # scales the kit's mismatch draw by 1 / sqrt(mult)
    width_um: float
    length_um: float


def logical_lines(text):
    """Lines of a SPICE text with each continuation joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuit(text, name):
    """Body lines of one .subckt, continuation lines joined."""
    inside, body = False, []
    for line in (raw.strip() for raw in logical_lines(text)):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            body = [line]
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise NetlistError(f"no complete .subckt {name} in the netlist")


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def number(text, what):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"{what} = {text} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def dac_groups(path):
    """The ten capacitor groups of cdac, B9 first, as the netlist gives them."""
    text = Path(path).read_text()
    body = subcircuit(text, "cdac")
    ports = [port.upper() for port in body[0].split()[2:]]
    if ports[:1] != ["TOP"] or sorted(ports[1:]) != sorted(GROUPS):
        raise NetlistError(f"cdac has ports {' '.join(ports)}")

    groups = {}
    for line in body[1:]:
        words = line.split()
        if not any(word.lower() == MIM for word in words):
            continue
        nodes = [word.upper() for word in words[1:3]]
        if nodes[0] != "TOP" or nodes[1] not in GROUPS:
            raise NetlistError(f"MIM capacitor {words[0]} is not between TOP and a group: {line}")
        values = parameters(words)
        for key in ("w", "l", "m", "mult"):
            if key not in values:
                raise NetlistError(f"{words[0]} has no {key}")
        units = number(values["m"], f"{words[0]} m")
        mult = number(values["mult"], f"{words[0]} mult")
        if units != int(units) or units < 1 or mult != int(mult) or mult < 1:
            raise NetlistError(f"{words[0]} has m = {values['m']} and mult = {values['mult']}")
        if nodes[1] in groups:
            raise NetlistError(f"group {nodes[1]} has more than one capacitor")
        groups[nodes[1]] = Group(nodes[1], int(units), int(mult),
                                 number(values["w"], f"{words[0]} w"),
                                 number(values["l"], f"{words[0]} l"))

    missing = [port for port in GROUPS if port not in groups]
    if missing:
        raise NetlistError(f"cdac has no capacitor on {' '.join(missing)}")
    return [groups[port] for port in GROUPS]
