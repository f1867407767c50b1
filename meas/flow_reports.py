# ==============================================================================
# flow_reports.py    Slack, rule check and power read from the flow
# ==============================================================================

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report that is missing a figure or holds a line that cannot be read."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def worst_slack(text, path):
    """Worst slack in ns of OpenSTA's 'worst slack max|min VALUE' line.

    path is "max" (setup) or "min" (hold). The line must appear exactly once,
    and INF, which OpenSTA prints where nothing is constrained, is refused.
    """
    if path not in ("max", "min"):
        raise ValueError("path is 'max' or 'min'")
    found = [line.split()[3:] for line in text.splitlines()
             if line.split()[:3] == ["worst", "slack", path]]
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {path}' line, found {len(found)}")
    if len(found[0]) != 1:
        raise ReportError(f"worst slack {path}: garbled line")
    return _number(found[0][0], f"worst slack {path}")


def worst(values):
    """Lowest of the corners' slacks, with the corner that gives it."""
    if not values:
        raise ReportError("no corner was timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def design_figures(text):
    """The 'design NAME VALUE' lines that the timing script prints."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "design":
            continue
        if len(words) != 3:
            raise ReportError(f"garbled design line: '{line.strip()}'")
        if words[1] in figures:
            raise ReportError(f"design figure {words[1]} printed twice")
        figures[words[1]] = _number(words[2], words[1])
    for name in ("cells", "cell_area_um2", "core_area_um2"):
        if name not in figures:
            raise ReportError(f"design figure {name} is missing")
    return figures


# ------------------------------------------------------------------------------
# Rule check
# ------------------------------------------------------------------------------

def drc_violations(text):
    """Violations in a report of the detailed router or of its check.

    Each violation is three lines: its type, its sources and its box. An empty
    report means a clean layout; any other line is refused.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("rule check report is cut short")
    count = 0
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", box)):
            raise ReportError(f"garbled rule check entry at '{kind}'")
        count += 1
    return count


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_by_corner(text, corners):
    """Total power in W at each corner, from the flow's final report.

    The report's power section holds one table a corner, headed 'Corner: NAME',
    whose Total row gives internal, switching, leakage and total power. Every
    corner asked for must be there, once.
    """
    heading = re.search(r"^\S+ report_power\s*$", text, re.MULTILINE)
    if heading is None:
        raise ReportError("the report has no report_power section")
    section = text[heading.end():]
    end = re.search(r"^={10,}", section, re.MULTILINE)
    if end is not None:
        section = section[:end.start()]

    power = {}
    corner = None
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["Corner:"]:
            if len(words) != 2:
                raise ReportError(f"garbled corner line: '{line.strip()}'")
            corner = words[1]
            if corner in power:
                raise ReportError(f"corner {corner} reported twice")
        elif words[:1] == ["Total"]:
            if corner is None:
                raise ReportError("a power Total row stands before any corner")
            if len(words) != 6 or not words[5].endswith("%"):
                raise ReportError(f"garbled power Total row at corner {corner}")
            values = [_number(word, f"power at {corner}") for word in words[1:5]]
            if values[3] <= 0:
                raise ReportError(f"total power at {corner} is not positive")
            if not math.isclose(sum(values[:3]), values[3], rel_tol=0.02):
                raise ReportError(f"power at {corner}: the parts do not add up to the total")
            power[corner] = values[3]
            corner = None
    missing = [name for name in corners if name not in power]
    if missing:
        raise ReportError(f"no power total at {', '.join(missing)}")
    return {name: power[name] for name in corners}


def highest(values):
    """Highest of the corners' powers, with the corner that gives it."""
    if not values:
        raise ReportError("no corner was reported")
    corner = max(values, key=lambda name: values[name])
    return values[corner], corner
