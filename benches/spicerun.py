# ==============================================================================
# spicerun.py    Compose and run ngspice decks for command benches
# ==============================================================================
"""Decks are composed from the sign-off header, the cell netlist and a body.

Every figure a bench prints must come out of an ngspice run that ended
cleanly; anything else raises, so a broken run is never read as a result.
"""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(?i)(^error|fatal|aborted|timestep too small|singular matrix|"
                   r"could not find|unknown (subckt|model|parameter)|no such vector|"
                   r"simulation\(s\) aborted|measure .* failed)")

CPU = {}
PROGRESS = threading.Lock()


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------------

def signoff_env():
    """The corner's header, netlist and run folder, as the sign-off tool sets them."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off tool: %s unset" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise SimulationError("%s names a missing file: %s" % (key, env[key]))
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    return env


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (pdk / name).is_file():
            raise SimulationError("kit model library missing: %s" % (pdk / name))
        lines.append("osdi %s" % (pdk / name))
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def compose(title, header, netlist, body):
    """A deck: title line, corner header, cells, then the bench body."""
    return "\n".join([title,
                      ".include %s" % header,
                      ".include %s" % netlist,
                      body.strip(),
                      ".end", ""])


def deck_file(path, header, netlist):
    """A bench deck of the project, with the corner's header and cells put in."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return compose(lines[0], header, netlist, "\n".join(body))


def run(deck_text, folder, name):
    """Run one deck in batch mode and return its printed figures.

    Raises SimulationError on a non-zero exit, an ngspice error line, or a
    figure line that does not parse. The run's start and end, with its CPU
    and wall seconds, go to stderr, which the sign-off keeps in the run
    folder's command.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        write_spiceinit(folder)
    deck = folder / ("%s.sp" % name)
    log = folder / ("%s.log" % name)
    deck.write_text(deck_text)
    progress("%s started" % name)
    wall = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    CPU[name] = seconds
    progress("%s ended, exit %d, %.1f CPU s, %.0f s" % (name, process.returncode, seconds, time.monotonic() - wall))
    output = log.read_text()
    if process.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, process.returncode, log))
    for line in output.splitlines():
        if FATAL.search(line.strip()):
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    return parse_figures(output, name)


def progress(message):
    """One line on stderr, stamped in UTC.

    Runs in parallel threads share stderr, so each line goes out in a single
    write. The line must hold no '=', which would read as a figure.
    """
    line = "%s ngspice %s\n" % (time.strftime("%H:%M:%S", time.gmtime()), message)
    with PROGRESS:
        sys.stderr.write(line)
        sys.stderr.flush()


def bench_cpu_seconds():
    """CPU seconds of this process and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def statistics(log):
    """Accepted time points and CPU seconds of the transient, from ngspice's rusage."""
    found = {}
    for key, pattern in (("accepted", r"^Accepted timepoints\s*=\s*(\S+)"),
                         ("points", r"^Transient timepoints\s*=\s*(\S+)"),
                         ("seconds", r"^Transient analysis time\s*=\s*(\S+)")):
        match = re.search(pattern, log, re.MULTILINE)
        if not match:
            raise SimulationError("run statistics missing: %s" % key)
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise SimulationError("run statistics garbled: %s" % match.group(0)) from None
    return found


def parse_figures(text, name="deck"):
    figures = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith(("*", "Warning", "Note")):
            continue
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError("%s: figure line does not parse: %s" % (name, line.strip()))
    return figures


def require(figures, names, deck):
    """Every named figure must have been printed by the run."""
    missing = [n for n in names if n not in figures]
    if missing:
        raise SimulationError("%s printed no %s" % (deck, ", ".join(missing)))
    return [figures[n] for n in names]
