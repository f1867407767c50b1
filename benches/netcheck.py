# ==============================================================================
# netcheck.py    Corner and transistor-level checks on sign-off inputs
# ==============================================================================
"""The sign-off tool's kind models does not check that the corner is present,
that a block is transistors, or that a figure comes from a simulation. A bench
calls these before it simulates, and stops on any finding."""

import ast
import json
import operator
import os
import re
import tomllib
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "isolbox"}
WIRE_LOAD = re.compile(r"^cw", re.IGNORECASE)
TECH_MOD = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
INNER_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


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


def check_transistor_level(netlist_text, cells, extracted=()):
    """Each named cell, and all it calls, holds only kit devices and wire loads.

    The cells in extracted come from a drawn layout, whose wire loads are the
    extraction's own capacitors under any name.
    """
    defined = subcircuits(netlist_text)
    extracted = {cell.lower() for cell in extracted}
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
            elif kind == "c" and (WIRE_LOAD.match(line.split()[0]) or name in extracted):
                continue
            elif kind == "r" and name in extracted:
                # the extraction ties floating metal to ground through 1e15 ohm
                continue
            elif kind == ".":
                if line.split()[0].lower() not in (".param",):
                    findings.append("%s: control line %s" % (name, line.split()[0]))
            else:
                findings.append("%s: element %s is not a kit device" % (name, line.split()[0]))
    if findings:
        raise NetlistError("not transistor level: " + "; ".join(findings[:8]))


# ------------------------------------------------------------------------------
# PCell limits
# ------------------------------------------------------------------------------

def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def spice_value(text, context):
    """A plain number, or a braced expression of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    source = INNER_NUMBER.sub(lambda m: repr(spice_number(m.group(0))), text[1:-1].lower())

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in context:
            return context[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(text)

    try:
        return walk(ast.parse(source, mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise ValueError(text)


def tech_mod_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the PCell limits cannot be read")
    return Path(root) / TECH_MOD


def read_pcell_limits(path):
    """Limits of the drawn devices, from the kit's PCell parameter file."""
    try:
        pcells = json.loads(Path(path).read_text())["pcells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError("PCell limits unreadable in %s: %s" % (path, error))

    def value(key):
        try:
            return spice_number(str(pcells[key]))
        except (KeyError, ValueError):
            raise NetlistError("PCell limit %s missing or garbled in %s" % (key, path))

    # The MOS width limits hold for one finger (w/ng), the width the PCell draws.
    limits = {}
    for device, prefix in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        limits[device] = dict(ng=(1, value(prefix + "_maxNG")),
                              finger_w=(value(prefix + "_minW"), value(prefix + "_maxW")),
                              l=(value(prefix + "_minL"), value(prefix + "_maxL")))
    limits["rppd"] = dict(w=(value("rppd_minW"), value("rppd_maxW")),
                          l=(value("rppd_minL"), value("rppd_maxL")),
                          b=(value("rppd_minB"), value("rppd_maxB")),
                          ps=(value("rppd_minPS"), value("rppd_maxPS")))
    limits["cap_cmim"] = dict(w=(value("cmim_minLW"), value("cmim_maxLW")),
                              l=(value("cmim_minLW"), value("cmim_maxLW")),
                              c=(value("cmim_minC"), value("cmim_maxC")),
                              area_cap=value("cmim_caspec"), edge_cap=value("cmim_cpspec"))
    limits["isolbox"] = dict(w=(value("isolbox_minLW"), value("isolbox_maxLW")),
                             l=(value("isolbox_minLW"), value("isolbox_maxLW")))
    return limits


def instance_parameters(line):
    params = {}
    for word in line.split()[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    return params


def device_sizes(device, params, context):
    """The sizes a PCell is drawn from. A missing size takes the model's default
    where it has one, and a size that cannot be evaluated cannot be checked."""
    defaults = {"ng": "1", "b": "0", "ps": "0.18u"}
    wanted = {"sg13_lv_nmos": ("w", "l", "ng"), "sg13_lv_pmos": ("w", "l", "ng"),
              "rppd": ("w", "l", "b", "ps"), "cap_cmim": ("w", "l"), "isolbox": ("w", "l")}[device]
    sizes = {}
    for key in wanted:
        text = params.get(key, defaults.get(key))
        if text is None:
            raise ValueError("no %s" % key)
        sizes[key] = spice_value(text, context)
    if "ng" in sizes:
        if sizes["ng"] < 1 or sizes["ng"] != int(sizes["ng"]):
            raise ValueError("ng=%s" % params.get("ng"))
        sizes["finger_w"] = sizes["w"] / sizes["ng"]
    return sizes


def limit_findings(device, sizes, limits):
    rules = limits[device]
    if device == "cap_cmim":
        sizes = dict(sizes, c=rules["area_cap"] * sizes["w"] * sizes["l"]
                     + rules["edge_cap"] * 2 * (sizes["w"] + sizes["l"]))
    findings = []
    for key, bounds in rules.items():
        if not isinstance(bounds, tuple):
            continue
        low, high = bounds

        # a relative margin keeps a size written at its limit lawful
        if sizes[key] < low * (1 - 1e-9):
            findings.append("%s %.4g under %.4g" % (key, sizes[key], low))
        elif sizes[key] > high * (1 + 1e-9):
            findings.append("%s %.4g over %.4g" % (key, sizes[key], high))
    return findings


def parameter_scopes(text):
    """Global .param values, and each subcircuit's header defaults, own .param
    values and body."""
    globals_, cells, current = {}, {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            defaults = instance_parameters(" ".join(w for w in words if w.lower() != "params:"))
            cells[current] = dict(defaults=defaults, params={}, body=[])
        elif key == ".ends":
            current = None
        elif key == ".param":
            target = globals_ if current is None else cells[current]["params"]
            target.update(instance_parameters(" ".join(words)))
        elif current is not None:
            cells[current]["body"].append(line)
        elif key.startswith("x"):
            cells.setdefault("", dict(defaults={}, params={}, body=[]))["body"].append(line)
    return globals_, cells


def resolve(params, context):
    values = dict(context)
    for key, text in params.items():
        values[key] = spice_value(text, values)
    return values


def check_pcell_limits(netlist_text, limits, drawn=()):
    """Every kit device must be drawable by its PCell at every parameter set it
    is called with, and no instance may carry m=, because a multiplier hides
    devices the layout must repeat.

    A drawn cell is left out: its devices are the PCells placed in its layout,
    and its simulated netlist joins its identical fingers by m on the kit's device.
    """
    globals_, cells = parameter_scopes(netlist_text)
    drawn = {cell.lower() for cell in drawn}
    try:
        top = resolve(globals_, {})
    except ValueError as error:
        raise NetlistError("past the kit's PCell limits: global parameter cannot be read (%s)" % error)
    findings, seen = [], set()

    def visit(cell, overrides, path):
        if len(path) > 20:
            findings.append("%s: nested deeper than 20 levels" % "/".join(path))
            return
        context = resolve(cells[cell]["params"], dict(resolve(cells[cell]["defaults"], top), **overrides))
        key = (cell, tuple(sorted(context.items())))
        if key in seen or cell in drawn:
            return
        seen.add(key)
        for line in cells[cell]["body"]:
            if line[0].lower() != "x":
                continue
            name = "/".join(path + [line.split()[0]])
            params = instance_parameters(line)
            if "m" in params:
                findings.append("%s: m=%s, repeat the instance instead" % (name, params["m"]))
            target = instance_target(line)
            try:
                if target in limits:
                    sizes = device_sizes(target, params, context)
                    findings.extend("%s: %s %s" % (name, target, text)
                                    for text in limit_findings(target, sizes, limits))
                elif target in cells:
                    overrides = {k: spice_value(v, context) for k, v in params.items()}
                    visit(target, overrides, path + [line.split()[0]])
            except ValueError as error:
                findings.append("%s: size cannot be read (%s)" % (name, error))

    for cell in cells:
        try:
            visit(cell, {}, [cell] if cell else [])
        except ValueError as error:
            findings.append("%s: parameter cannot be read (%s)" % (cell, error))
    unique = list(dict.fromkeys(findings))
    if unique:
        raise NetlistError("past the kit's PCell limits: " + "; ".join(unique[:8])
                           + ("" if len(unique) <= 8 else "; and %d more" % (len(unique) - 8)))


def drawn_cells(config):
    """Cells that a configuration simulates from their layout's extraction."""
    try:
        with open(config, "rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError("configuration unreadable: %s" % error)
    return [entry["name"] for entry in entries if entry.get("layout") or entry.get("netlist")]


def netlist_text(path, depth=0):
    """A netlist with its .include lines replaced by the files they name.

    A cell given as its own netlist comes into the sign-off's netlist by an
    .include, so the checks must read through it.
    """
    path = Path(path)
    if depth > 10:
        raise NetlistError("%s: includes nested deeper than 10 levels" % path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError("netlist unreadable: %s" % error)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".inc") and len(words) > 1:
            named = Path(words[1].strip("'\""))
            lines.append(netlist_text(named if named.is_absolute() else path.parent / named, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def check_inputs(env, cells, extracted=()):
    check_header(Path(env["SIGNOFF_HEADER"]).read_text(), env["SIGNOFF_PROCESS"],
                 env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"])
    netlist = netlist_text(env["SIGNOFF_NETLIST"])
    check_transistor_level(netlist, cells, extracted)
    check_pcell_limits(netlist, read_pcell_limits(tech_mod_path()), extracted)
