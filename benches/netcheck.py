# ==============================================================================
# netcheck.py    Corner and transistor-level checks on sign-off inputs
# ==============================================================================
"""The sign-off tool's kind models does not check that the corner is present,
that a block is transistors, or that a figure comes from a simulation. A bench
calls these before it simulates, and stops on any finding."""

import re
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "isolbox"}
WIRE_LOAD = re.compile(r"^cw", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# corner header
# ------------------------------------------------------------------------------

def check_header(header_text, process, temp, vdd):
    """The header must load the corner's MOS models, temperature and supply."""
    text = header_text.lower()
    if not re.search(r"^\.lib\s+\S*cornermoslv\.lib\s+mos_%s\b" % re.escape(process.lower()), text, re.M):
        raise NetlistError("header does not load the %s MOS corner" % process)
    found = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M)
    if not found or abs(float(found.group(1)) - float(temp)) > 1e-6:
        raise NetlistError("header temperature is not %s" % temp)
    found = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found or abs(float(found.group(1)) - float(vdd)) > 1e-9:
        raise NetlistError("header supply is not %s" % vdd)


# ------------------------------------------------------------------------------
# transistor-level netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif key == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
    return cells


def instance_target(line):
    """The subcircuit an X line calls: the last word that is not a parameter."""
    words = [w for w in line.split()[1:] if "=" not in w and not w.startswith("{")]
    return words[-1].lower() if words else ""


def check_transistor_level(netlist_text, cells):
    """Each named cell, and all it calls, holds only kit devices and wire loads."""
    defined = subcircuits(netlist_text)
    findings = []
    for cell in cells:
        if cell.lower() not in defined:
            findings.append("%s: not in the netlist" % cell)
    for name, body in defined.items():
        for line in body:
            kind = line[0].lower()
            if kind == "x":
                target = instance_target(line)
                if target not in KIT_DEVICES and target not in defined:
                    findings.append("%s: %s calls %s, neither a kit device nor a cell" % (name, line.split()[0], target))
            elif kind == "c" and WIRE_LOAD.match(line.split()[0]):
                continue
            elif kind == ".":
                if line.split()[0].lower() not in (".param",):
                    findings.append("%s: control line %s" % (name, line.split()[0]))
            else:
                findings.append("%s: element %s is not a kit device" % (name, line.split()[0]))
    if findings:
        raise NetlistError("not transistor level: " + "; ".join(findings[:8]))


def check_inputs(env, cells):
    check_header(Path(env["SIGNOFF_HEADER"]).read_text(), env["SIGNOFF_PROCESS"],
                 env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"])
    check_transistor_level(Path(env["SIGNOFF_NETLIST"]).read_text(), cells)
