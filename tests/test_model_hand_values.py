"""Stage model against hand-worked values"""

import tomllib
from pathlib import Path

import pytest

from model import params, reference, settling

CASES = Path(__file__).parent / "cases"
HAND_VALUES = tomllib.loads((CASES / "model_hand_values.toml").read_text())
TOLERANCE = 0.01
SECTIONS = ("capacitors", "reference", "timing", "ota", "refp", "refn", "mismatch")


def case_params(case):
    """The case's parameter file with the values that it changes."""
    base = params.load(CASES / case["parameters"])
    changes = {section: case[section] for section in SECTIONS if section in case}
    return params.update(base, **changes)


def close(value, expected, floor=1e-18):
    """Within 1% of a nonzero hand value, or at zero within floor."""
    if expected == 0:
        return abs(value) <= floor
    return value == pytest.approx(expected, rel=TOLERANCE)


def label(case):
    return " ".join(f"{key}={case[key]}" for key in ("compensated", "code", "phase", "vin") if key in case)


@pytest.mark.parametrize("case", HAND_VALUES["droop"], ids=label)
def test_charge_and_droop(case):
    p = case_params(case)
    compensated = case["compensated"]
    vin = case.get("vin", 0.0)
    q_refp, q_refn = reference.charge_drawn(p, case["code"], case["phase"], compensated, vin=vin)
    step_refp, step_refn = reference.droops(p, case["code"], case["phase"], compensated, vin)
    print(f"q_refp {q_refp:.4g} C, q_refn {q_refn:.4g} C, REFP step {step_refp * 1e3:.4g} mV, REFN step {step_refn * 1e3:.4g} mV")
    assert close(q_refp, case["q_refp"], 1e-20)
    assert close(q_refn, case["q_refn"], 1e-20)
    assert close(step_refp, case["step_refp"], 1e-12)
    assert close(step_refn, case["step_refn"], 1e-12)


@pytest.mark.parametrize("case", [case for case in HAND_VALUES["droop"] if "peak_droop" in case], ids=label)
def test_peak_droop_and_min_slew_rate(case):
    p = case_params(case)
    compensated = case["compensated"]
    peak = reference.peak_droop(p, compensated)
    step_refp, _ = reference.droops(p, case["code"], case["phase"], compensated, case.get("vin", 0.0))
    (c_eq, _), _ = reference.loads(p, case["code"], case["phase"], compensated, case.get("vin", 0.0))
    tau = reference.time_constant(p.refp, c_eq)
    rate = reference.min_slew_rate(step_refp, tau)
    print(f"peak droop {peak * 1e3:.4g} mV, tau {tau * 1e9:.4g} ns, SR_min {rate / 1e6:.4g} V/us")
    assert close(peak, case["peak_droop"])
    assert close(tau, case["tau_refp"])
    assert close(rate, case["min_slew_rate_refp"])


@pytest.mark.parametrize("case", HAND_VALUES["slew_rate"], ids=lambda case: f"{case['v_drop']}V")
def test_min_slew_rate(case):
    rate = reference.min_slew_rate(case["v_drop"], case["tau"])
    print(f"SR_min {rate / 1e6:.4g} V/us")
    assert close(rate, case["min_slew_rate"])


@pytest.mark.parametrize("case", HAND_VALUES["recovery"], ids=lambda case: f"{case['v_drop']}V-{case['slew_rate']}-{case['t']}s")
def test_recovery(case):
    rate = float(case["slew_rate"])
    left = float(reference.recovery(case["v_drop"], case["tau"], rate, case["t"]))
    print(f"left {left * 1e3:.5g} mV")
    assert close(left, case["left"])
    assert close(reference.recovered(case["v_drop"], case["tau"], rate, case["t"]), case["left"])


@pytest.mark.parametrize("case", HAND_VALUES["settling"], ids=lambda case: f"{case['ota']['phase_margin_deg']}deg-{case['ota']['slew_v_per_s']:g}")
def test_settling(case):
    p = case_params(case)
    left = settling.error(p, case["step"])
    mirrored = settling.error(p, -case["step"])
    print(f"settling error {left * 100:.5g}% of full scale")
    assert close(left, case["error"])
    assert mirrored == pytest.approx(-left, rel=1e-9)


def test_recovery_is_continuous_where_slewing_ends():
    tau, rate = 5e-9, 0.5e6
    t0 = 10e-3 / rate - tau
    before = float(reference.recovery(10e-3, tau, rate, t0 * (1 - 1e-9)))
    after = float(reference.recovery(10e-3, tau, rate, t0 * (1 + 1e-9)))
    assert before == pytest.approx(rate * tau, rel=1e-6)
    assert after == pytest.approx(rate * tau, rel=1e-6)


def test_bad_code_or_phase_fails():
    p = params.load(CASES / "model_typical.toml")
    with pytest.raises(ValueError):
        reference.charge_drawn(p, 2, "sample")
    with pytest.raises(ValueError):
        reference.charge_drawn(p, 1, "hold")


@pytest.mark.parametrize("case", HAND_VALUES["settling_time"], ids=lambda case: f"{case['ota']['phase_margin_deg']}deg")
def test_settling_time(case):
    p = case_params(case)
    time = settling.settling_time(p, case["step"], case["tolerance"])
    _, zeta = settling.damping(p)
    print(f"zeta {zeta:.4f}, settled to {case['tolerance'] * 100:g}% in {time * 1e9:.2f} ns")
    assert close(zeta, case["zeta"])
    assert close(time, case["time"])
