"""Reference spread against decoupling and follower current"""

import numpy as np

from . import params as parameters
from . import reference


def scaled(p, c_dec, current_scale):
    """Both followers with c_dec of decoupling and their current scaled: rout over it, loop bandwidth and slew current times it."""
    changes = {}
    for name in ("refp", "refn"):
        follower = getattr(p, name)
        changes[name] = {
            "c_dec": float(c_dec),
            "rout_ohm": follower.rout_ohm / current_scale,
            "loop_hz": follower.loop_hz * current_scale,
            "slew_a": follower.slew_a * current_scale,
        }
    return parameters.update(p, **changes)


def spreads(p, c_dec_values, current_scales, conversions=reference.CONVERSIONS):
    """Spread of REFP - REFN with and without Cc on a grid of decoupling and follower current.

    Returns a dict of arrays: "c_dec" (F), "current_scale", and "compensated" and "conventional"
    (V), each of shape (len(c_dec_values), len(current_scales)).
    """
    c_dec_values = np.asarray(c_dec_values, dtype=float)
    current_scales = np.asarray(current_scales, dtype=float)
    result = {
        "c_dec": c_dec_values,
        "current_scale": current_scales,
        "compensated": np.empty((len(c_dec_values), len(current_scales))),
        "conventional": np.empty((len(c_dec_values), len(current_scales))),
    }
    for row, c_dec in enumerate(c_dec_values):
        for column, scale in enumerate(current_scales):
            point = scaled(p, c_dec, scale)
            result["compensated"][row, column] = reference.spread(point, True, conversions)
            result["conventional"][row, column] = reference.spread(point, False, conversions)
    return result
