"""Equations of the rectifier's behavioural model, as veriloga/rectifier.va computes them."""

import math
from dataclasses import asdict, dataclass

from rickl.benches.startup import first_crossing

AREF = 0.35
AMIN = 0.02
ISAT = 1e-7
VDMIN = 0.01


class ModelError(Exception):
    """The model has no solution at a point."""


@dataclass
class Parameters:
    voc0: float
    voc1: float
    voc2: float
    lrout0: float
    lrout1: float
    lrout2: float
    vd0: float = 0.34
    vd1: float = 0.0
    kin: float = 1.0
    gloss0: float = 0.0
    gloss1: float = 0.0
    cout: float = 21e-12

    def card(self, name):
        """The .model line of this set."""
        values = " ".join(f"{key}={value:.8g}" for key, value in asdict(self).items())
        return f".model {name} rectifier {values}"


def amplitude(envelope):
    """The model's floor on the envelope, a smooth max with AMIN."""
    return 0.5 * (envelope + AMIN + math.sqrt((envelope - AMIN) ** 2 + 1e-8))


def open_circuit(p, amp):
    x = amp - AREF
    return p.voc0 + p.voc1 * x + p.voc2 * x * x


def resistance(p, amp):
    x = amp - AREF
    return math.exp(p.lrout0 + p.lrout1 * x + p.lrout2 * x * x)


def diode_voltage(p, amp):
    return max(p.vd0 + p.vd1 * (amp - AREF), VDMIN)


def drop(p, amp, current):
    """Voltage from the open-circuit voltage to out at a forward output current."""
    return current * resistance(p, amp) + diode_voltage(p, amp) * math.log1p(current / ISAT)


def current(p, amp, vout):
    """Output current at an output voltage below the open-circuit voltage, by Newton's method on the drop."""
    target = open_circuit(p, amp) - vout
    if target <= 0:
        return 0.0
    rout = resistance(p, amp)
    vd = diode_voltage(p, amp)
    value = min(target / rout, ISAT * math.expm1(min(target / vd, 600)))
    for _ in range(60):
        error = drop(p, amp, value) - target
        slope = rout + vd / (ISAT + value)
        step = error / slope
        value = max(value - step, 0.5 * value)
        if abs(step) <= 1e-12 * max(value, 1e-15):
            break
    return value


def input_power(p, amp, vout):
    """Mean power drawn at the input, the same in either mode."""
    x = amp - AREF
    return p.kin * current(p, amp, vout) * open_circuit(p, amp) + 0.5 * amp * amp * (p.gloss0 + p.gloss1 * x)


def steady(p, amp, load):
    """Settled output and input power into a load."""
    amp = amplitude(amp)
    high = max(open_circuit(p, amp), 0.0)
    if high <= 0:
        raise ModelError(f"no output at {amp:g} V into {load:g} Ohm")
    low = 0.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if drop(p, amp, middle / load) < open_circuit(p, amp) - middle:
            low = middle
        else:
            high = middle
    vout = 0.5 * (low + high)
    return vout, input_power(p, amp, vout)


def cold_start(p, amp, load, stop=50.5e-6, step=20e-9):
    """Output against time from 0 V, as (times, values), for a step of amplitude at t = 0."""
    amp = amplitude(amp)
    times, values = [0.0], [0.0]
    vout = 0.0
    time = 0.0

    # Integrate with Heun's method; the output's time constant is microseconds
    while time < stop:
        slope = (current(p, amp, vout) - vout / load) / p.cout
        guess = vout + step * slope
        vout += 0.5 * step * (slope + (current(p, amp, guess) - guess / load) / p.cout)
        time += step
        times.append(time)
        values.append(vout)
    return times, values


def t90(p, amp, load, final=None, stop=50.5e-6):
    """Time to 90% of the larger of the final value and 1.0 V, the startup bench's target; None if not reached."""
    final = steady(p, amp, load)[0] if final is None else final
    level = 0.9 * max(final, 1.0)
    return first_crossing(*cold_start(p, amp, load, stop), level)
