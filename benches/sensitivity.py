# ==============================================================================
# sensitivity.py    Ring at the N = 20 codes against supply and temperature
# ==============================================================================
"""The DAC and bias are solved again at every supply and temperature, and the
ring then runs at their vint and vbp, so a figure holds the whole static
path from vdd or temperature to the spine at fixed codes."""

import json
import math
import re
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


def frequencies(env, codes):
    """Spine frequency in Hz at the codes for every condition, by tag."""
    def one(condition):
        tag, temp, vdd = condition
        at = env if tag == "corner" else at_condition(env, tag, temp, vdd)
        name = "sens_%s" % tag
        level = oscillator.dac_levels(at, [(codes["coarse"], codes["fine"])], name + "_dac")[0]
        point = oscillator.ring_point(at, codes["band"], level["vint"], level["vbp"], name,
                                      span=oscillator.SEARCH_WINDOW)
        return tag, temp, point["f_mhz"] * 1e6

    return oscillator.run_points(one, conditions(env))


def run(env, codes, say):
    """Adds the supply gain and the temperature points to the model bench's
    fit.json, at the codes that lock N = 20."""
    runs = {tag: (temp, f) for tag, temp, f in frequencies(env, codes)}
    gain = supply_gain(runs["supply_low"][1], runs["supply_high"][1], SUPPLY_STEP)
    points = sorted({(temp, f) for tag, (temp, f) in runs.items() if not tag.startswith("supply")})

    path = Path(env["SIGNOFF_DIR"]) / "fit.json"
    params = json.loads(path.read_text())
    params.update(temp=env["temp"], supply_gain=gain, supply_step=SUPPLY_STEP,
                  temperature_points=[[temp, f] for temp, f in points],
                  sensitivity_codes={key: codes[key] for key in ("coarse", "band", "fine")})
    path.write_text(json.dumps(params, indent=1) + "\n")

    say("supply_gain_per_v", gain)
    for temp, f in points:
        say("ring_n20_%s_mhz" % ("m%d" % -temp if temp < 0 else "%d" % temp), f / 1e6)
    print("note: supply gain and temperature ramp from ring runs at the N = 20 codes (band %d, coarse %d, "
          "fine %d) at vdd plus and minus %.0f mV and at -40 and 125 C, DAC and bias solved at each"
          % (codes["band"], codes["coarse"], codes["fine"], 1e3 * SUPPLY_STEP), flush=True)
    return params
