"""Static gain error and offset"""

import numpy as np

from .reference import decide, vref

# Capacitance at which the relative sigma is mismatch.cap_sigma
SIGMA_REFERENCE = 0.5e-12
SIDES = ("p", "n")


def capacitor_draw(p):
    """Fixed-seed capacitor values of both sides: {"p": {...}, "n": {...}} with cs, cf, cc_a and cc_b in F.

    The relative sigma scales with one over the square root of the area, so each half of Cc
    has sqrt(2) times the sigma of a 0.5 pF capacitor.
    """
    capacitors = p.capacitors
    rng = np.random.default_rng(p.mismatch.seed)
    nominal = {"cs": capacitors.cs, "cf": capacitors.cf, "cc_a": capacitors.cc / 2, "cc_b": capacitors.cc / 2}
    draw = {}
    for side in SIDES:
        draw[side] = {}
        for name, value in nominal.items():
            sigma = p.mismatch.cap_sigma * np.sqrt(SIGMA_REFERENCE / value)
            draw[side][name] = value * (1 + sigma * rng.standard_normal())
    return draw


def feedback_factor(p, compensated=True):
    """Feedback factor with parasitics; without Cc the summing node loses Cc and keeps the rest."""
    if compensated:
        return p.ota.beta
    return 1 / (1 / p.ota.beta - p.capacitors.cc / p.capacitors.cf)


def loop_gain_factor(p, compensated=True):
    """Closed-loop gain relative to the capacitor ratio, 1 / (1 + 1 / (A beta))."""
    return 1 / (1 + 1 / (p.ota.dc_gain * feedback_factor(p, compensated)))


def residue(p, vin, code=None, held=None, compensated=True, draw=None):
    """Differential residue after full settling, from charge conservation on each summing node.

    held is (REFP, REFN) as the residue sees them: at the end of sampling with Cc (held on the Cc
    bottoms), at the end of amplification without. Scalars or arrays; nominal when not given.
    """
    vin = np.asarray(vin, dtype=float)
    code = decide(p, vin) if code is None else np.asarray(code)
    ref = p.reference
    refp, refn = (ref.vrefp, ref.vrefn) if held is None else held
    refp = np.asarray(refp, dtype=float) - ref.vcm
    refn = np.asarray(refn, dtype=float) - ref.vcm
    capacitors = capacitor_draw(p) if draw is None else draw
    cp, cn = capacitors["p"], capacitors["n"]
    vinp, vinn = vin / 2, -vin / 2

    # Short the two Cs bottoms
    bottom = (cp["cs"] * vinp + cn["cs"] * vinn) / (cp["cs"] + cn["cs"])

    if compensated:
        # Short the four Cc bottoms, then steer the halves by code
        total = cp["cc_a"] + cp["cc_b"] + cn["cc_a"] + cn["cc_b"]
        middle = ((cp["cc_a"] + cp["cc_b"]) * refp + (cn["cc_a"] + cn["cc_b"]) * refn) / total
        give_p = {"a": cp["cc_a"] * (refp - middle), "b": cp["cc_b"] * (refp - middle)}
        give_n = {"a": cn["cc_a"] * (refn - middle), "b": cn["cc_b"] * (refn - middle)}
        to_p = np.where(code == -1, give_p["a"] + give_p["b"],
                        np.where(code == 1, give_n["a"] + give_n["b"], give_p["a"] + give_n["b"]))
        to_n = np.where(code == -1, give_n["a"] + give_n["b"],
                        np.where(code == 1, give_p["a"] + give_p["b"], give_n["a"] + give_p["b"]))
        outp = ((cp["cs"] + cp["cf"]) * vinp - cp["cs"] * bottom + to_p) / cp["cf"]
        outn = ((cn["cs"] + cn["cf"]) * vinn - cn["cs"] * bottom + to_n) / cn["cf"]
    else:
        # Put the Cs bottoms on the references by code
        level_p = np.where(code == 1, refp, np.where(code == -1, refn, bottom))
        level_n = np.where(code == 1, refn, np.where(code == -1, refp, bottom))
        outp = ((cp["cs"] + cp["cf"]) * vinp - cp["cs"] * level_p) / cp["cf"]
        outn = ((cn["cs"] + cn["cf"]) * vinn - cn["cs"] * level_n) / cn["cf"]

    # Add the OTA offset and apply the loop gain
    output = outp - outn + p.ota.offset_v / feedback_factor(p, compensated)
    return output * loop_gain_factor(p, compensated)


def gain_errors(p, compensated=True):
    """Interstage gain error in each code region: {code: fraction}, slope over two inputs less 2, over 2."""
    quarter = vref(p) / 4
    inputs = {-1: (-0.9 * vref(p), -1.1 * quarter), 0: (-0.9 * quarter, 0.9 * quarter), 1: (1.1 * quarter, 0.9 * vref(p))}
    draw = capacitor_draw(p)
    errors = {}
    for code, (low, high) in inputs.items():
        out_low, out_high = residue(p, np.array([low, high]), np.array([code, code]), compensated=compensated, draw=draw)
        errors[code] = float((out_high - out_low) / (high - low) / 2 - 1)
    return errors


def gain_error(p, compensated=True):
    """Signed static gain error, the code region with the largest magnitude."""
    errors = gain_errors(p, compensated)
    return max(errors.values(), key=abs)


def offset(p, compensated=True):
    """Input-referred offset in V at mid-scale (code 0, zero input).

    It holds the OTA offset over the feedback factor and, with Cc, the mismatch of the two halves
    that cancel in code 0. Switch feedthrough, the main offset source of a residue amplifier
    (Lee and Cho, Section 4), is not modelled apart and must be carried in ota.offset_v.
    """
    return float(residue(p, 0.0, 0, compensated=compensated)) / 2
