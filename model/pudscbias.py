# ------------------------------------------------------------------------------
# pudscbias.py   output current model with its error terms
# ------------------------------------------------------------------------------
"""Output current of the bias generator as Vref*fck*C times one plus the sum of
its error terms. Every term is a fraction of Vref*fck*C, positive when it
raises the output.

The terms and how they follow the clock:

| Term | Source of its parameters | Clock frequency | Clock duty |
|---|---|---|---|
| sampling | closed-loop core | none | measured at 0.45, 0.5, 0.55 |
| averaging | closed-loop core, diode law | none | measured at 0.45, 0.5, 0.55 |
| ota | OTA alone, closed-loop core | none | ripple part measured at 0.45, 0.5, 0.55 |
| injection | switched capacitor | none | none |
| mirror | mirror with the drawn diode | at the output current | none |
| leakage | off devices, start-up, mirror gates | 1/fck, filter drop none | none |

Charge injection and feedthrough move a fixed charge each cycle, so their
share holds at any clock. The x and d waveforms keep their shape against the
clock period while the follower and the diode stay in weak inversion, since
their currents and the charge per cycle both scale with fck; so the sampling,
averaging and ripple terms are taken at the clock of the block runs. Leakage
is a fixed current against a current that scales with fck, while the drop
that it leaves across the filter moves the outputs by gm/ID times that drop
at any clock.
"""

import math

import numpy as np

REFERENCE_DUTIES = (0.45, 0.5, 0.55)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ideal current
# ------------------------------------------------------------------------------

def ideal_current(vref, fclk, capacitance):
    """Vref*fck*C in A."""
    return vref * fclk * capacitance


# ------------------------------------------------------------------------------
# Error terms
# ------------------------------------------------------------------------------

def sampling_term(sample_v, mean_v, vref):
    """x at the opening of ph2 against its average over the cycle.

    The switched capacitor takes C*(Vref + Vx) with Vx the value of x when
    ph2 opens, while the OTA holds only the average of x.
    """
    return (sample_v - mean_v) / vref


def ota_term(offset_v, gain, output_v, null_output_v, ripple_shift_v, vref):
    """Average of x set by the OTA: input offset at the output null_output_v,
    the finite gain that moves the output to output_v, and ripple_shift_v.

    offset_v and gain come from the OTA alone. ripple_shift_v is the rest of
    the average of x in the closed loop: the OTA's large-signal response to
    the ripple of x, and any difference between the drawn OTA and its
    schematic.
    """
    if gain <= 0:
        raise ModelError(f"OTA gain {gain} not positive")
    return (offset_v + (output_v - null_output_v) / gain + ripple_shift_v) / vref


def injection_term(charge_c, capacitance, vref):
    """Charge taken from x each cycle against C*Vref, with x held at 0 V. The
    excess is the injection and feedthrough of the four switches."""
    return charge_c / (capacitance * vref) - 1.0


def averaging_term(gate_samples_v, diode_law):
    """Diode current at the average of its gate voltage against the average
    of its current. vbp is the average of d, so the mirror copies the first
    while the follower delivers the second.

    gate_samples_v: source-gate voltage of the diode, equally spaced over
    whole cycles. diode_law: current in A as a function of that voltage.
    """
    samples = np.asarray(gate_samples_v, dtype=float)
    if samples.size < 2:
        raise ModelError("too few samples of the diode voltage")
    mean_current = float(np.mean(diode_law(samples)))
    return float(diode_law(float(np.mean(samples)))) / mean_current - 1.0


def mirror_term(output_a, diode_a):
    """One output against the diode at the same gate voltage, with the
    cascodes at vload."""
    return output_a / diode_a - 1.0


def leakage_term(into_x_a, into_d_a, into_filter_a, filter_drop_v, source_gm_per_a, current_a):
    """Currents that off devices push into x, d and the filter (f1, vbp).

    Current into x is current that the follower no longer supplies; current
    into d or the filter is current that the diode no longer carries. The
    filter current also lifts vbp above d by filter_drop_v, which the mirror
    sources see through their gm/ID (source_gm_per_a, in 1/V).
    """
    return -(into_x_a + into_d_a + into_filter_a) / current_a - source_gm_per_a * filter_drop_v


def filter_drop(into_f1_a, into_vbp_a, resistor_ohm):
    """Rise of vbp over d from the currents into f1 and vbp, which flow back
    to d through one and two filter resistors."""
    return into_f1_a * resistor_ohm + into_vbp_a * 2 * resistor_ohm


# ------------------------------------------------------------------------------
# Laws and interpolation
# ------------------------------------------------------------------------------

def diode_law(gate_v, current_a, order=3):
    """Smooth law current(gate voltage) from a swept diode: a polynomial in
    the logarithm of the current, so its curvature is that of the device."""
    gate_v = np.asarray(gate_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if gate_v.size <= order or np.any(current_a <= 0):
        raise ModelError("diode sweep too short or not positive")
    coefficients = np.polyfit(gate_v, np.log(current_a), order)
    return lambda voltage: np.exp(np.polyval(coefficients, voltage))


def gm_over_id(law, gate_v, step=1e-4):
    """d ln(I)/dV of a law at gate_v, in 1/V."""
    return (math.log(law(gate_v + step)) - math.log(law(gate_v - step))) / (2 * step)


def gate_at(law, current_a, low=0.0, high=1.5):
    """Gate voltage at which a rising law carries current_a, by bisection."""
    if not law(low) < current_a < law(high):
        raise ModelError(f"current {current_a:g} outside the law")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if law(middle) < current_a:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def over_duty(values, duty, duties=REFERENCE_DUTIES):
    """Quadratic through the values at the three reference duties."""
    if len(values) != 3 or len(duties) != 3:
        raise ModelError("three reference duties needed")
    if not min(duties) - 1e-9 <= duty <= max(duties) + 1e-9:
        raise ModelError(f"duty {duty} outside {min(duties)} to {max(duties)}")
    total = 0.0
    for index, (point, value) in enumerate(zip(duties, values)):
        weight = 1.0
        for other_index, other in enumerate(duties):
            if other_index != index:
                weight *= (duty - other) / (point - other)
        total += weight * value
    return total


def ratio_at(currents_a, ratios, current_a):
    """Mirror ratio at current_a, linear between the swept points."""
    if not currents_a[0] <= current_a <= currents_a[-1]:
        raise ModelError(f"current {current_a:g} outside the mirror sweep")
    return float(np.interp(current_a, currents_a, ratios))


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def predict(parameters, fclk, duty):
    """Terms and output currents for a clock of 0.5 to 2 MHz and a duty of
    0.45 to 0.55, from the parameters of the block runs.

    parameters: dict with
      vref, capacitance
      sample_v, mean_v, ripple_shift_v, averaging: three values each, at
        REFERENCE_DUTIES, from the closed-loop core
      offset_v, gain, output_v, null_output_v: OTA alone, output_v from the loop
      charge_c: charge per cycle with x at 0 V
      mirror_currents_a, mirror_ratios (one list per output): mirror sweep
      into_x_a, into_d_a, into_f1_a, into_vbp_a, filter_ohm, source_gm_per_a
    Returns a dict of the terms (fractions), the ideal current and the
    output currents.
    """
    if not 0.5e6 - 1 <= fclk <= 2e6 + 1:
        raise ModelError(f"clock {fclk:g} Hz outside 0.5 to 2 MHz")
    p = parameters
    vref = p["vref"]
    ideal = ideal_current(vref, fclk, p["capacitance"])

    terms = {
        "sampling": sampling_term(over_duty(p["sample_v"], duty), over_duty(p["mean_v"], duty), vref),
        "ota": ota_term(p["offset_v"], p["gain"], p["output_v"], p["null_output_v"],
                        over_duty(p["ripple_shift_v"], duty), vref),
        "injection": injection_term(p["charge_c"], p["capacitance"], vref),
        "averaging": over_duty(p["averaging"], duty),
        "leakage": leakage_term(p["into_x_a"], p["into_d_a"], p["into_f1_a"] + p["into_vbp_a"],
                                filter_drop(p["into_f1_a"], p["into_vbp_a"], p["filter_ohm"]),
                                p["source_gm_per_a"], ideal),
    }
    common = sum(terms.values())

    diode = ideal * (1.0 + common)
    mirror = [mirror_term(ratio_at(p["mirror_currents_a"], ratios, diode), 1.0)
              for ratios in p["mirror_ratios"]]
    outputs = [ideal * (1.0 + common + term) for term in mirror]
    return {"terms": terms, "mirror": mirror, "ideal_a": ideal, "outputs_a": outputs}
