# ==============================================================================
# tran10.py    Ten reference cycles on transistors alone
# ==============================================================================
"""The whole loop as transistors. A run started in lock lasts ten reference
cycles and gives the counts and the power. A run started with a phase offset
lasts until ref's first falling edge and gives the pump's and the decision's
sign. The logic's codes are held by DC sources, because no code may move in
ten cycles at the tracking step."""

import numpy as np

import spicerun
from meas import waveform
from model.loop import icp_select
from noise import read_raw

TITLE = "satloop ten-cycle transistor run"
T_REF = 40e-9
RELEASE = 30e-9
RREF = 200
STEP = 40e-12
PRE_TAIL = 1e-9

# The run in lock is counted over ten reference cycles. A run with an offset
# ends 1 ns after ref's first falling edge, where the decision is read.
LOCK_CYCLES = 10.25
SHORT_CYCLES = 0.525

# ref reaches its half level 57 ps after its pulse starts: half the 100 ps
# ramp, and the 200 ohm source into the PFD and retime inputs (measured in
# the 20 ps runs at ss). Near lock this is a third of the offset, so ref is
# placed early by it.
REF_DELAY = 57e-12
RECORD = ["v(ref)", "v(fb)", "v(clk_out)", "v(early)", "v(xdut.vp)", "v(xdut.vbp)", "i(vsup)"]

# The runs of one N start from the state that a shared start run reaches
# 3 ns before the divider's release, so the ring's start is simulated once.
# The state is held as node voltages through the next operating point, which
# drops the capacitors' currents, so the pre-run that places ref starts from
# it as well and those runs follow one trajectory up to ref. A run whose ref
# or fb edge comes less than RESTART_MARGIN after the restart (fb 15 ns late)
# starts cold, because the charge is read from 2.2 ns and one ring period
# (at most T_REF / 12) before the first edge.
RESTART = RELEASE - 3e-9
RESTART_MARGIN = 2.5e-9 + T_REF / 12

# The runs in lock feed every block's vdd through a 0 V source of its own in
# a copy of the top level, so their power is also given block by block.
BLOCK_SUPPLY = "vsup_"


def pfd_idle(prefix, vdd):
    """Initial conditions that start the PFD with both flip-flops cleared.

    Without them the operating point can leave a flip-flop set, so the pump
    runs before the first edge.
    """
    nodes = {"up": 0, "dn": 0, "upb": vdd, "dnb": vdd,
             "xpfd.qu": 0, "xpfd.qd": 0, "xpfd.xfu.qb": vdd, "xpfd.xfd.qb": vdd}
    return ".ic " + " ".join("v(%s%s)=%g" % (prefix, node, value) for node, value in nodes.items())


def code_sources(codes, n, vdd):
    p, s = n // 2, n % 2
    if "gain" not in codes:
        raise spicerun.SimulationError("the codes carry no gain count, so no pump setting can be chosen")
    isel = icp_select(n, codes["band"], int(codes["gain"]))
    bits = {}
    for k in range(8):
        bits["f%d" % k] = (codes["fine"] >> k) & 1
    for k in range(6):
        bits["c%d" % k] = (codes["coarse"] >> k) & 1
    for k in range(3):
        bits["band%d" % k] = (codes["band"] >> k) & 1
        bits["isel%d" % k] = (isel >> k) & 1
    for k in range(4):
        bits["p%d" % k] = (p >> k) & 1
    bits["s"] = s
    bits["gate_en"] = 1
    # the runs start in lock, so the loop is closed and vint tracks
    for name in ("pfd_hold", "force_up", "force_down", "vint_fast"):
        bits[name] = 0
    return ["v%s %s 0 %g" % (name, name, vdd * value) for name, value in bits.items()]


def lock_step(n):
    """Largest step of the run in lock: 50 steps a ring cycle at N x 25 MHz.

    Only the counts and the power come from that run. The runs with an
    offset keep STEP at every N, because their signs are read within
    picoseconds of the balance point.
    """
    return T_REF / n / 50


def start_lines(state, vdd):
    """Initial conditions: the shared start's node voltages, or a cold start."""
    if state is None:
        return [".ic v(xdut.ring_out)=0", pfd_idle("xdut.", vdd)]
    items = ["v(%s)=%.9g" % (node, value) for node, value in sorted(state.items())]
    return [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def split_supplies(text):
    """The top level with each block's vdd pin on a node of its own, fed from
    vdd through a 0 V source, and the names of those sources' currents."""
    lines = text.splitlines()
    out = []
    currents = []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "satloop":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            if words.count("vdd") != 1:
                raise spicerun.SimulationError("%s: %d vdd pins in the top level" % (words[0], words.count("vdd")))
            instance = words[0]
            node = "vdd_" + instance
            out.append(" ".join(node if word == "vdd" else word for word in words))
            out.append("%s%s vdd %s 0" % (BLOCK_SUPPLY, instance, node))
            currents.append("i(v.xdut.%s%s)" % (BLOCK_SUPPLY, instance))
            continue
        out.append(line)
    if not currents:
        raise spicerun.SimulationError("the top level holds no block instance")
    return "\n".join(out) + "\n", currents


def deck(env, codes, n, ref_first, stop, name, control=None, step=STEP, state=None, top=None, record=RECORD):
    """A run from a cold start at time 0, or from state at RESTART.

    Times in the arguments are those of a cold start; a deck started from
    state runs RESTART earlier on its own clock. top replaces the top level's
    file.
    """
    vdd = env["vdd"]
    t0 = 0.0 if state is None else RESTART
    ports = ("ref clk_out early fb f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5 band0 band1 band2 "
             "isel0 isel1 isel2 p0 p1 p2 p3 s gate_en div_rstb "
             "pfd_hold force_up force_down vint_fast pre_count vdd 0")
    if ref_first is None:
        ref = "vref refsrc 0 0"
    else:
        ref = ("vref refsrc 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
               % (vdd, (ref_first - t0) * 1e9, (T_REF / 2 - 100e-12) * 1e9, T_REF * 1e9))
    release = (RELEASE - t0) * 1e9
    lines = ["vsup vdd 0 {vdd}",
             ref,
             "rref refsrc ref %d" % RREF,
             "vrst div_rstb 0 pwl(0 0 %.6gn 0 %.6gn %g)" % (release, release + 0.1, vdd),
             "xdut %s satloop" % ports,
             "cspine clk_out 0 1p"]
    lines += start_lines(state, vdd)
    lines += [".include %s" % (top or env["TOP"]),
              ".option method=trap"]
    lines += code_sources(codes, n, vdd)
    if control is None:
        control = ["tran %.4gp %.6gn 0 %.4gp" % (step * 1e12, (stop - t0) * 1e9, step * 1e12)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += control
    lines += ["wrdata %s.dat %s" % (name, " ".join(record)),
              "quit",
              ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def until_first_fb_edge(vdd, stop, t0=0.0):
    """Transient control that ends PRE_TAIL after fb first rises past the
    divider's reset. A run where fb is already high at the release ends
    there, and the missing edge is caught when the waveform is read."""
    return ["stop when time > %g" % (RELEASE - t0),
            "tran %.4gp %.6gn 0 %.4gp" % (STEP * 1e12, (stop - t0) * 1e9, STEP * 1e12),
            "delete all",
            "stop when v(fb) > %g" % (vdd / 2),
            "resume",
            "let tail_end = time[length(time) - 1] + %g" % PRE_TAIL,
            "delete all",
            "stop when time > $&tail_end",
            "resume"]


def read_run(folder, name, state, record=RECORD):
    """A run's recorded vectors, its time on a cold start's clock."""
    t, v = waveform.read_wrdata("%s/%s.dat" % (folder, name), record)
    return (t if state is None else t + RESTART), v


def state_at(names, data, time_name="time"):
    """Node voltages at the last point of a raw file's vectors.

    Branch currents and nodes inside a device (named with '#') are left out,
    because .ic can set neither.
    """
    if time_name not in names or data.shape[0] < 1:
        raise spicerun.SimulationError("the start run wrote no time point")
    state = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = float(data[-1, index])
    for node in ("xdut.ring_out", "xdut.vp", "xdut.vbp", "fb"):
        if node not in state:
            raise spicerun.SimulationError("the start run holds no voltage at %s" % node)
    return state


def start_state(env, codes, n):
    """Node voltages at RESTART from a cold start with ref held low."""
    folder = env["SIGNOFF_DIR"]
    name = "t10_start_n%d" % n
    control = ["set filetype=ascii",
               "tran %.4gp %.6gn %.6gn %.4gp" % (STEP * 1e12, RESTART * 1e9, (RESTART - 2 * STEP) * 1e9,
                                                 STEP * 1e12),
               "write %s.raw" % name]
    spicerun.run(deck(env, codes, n, None, RESTART, name, control), folder, name)
    names, data = read_raw("%s/%s.raw" % (folder, name))
    if abs(data[-1, names.index("time")] - RESTART) > STEP:
        raise spicerun.SimulationError("%s: the start run ended at %.4g s" % (name, data[-1, names.index("time")]))
    return state_at(names, data)


def first_fb_edge(env, codes, n, state=None):
    """Time of fb's first rising edge after the divider's reset, with ref held low.

    Until ref's first edge the run with ref is the same as this one, so ref
    can be placed against this edge with the offset wanted.
    """
    folder = env["SIGNOFF_DIR"]
    name = "t10_pre_n%d" % n
    stop = RELEASE + 100e-9
    t0 = 0.0 if state is None else RESTART
    spicerun.run(deck(env, codes, n, None, stop, name, until_first_fb_edge(env["vdd"], stop, t0), state=state),
                 folder, name)
    t, v = read_run(folder, name, state)
    edges = waveform.edges(t, v["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > RELEASE]
    if len(edges) < 1:
        raise spicerun.SimulationError("%s: the divider gave no fb edge" % name)
    return edges[0]


def case_name(n, offset):
    if offset == 0:
        return "n%d_lock" % n
    size = "%dns" % round(abs(offset) * 1e9) if abs(offset) >= 1e-9 else "%dps" % round(abs(offset) * 1e12)
    return "n%d_%s_%s" % (n, "late" if offset > 0 else "early", size)


def run_case(env, codes, n, offset, fb_first, state=None):
    """offset > 0: fb starts late against ref.

    The run in lock (offset 0) lasts LOCK_CYCLES and is counted. A run with
    an offset stops after SHORT_CYCLES, past ref's first falling edge, where
    the decision is taken.
    """
    folder = env["SIGNOFF_DIR"]
    ref_first = fb_first - offset - REF_DELAY
    if state is not None and min(ref_first, fb_first) - RESTART < RESTART_MARGIN:
        state = None
    if ref_first <= 1e-9:
        raise spicerun.SimulationError("fb's first edge at %.1f ns leaves no room for the offset" % (fb_first * 1e9))
    name = "t10_" + case_name(n, offset)
    if offset == 0:
        with open(env["TOP"]) as handle:
            split, currents = split_supplies(handle.read())
        top = "%s/%s_top.sp" % (folder, name)
        with open(top, "w") as handle:
            handle.write(split)
        record = RECORD + currents
        stop = ref_first + LOCK_CYCLES * T_REF
        text = deck(env, codes, n, ref_first, stop, name, step=lock_step(n), state=state, top=top, record=record)
    else:
        record = RECORD
        stop = ref_first + SHORT_CYCLES * T_REF
        text = deck(env, codes, n, ref_first, stop, name, state=state)
    spicerun.run(text, folder, name)
    t, v = read_run(folder, name, state, record)
    if offset == 0:
        return analyse_lock(t, v, env["vdd"], n, stop)
    return analyse_offset(t, v, env["vdd"], offset, n)


def charge_step(t, vp_vbp, first, last, period):
    """Step of vp - vbp across the first pump pulse (V), proportional to its net charge.

    vp - vbp is averaged over one ring period (period) ending 0.2 ns before
    the earlier edge and starting 1 ns after the later one, when the PFD's
    reset is over. The trend of an equal window 2 ns earlier is taken out,
    because vp still settles from the operating point by about 0.2 mV at
    the first edge, as much as a 20 ps pulse gives.

    The average matters because the ring's stages kick vp through the
    starving gates. At ss the ripple is about 0.3 mV peak to peak at three
    times the ring frequency and locked to fb, so a reading at one instant
    adds the same error to every run of one N, as large as a 20 ps pulse.
    """
    before = first - 0.2e-9
    after = last + 1e-9
    earlier = before - 2e-9
    try:
        level = waveform.window_mean(t, vp_vbp, before - period, before)
        trend = waveform.window_mean(t, vp_vbp, earlier - period, earlier)
        settled = waveform.window_mean(t, vp_vbp, after, after + period)
    except ValueError as error:
        raise spicerun.SimulationError("the run does not cover the first pump pulse: %s" % error) from None
    slope = (level - trend) / 2e-9
    return settled - level - slope * (after - before + period)


# ------------------------------------------------------------------------------
# analysis
# ------------------------------------------------------------------------------

def first_edges(t, v, vdd):
    """Rising edges of ref, fb and clk_out, and ref's falls after its first rise."""
    half = vdd / 2
    ref_rise = waveform.edges(t, v["v(ref)"], half, "rise")
    ref_fall = waveform.edges(t, v["v(ref)"], half, "fall")
    fb_rise = waveform.edges(t, v["v(fb)"], half, "rise")
    clk_rise = waveform.edges(t, v["v(clk_out)"], half, "rise")
    if len(ref_rise) < 1 or len(ref_fall) < 1 or len(fb_rise) < 1:
        raise spicerun.SimulationError("ten-cycle run: %d ref and %d fb edges" % (len(ref_rise), len(fb_rise)))
    ref_fall = ref_fall[ref_fall > ref_rise[0]]
    if len(ref_fall) < 1:
        raise spicerun.SimulationError("ten-cycle run ends before ref's first falling edge")
    nearest = fb_rise[np.argmin(np.abs(fb_rise - ref_rise[0]))]
    return ref_rise, ref_fall, fb_rise, clk_rise, nearest


def analyse_lock(t, v, vdd, n, stop):
    """Ring cycle counts and supply power of a run started in lock.

    Every feedback cycle whose count is not N is an error, and so is every
    count short of eight. Power is taken over the whole reference cycles
    from ref's first rising edge.
    """
    ref_rise, _, fb_rise, clk_rise, nearest = first_edges(t, v, vdd)
    if len(ref_rise) < 10:
        raise spicerun.SimulationError("ten-cycle run: %d ref edges" % len(ref_rise))
    if len(fb_rise) < 2:
        raise spicerun.SimulationError("ten-cycle run: %d fb edges" % len(fb_rise))
    counts = waveform.cycle_counts(fb_rise, clk_rise)
    count_errors = int(sum(1 for c in counts if c != n)) + max(0, 8 - len(counts))

    # the run ends where ngspice stopped, which may round the requested stop
    cycles = int((min(stop, t[-1]) - ref_rise[0]) // T_REF)
    if cycles < 1:
        raise spicerun.SimulationError("the run in lock holds no whole reference cycle")
    span = (ref_rise[0], ref_rise[0] + cycles * T_REF)
    power = waveform.average_power(t, v["i(vsup)"], vdd, *span)
    blocks = block_power(t, v, vdd, span, power)
    return dict(counts=counts, count_errors=count_errors, offset=nearest - ref_rise[0], power_mw=power * 1e3,
                blocks_mw={name: value * 1e3 for name, value in blocks.items()})


def block_power(t, v, vdd, span, total):
    """Power of each block from its own supply source (W), by instance name.

    The sources sit between vdd and the blocks, so their current is positive
    while a block draws. The blocks must add up to the whole supply's power
    within 0.1 %, or a block was left on the shared vdd.
    """
    prefix = "i(v.xdut.%s" % BLOCK_SUPPLY
    blocks = {name[len(prefix):-1]: -waveform.average_power(t, values, vdd, *span)
              for name, values in v.items() if name.startswith(prefix)}
    if not blocks:
        raise spicerun.SimulationError("the run in lock recorded no block supply")
    if abs(sum(blocks.values()) - total) > 1e-3 * abs(total):
        raise spicerun.SimulationError("the blocks draw %.4g mW, the supply gives %.4g mW"
                                       % (sum(blocks.values()) * 1e3, total * 1e3))
    return blocks


def analyse_offset(t, v, vdd, requested, n):
    """Pump charge and decision in the first cycle of a run started with the requested offset.

    A run whose offset landed off by more than half the requested one, or on
    the other side, counts as a sign error, because its sign cannot be judged.
    """
    if requested == 0:
        raise spicerun.SimulationError("a run at zero offset has no sign to judge")
    ref_rise, ref_fall, _, _, nearest = first_edges(t, v, vdd)
    offset = nearest - ref_rise[0]
    charge = charge_step(t, v["v(xdut.vp)"] - v["v(xdut.vbp)"], min(ref_rise[0], nearest),
                         max(ref_rise[0], nearest), T_REF / n)
    decision = float(np.interp(ref_fall[0], t, v["v(early)"])) > vdd / 2
    landed = offset * requested > 0 and abs(offset - requested) <= 0.5 * abs(requested)
    charge_right = (charge > 0) == (requested > 0)
    decision_right = decision == (requested < 0)
    return dict(offset=offset, charge_v=charge, early=decision,
                sign_error=int(not (charge_right and decision_right and landed)))
