# ==============================================================================
# make_ladders.py    Writes the plant parameter cases for the logic bench
# ==============================================================================
"""Writes ladder_*.json, one file a case, in the fitted-parameters layout.

The corner figures are the ring range printed by the blocks and model
benches at the sign-off corners. The model bench writes the fitted JSON of
its own corner. Run from the project's root: python3 tests/cases/make_ladders.py
"""

import json
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------
# band 0 and 7 at mid fine code, coarse level, fine LSB at 500 MHz, Kp at 500 MHz,
# and vint at coarse 0 and 63 with fine 0 and at coarse 0 with fine 255

CORNERS = {
    "tt": dict(vdd=1.20, band0=716e6, band7=255e6, coarse0=23, lsb=0.913e6, kp=0.498e9,
               vint_c0=1.183, vint_c63=0.737, vint_f255=1.068),
    "ss": dict(vdd=1.14, band0=732e6, band7=242e6, coarse0=17, lsb=0.724e6, kp=0.335e9,
               vint_c0=1.133, vint_c63=0.706, vint_f255=1.021),
    "ff": dict(vdd=1.26, band0=669e6, band7=258e6, coarse0=36, lsb=1.125e6, kp=0.589e9,
               vint_c0=1.222, vint_c63=0.766, vint_f255=1.107),
}

# The DAC's fast pole moves vint's DC level and kicks it at the release, in
# fine LSB of code, as the model bench's fits read them on commit 7d0b4a5 (the
# fits of the m-joined extraction, tt, ss and ff).
FAST_SHIFT_LSB = {"tt": -3.57, "ss": -10.83, "ff": -4.11}
RELEASE_KICK_LSB = {"tt": 0.26, "ss": 2.54, "ff": -2.12}

# Kp at the N = 12 code is not printed yet, so it is scaled with frequency from
# the N = 20 fit, which is how a starved ring's gain at vp goes to first order.
KP_RATIO_300 = 0.6

# ------------------------------------------------------------------------------
# Loop elements (schematic values)
# ------------------------------------------------------------------------------

ELEMENTS = dict(fref=25e6, Icp_unit=6e-6, Rp=4.36e3, Cp2=7.1e-12, Rvbp=1.4e3, Cvbp=110e-12,
                RL=1.8e3, CL=300e-12, Td=20e-9, sigma_t=5e-12)


def ladder(corner, **changes):
    figures = dict(CORNERS[corner], **changes)
    ratio = (figures["band7"] / figures["band0"]) ** (1 / 7)
    fine_slope = -figures["lsb"] / 500e6
    coarse_volts = (figures["vint_c0"] - figures["vint_c63"]) / 63
    fine_volts = (figures["vint_c0"] - figures["vint_f255"]) / 255
    coarse_slope = fine_slope * coarse_volts / fine_volts

    # vint follows vdd in ratio, so a supply step moves it by vint/vdd of the step
    per_volt_vint = -fine_slope / fine_volts
    supply_gain = per_volt_vint * figures["vint_c0"] / figures["vdd"]

    params = dict(ELEMENTS)
    params.update(
        corner=figures.get("name", corner),
        generator="tests/cases/make_ladders.py",
        vdd=figures["vdd"],
        coarse0=figures["coarse0"],
        ladder_hz=[figures["band0"] * ratio ** band for band in range(8)],
        coarse_slope=coarse_slope,
        fine_slope=fine_slope,
        kp_points=[[300e6, KP_RATIO_300 * figures["kp"]], [500e6, figures["kp"]]],
        K_lsb=figures["lsb"],
        f_int=1 / (2 * math.pi * ELEMENTS["RL"] * ELEMENTS["CL"]),
        supply_gain=supply_gain,
        fast_shift_lsb=FAST_SHIFT_LSB[corner],
        release_kick_lsb=RELEASE_KICK_LSB[corner],
    )
    return params


# ------------------------------------------------------------------------------
# Special ladders
# ------------------------------------------------------------------------------

def at_coarse_zero(params, band0_fastest):
    """Moves the ladder so that coarse 0 and fine 0 give band0_fastest on band 0."""
    fastest = params["ladder_hz"][0] * math.exp(params["coarse_slope"] * (0 - params["coarse0"])
                                               + params["fine_slope"] * (0 - 128))
    scale = band0_fastest / fastest
    params["ladder_hz"] = [f * scale for f in params["ladder_hz"]]
    return params


def at_coarse_top(params, band7_slowest):
    """Moves the ladder so that coarse 63 and fine 255 give band7_slowest on band 7."""
    slowest = params["ladder_hz"][7] * math.exp(params["coarse_slope"] * (63 - params["coarse0"])
                                               + params["fine_slope"] * (255 - 128))
    scale = band7_slowest / slowest
    params["ladder_hz"] = [f * scale for f in params["ladder_hz"]]
    return params


def midpoint(params, target, band):
    """Bands spaced so target sits halfway, in ln f, between band and band + 1 at
    mid fine code, with band 4 at 375 MHz at coarse0."""
    ratio = (375e6 / target) ** (1 / (4 - band - 0.5))
    params["ladder_hz"] = [375e6 * ratio ** (b - 4) for b in range(8)]
    return params


def held_pair(params, above, below):
    """Bands 2 and 3 at above and below 500 MHz (fractions) at coarse0 and mid
    fine code, band 4 near 375 MHz there so the coarse search keeps coarse0,
    and the other bands spaced in the corner's own ratio."""
    ratio = (params["ladder_hz"][0] / params["ladder_hz"][7]) ** (1 / 7)
    # band 4 half a coarse step fast of 375 MHz, where the search stops
    centre = 375e6 * math.exp(-params["coarse_slope"] / 2)
    bands = {2: 500e6 * (1 + above), 3: 500e6 * (1 + below), 4: centre}
    bands[1], bands[0] = bands[2] * ratio, bands[2] * ratio ** 2
    bands[5], bands[6], bands[7] = (centre / ratio ** k for k in (1, 2, 3))
    params["ladder_hz"] = [bands[band] for band in range(8)]
    return params


def main():
    cases = {name: ladder(name) for name in CORNERS}

    # slow ring with the coarse level at its end, where only band 0 reaches 500 MHz
    cases["ss_band0"] = at_coarse_zero(ladder("ss", name="ss_band0"), 540e6)
    # fast ring with the coarse level at its end, where only band 7 reaches 300 MHz
    cases["ff_band7"] = at_coarse_top(ladder("ff", name="ff_band7"), 285e6)
    # cold crossing, band 0 at its fastest codes reaches 470 MHz
    cases["ss_cold"] = at_coarse_zero(ladder("ss", name="ss_cold"), 470e6)
    # 500 MHz halfway between bands 2 and 3
    for corner in CORNERS:
        cases[f"{corner}_mid"] = midpoint(ladder(corner, name=f"{corner}_mid"), 500e6, 2)

    # ff with bands 2 and 3 both within the hold range of 500 MHz, as the
    # first build's fb counts met them
    cases["ff_held"] = held_pair(ladder("ff", name="ff_held"), 0.056, -0.078)

    for name, params in cases.items():
        path = HERE / f"ladder_{name}.json"
        path.write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main()
