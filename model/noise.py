"""Input-referred noise estimate"""

import math

BOLTZMANN = 1.380649e-23

# The parameter file carries no temperature, so kT/C is taken at the hot end of the range
TEMPERATURE = 358.15


def ktc(p):
    """Sampled kT/C noise referred to the differential input, in V rms.

    When the top-plate switch opens, each summing node keeps a noise charge of sqrt(kT C) with C the
    whole node (Cf over beta). Amplification moves it onto Cf, and the stage gain of 2 refers it back.
    """
    capacitors = p.capacitors
    node = capacitors.cf / p.ota.beta
    gain = (capacitors.cs + capacitors.cf) / capacitors.cf
    per_side = math.sqrt(BOLTZMANN * TEMPERATURE * node) / capacitors.cf / gain
    return math.sqrt(2) * per_side


def ota(p):
    """OTA noise integrated at the differential output, referred to the input by the stage gain."""
    capacitors = p.capacitors
    return math.sqrt(p.ota.noise_v2) * capacitors.cf / (capacitors.cs + capacitors.cf)


def reference(p):
    """Noise of REFP - REFN held on Cc, referred to the input, in the worst case where every code is +-1.

    Mok et al., Section III-B, treat the reference noise as wholly input-referred for the same reason.
    The followers' output noise comes from .noise, with no periodic analysis, so this is an estimate.
    """
    capacitors = p.capacitors
    held = math.sqrt(p.refp.noise_v2 + p.refn.noise_v2)
    return held * (capacitors.cc / capacitors.cf) * capacitors.cf / (capacitors.cs + capacitors.cf)


def input_referred(p):
    """Noise referred to the differential input, V rms, labelled as an estimate."""
    parts = {"ktc": ktc(p), "ota": ota(p), "reference": reference(p)}
    parts["total"] = math.sqrt(sum(value**2 for value in parts.values()))
    parts["estimate"] = True
    return parts
