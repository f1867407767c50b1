# ==============================================================================
# powerup.py    Bias settling after slow supply ramps
# ==============================================================================
"""The bias testbench's ramped copy (bias block and the whole DAC) run with
supply ramps from 1 us to 1 ms, each followed by a long tail.

The logic's first search starts BIAS_WAIT reference cycles after rst_n is
released. For each ramp the run gives how long after vdd reaches VDD_MIN
every bias quantity stays within 1 % and within 5 % of its operating value,
and the farthest quantity at the first search if rst_n were released as
vdd reaches VDD_MIN. The longest 1 % time less the wait is how long rst_n
must stay low after that moment.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun
from meas import startup, waveform

ROOT = Path(__file__).resolve().parent.parent

RAMPS_US  = (1, 20, 50, 100, 200, 500, 1000)
TAIL_US   = 600
VDD_MIN   = 1.14
BANDS_PCT = (1.0, 5.0)
F_REF_MHZ = 25.0
WORKERS   = 4

# wrdata columns after time, with the scale the bias bench prints them in
COLUMNS = [("vdd", "v(vdd_r)", 1.0),
           ("core", "v(xr.core_src)", 1.0),
           ("pump", "i(vpump_r)", 1e6),
           ("dac", "i(vdac_r)", 1e6),
           ("vbp", "v(vbp_r)", 1.0),
           ("vbn", "v(xdac_r.vbn)", 1.0)]

CONTROL = """.control
set num_threads=1
op
let core_op = v(xr.core_src)
let pump_op = 1e6*i(vpump_r)
let dac_op  = 1e6*i(vdac_r)
let vbp_op  = v(vbp_r)
let vbn_op  = v(xdac_r.vbn)
print core_op pump_op dac_op vbp_op vbn_op
tran 20n {stop}u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc"""


def bias_wait_us():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    match = re.search(r"\bparameter\s+int\s+BIAS_WAIT\s*=\s*(\d+)", text)
    if not match:
        raise spicerun.SimulationError("no parameter BIAS_WAIT in sequencer.sv")
    return int(match.group(1)) / F_REF_MHZ


def deck(env, ramp_us, data):
    """The bias testbench with the ramp set and a long tail in place of its
    own analyses."""
    text = (ROOT / "benches" / "bias.sp").read_text()
    if ".control" not in text:
        raise spicerun.SimulationError("bias.sp has no control section")
    head, count = re.subn(r"^\.param\s+t_ramp\s*=.*$", ".param t_ramp = %gu" % ramp_us,
                          text[:text.index(".control")], flags=re.M)
    if count != 1:
        raise spicerun.SimulationError("bias.sp sets t_ramp %d times, not once" % count)
    title, body = head.split("\n", 1)
    body += CONTROL.format(stop="%g" % (ramp_us + TAIL_US), data=data,
                           vectors=" ".join(vector for _, vector, _ in COLUMNS))
    return spicerun.compose(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], body)


def one_ramp(env, ramp_us, wait_us):
    folder = Path(env["SIGNOFF_DIR"])
    name = "powerup_%g" % ramp_us
    data = "%s.dat" % name
    figures = spicerun.run(deck(env, ramp_us, data), folder, name)
    try:
        times, vectors = waveform.read_wrdata(folder / data, [vector for _, vector, _ in COLUMNS])
    except (OSError, ValueError) as error:
        raise spicerun.SimulationError("%s: %s" % (name, error)) from None
    columns = {quantity: vectors[vector] * scale for quantity, vector, scale in COLUMNS}

    shares = {}
    for quantity in startup.QUANTITIES:
        settled = spicerun.require(figures, ["%s_op" % quantity], name)[0]
        if settled == 0:
            raise spicerun.SimulationError("%s: operating value of %s is zero" % (name, quantity))
        shares[quantity] = 100.0 * columns[quantity] / settled

    # 1.14 V is the lowest supply; the ss corner's ramp ends exactly there
    rises = waveform.edges(times, columns["vdd"], VDD_MIN - 1e-6, "rise")
    if rises.size == 0:
        raise spicerun.SimulationError("%s: vdd never reaches %.3g V" % (name, VDD_MIN))
    at_min = float(rises[0])
    try:
        search = startup.shares_at(times, shares, at_min + wait_us * 1e-6)
        result = dict(ramp_us=ramp_us, vdd_min_us=at_min * 1e6, first_search=startup.farthest(search))
        for band in BANDS_PCT:
            moment, quantity = startup.settle_time(times, shares, band)
            result["settle_%g" % band] = ((moment - at_min) * 1e6, quantity)
    except ValueError as error:
        raise spicerun.SimulationError("%s: %s" % (name, error)) from None
    return result


def run(env, say):
    wait_us = bias_wait_us()
    say("bias_wait_us", wait_us)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda ramp: one_ramp(env, ramp, wait_us), RAMPS_US))

    for result in results:
        prefix = "ramp%g" % result["ramp_us"]
        quantity, share = result["first_search"]
        print("note: %s_first_search_pct is %s" % (prefix, quantity), flush=True)
        say("%s_vdd_min_us" % prefix, result["vdd_min_us"])
        say("%s_first_search_pct" % prefix, share)
        for band in BANDS_PCT:
            settle_us, quantity = result["settle_%g" % band]
            print("note: %s_settle_%gpct_us is set by %s" % (prefix, band, quantity), flush=True)
            say("%s_settle_%gpct_us" % (prefix, band), settle_us)

    for band in BANDS_PCT:
        worst = max(results, key=lambda result: result["settle_%g" % band][0])
        settle_us = worst["settle_%g" % band][0]
        print("note: rst_hold_%gpct_us is set by the %g us ramp" % (band, worst["ramp_us"]), flush=True)
        say("rst_hold_%gpct_us" % band, max(0.0, settle_us - wait_us))
