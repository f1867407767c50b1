# ==============================================================================
# sensitivity.py    Ring against supply and temperature at fixed codes
# ==============================================================================
"""The DAC and bias are solved again at every supply and temperature, and the
ring then runs at their vint and vbp, so a figure holds the whole static
path from vdd or temperature to the spine at fixed codes."""

import json
import math
import re
import resource
from pathlib import Path

import oscillator
import spicerun

SUPPLY_STEP = 0.03
TEMPERATURES = (-40.0, 125.0)


# ------------------------------------------------------------------------------
# Corner header at another supply or temperature
# ------------------------------------------------------------------------------

def header_text(text, temp, vdd):
    """The corner's header with its .temp and vdd parameter replaced."""
    lines, found = [], set()
    for line in text.splitlines():
        if re.match(r"^\.temp\s", line, re.I):
            line = ".temp %g" % temp
            found.add("temp")
        elif re.match(r"^\.param\s+vdd\s*=", line, re.I):
            line = ".param vdd=%g" % vdd
            found.add("vdd")
        lines.append(line)
    missing = {"temp", "vdd"} - found
    if missing:
        raise spicerun.SimulationError("the corner header sets no %s" % " or ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def at_condition(env, tag, temp, vdd):
    path = Path(env["SIGNOFF_DIR"]) / ("header_%s.spice" % tag)
    path.write_text(header_text(Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd))
    return dict(env, SIGNOFF_HEADER=str(path), vdd=vdd, temp=temp)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def supply_gain(f_low, f_high, step):
    """d ln f / d vdd from runs at vdd minus and plus step."""
    if not (f_low > 0 and f_high > 0 and step > 0):
        raise ValueError("supply gain needs two positive frequencies and a positive step")
    return math.log(f_high / f_low) / (2 * step)


def conditions(env):
    """(tag, temperature, supply) of every run, the corner's own once."""
    corner = (env["temp"], env["vdd"])
    wanted = [("corner",) + corner,
              ("supply_low", env["temp"], env["vdd"] - SUPPLY_STEP),
              ("supply_high", env["temp"], env["vdd"] + SUPPLY_STEP)]
    wanted += [("temp_%s" % ("m%d" % -t if t < 0 else "%d" % t), t, env["vdd"])
               for t in TEMPERATURES if t != env["temp"]]
    return wanted


def ring_at(env, condition, points, prefix):
    """(tag, temp, label, f in Hz) at every code point for one condition."""
    tag, temp, vdd = condition
    at = env if tag == "corner" else at_condition(env, tag, temp, vdd)
    name = "%s_%s" % (prefix, tag)
    labels = list(points)
    levels = oscillator.dac_levels(at, [(points[k]["coarse"], points[k]["fine"]) for k in labels], name + "_dac")

    def one(job):
        label, level = job
        try:
            point = oscillator.ring_point(at, points[label]["band"], level["vint"], level["vbp"],
                                          "%s_%s" % (name, label), span=oscillator.SEARCH_WINDOW)
        except spicerun.SimulationError as error:
            # At the other end of the temperature range the corner's codes may
            # leave the ring's rail too low to start: the map then holds 0 Hz,
            # which the plant refuses, so a ramp through it cannot run.
            if not tag.startswith("temp_") or "fewer than 4 spine cycles" not in str(error):
                raise
            print("note: the ring stops at %g C at the %s codes (band %d, vint %.3f V)"
                  % (temp, label, points[label]["band"], level["vint"]), flush=True)
            return tag, temp, label, 0.0, level["vint"]
        return tag, temp, label, point["f_mhz"] * 1e6, level["vint"]

    return [one(job) for job in zip(labels, levels)]


def frequencies(env, codes):
    """Spine frequency in Hz at the N = 20 codes for every condition, by tag."""
    runs = oscillator.run_points(lambda condition: ring_at(env, condition, {"n20": codes}, "sens"),
                                 conditions(env))
    return [(tag, temp, f) for rows in runs for tag, temp, _, f, _ in rows]


def code_points(codes, level):
    """The code points of the temperature map beside the N = 20 codes.

    They span the corner frequencies a ramp at N = 20 uses: at ss the loop
    at -40 C needs codes near band 0's fastest, at ff at 125 C codes below
    the N = 12 ones, where the map is held at its end value.
    """
    return {"n12": {key: codes[12][key] for key in ("band", "coarse", "fine")},
            "b0_level": dict(band=0, coarse=level["coarse"], fine=128),
            "b0_fast": dict(band=0, coarse=0, fine=0)}


def temperature_map(env, points, n20):
    """Rows [temp, f_corner, f_temp] of every code point and each of
    -40 and 125 C other than the corner's, and the points' vint by tag."""
    wanted = [c for c in conditions(env) if not c[0].startswith("supply")]
    runs = [row for rows in oscillator.run_points(lambda c: ring_at(env, c, points, "temp_map"), wanted)
            for row in rows]
    frequency = {(tag, label): f for tag, _, label, f, _ in runs}
    vint = {(tag, label): v for tag, _, label, _, v in runs}
    for tag, temp, f in n20:
        frequency[(tag, "n20")] = f
    rows = [[temp, frequency[("corner", label)], frequency[(tag, label)]]
            for tag, temp, _ in wanted if tag != "corner" for label in list(points) + ["n20"]]
    return rows, frequency, vint


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(env, codes, level, say):
    """Adds the supply gain and the temperature map to the model bench's
    fit.json, the supply gain at the codes that lock N = 20."""
    n20 = frequencies(env, codes[20])
    runs = {tag: (temp, f) for tag, temp, f in n20}
    gain = supply_gain(runs["supply_low"][1], runs["supply_high"][1], SUPPLY_STEP)
    points = sorted({(temp, f) for tag, (temp, f) in runs.items() if not tag.startswith("supply")})

    before = children_cpu()
    extra = code_points(codes, level)
    rows, frequency, vint = temperature_map(env, extra, n20)
    cpu = children_cpu() - before

    path = Path(env["SIGNOFF_DIR"]) / "fit.json"
    params = json.loads(path.read_text())
    params.update(temp=env["temp"], supply_gain=gain, supply_step=SUPPLY_STEP,
                  temperature_points=[[temp, f] for temp, f in points],
                  temperature_map=rows,
                  sensitivity_codes={key: codes[20][key] for key in ("coarse", "band", "fine")},
                  temperature_map_codes=extra)
    path.write_text(json.dumps(params, indent=1) + "\n")

    say("supply_gain_per_v", gain)
    for temp, f in points:
        say("ring_n20_%s_mhz" % temp_tag(temp), f / 1e6)
    for (tag, label), f in sorted(frequency.items()):
        if label != "n20" and not tag.startswith("supply"):
            temp = env["temp"] if tag == "corner" else float(tag[5:].replace("m", "-"))
            say("ring_%s_%s_mhz" % (label, temp_tag(temp)), f / 1e6)
            say("ring_%s_%s_vint_v" % (label, temp_tag(temp)), vint[(tag, label)])
    print("note: supply gain from ring runs at the N = 20 codes (band %d, coarse %d, fine %d) at vdd plus "
          "and minus %.0f mV, and the temperature map from the N = 20 and N = 12 codes and band 0 at mid "
          "fine and at its fastest codes at -40 and 125 C, DAC and bias solved at each; the map's own "
          "runs took %.1f CPU s"
          % (codes[20]["band"], codes[20]["coarse"], codes[20]["fine"], 1e3 * SUPPLY_STEP, cpu), flush=True)
    return params


def temp_tag(temp):
    return "m%d" % -temp if temp < 0 else "%d" % temp
