# ==============================================================================
# netlist.py    Simulated netlist of the drawn ring
# ==============================================================================
"""The extraction lists every finger as a device of its own, about 1,900 in
all against the schematic's 130, which would make each whole-loop run several
times slower. Fingers that match in model, nets, width, length, junction
areas and perimeters are one instance of the kit's device with m set to
their count, which the model multiplies exactly. Joining them into one device
of summed width and ng would not be the same device: with explicit junctions
the model gives ng fingers about a quarter less drain capacitance than the
same fingers one by one. The follower well's junctions, which the extraction
cannot carry, are joined from the schematic's ring_well."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUFFIX = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError("not a number: %s" % text)
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def cell_lines(text, name):
    """The lines of one .subckt, its header first, continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside and line and not line.startswith("*"):
            lines.append(line)
        if inside and words[:1] and words[0].lower() == ".ends":
            return lines
    raise NetlistError("no complete .subckt %s" % name)


def merged(lines):
    """Identical MOS fingers joined by m; every other line kept."""
    groups, others = OrderedDict(), []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] not in "xX" or len(words) < 6 or words[5].lower() not in MOS:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = OrderedDict(w.split("=", 1) for w in words[6:])
        if "l" not in params or "w" not in params:
            raise NetlistError("%s has no w or l" % name)
        if "m" in params or number(params.get("ng", "1")) != 1:
            raise NetlistError("%s is not a single finger" % name)

        # a finger drawn the other way round keeps its junctions with their nets
        ends = sorted([(drain, params.pop("ad", "0"), params.pop("pd", "0")),
                       (source, params.pop("as", "0"), params.pop("ps", "0"))],
                      key=lambda end: (end[0], number(end[1]), number(end[2])))
        rest = tuple((field, number(value) if NUMBER.match(value) else value) for field, value in params.items())
        key = (model.lower(), gate, bulk,
               tuple((net, number(area), number(perimeter)) for net, area, perimeter in ends), rest)
        if key not in groups:
            groups[key] = dict(ends=ends, gate=gate, bulk=bulk, model=model, params=params, count=0)
        groups[key]["count"] += 1

    devices = []
    for index, group in enumerate(groups.values()):
        (drain, ad, pd), (source, as_, ps) = group["ends"]
        fields = list(group["params"].items()) + [("ad", ad), ("pd", pd), ("as", as_), ("ps", ps),
                                                  ("m", str(group["count"]))]
        words = ["XM%d" % index, drain, group["gate"], source, group["bulk"], group["model"]]
        devices.append(" ".join(words + ["%s=%s" % field for field in fields]))
    return [lines[0]] + devices + others + [lines[-1]], len(groups)


def build(extracted_text, schematic_text, cell="ring"):
    lines = cell_lines(extracted_text, cell)
    well = cell_lines(schematic_text, "ring_well")
    body, count = merged(lines)
    body.insert(-1, "Xwell vring vint vss ring_well")
    return "\n".join(["* %s: drawn ring, extracted, with identical fingers joined and the well's junctions" % cell,
                      "* written by layout/netlist.py from the extraction and the schematic; not for editing",
                      *body, "", *well, ""]), count


def main(extracted, schematic, output):
    text, count = build(Path(extracted).read_text(), Path(schematic).read_text())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print("%s: %d devices after joining identical fingers" % (output, count))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist.py EXTRACTED.spice SCHEMATIC.sp OUTPUT.spice")
    main(*sys.argv[1:])
