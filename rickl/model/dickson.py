"""Dickson charge-pump efficiency model."""

import math

# Equations 10 to 15 of "Analysis and design of power efficient semi-passive
# RFID tag" (Journal of Semiconductors, 2010), section 3. Symbols follow the
# paper: n stages, load rl, series resistance rs, junction capacitance cj,
# turn-on voltage vth, output vout, angular frequency omega. SI units throughout.

BISECTIONS = 200
SCAN_POINTS = 2000


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _stages(n):
    if isinstance(n, bool) or not isinstance(n, (int, float)) or not math.isfinite(n) or n < 1:
        raise ValueError(f"stage count must be at least 1, got {n!r}")
    return float(n)


def _bisect(function, low, high):
    f_low = function(low)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        f_middle = function(middle)
        if (f_middle < 0) == (f_low < 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def _load_factor(n, vth, vout):
    factor = 1 / n + vth / vout
    if factor <= 0:
        raise ValueError(f"1/N + Vth/Vout = {factor:.4g} must be positive")
    return factor


def turn_on_angle(n, rl, rs, vth, vout):
    """Forward-bias turn-on angle in radians, equation 15."""
    n = _stages(n)
    rl = _positive("Rl", rl)
    rs = _positive("Rs", rs)
    vth = _finite("Vth", vth)
    vout = _positive("Vout", vout)
    target = math.pi * rs / (rl * _load_factor(n, vth, vout))

    # Bracket below pi/2, where tan(t) - t rises without bound
    high = math.pi / 2 * (1 - 1e-15)
    return _bisect(lambda t: math.tan(t) - t - target, 0.0, high)


def _on_bracket(theta):
    # Below 1 mrad the three terms cancel to 4 t^5 / 15 and lose every digit, so use the series
    if theta < 1e-3:
        return 4 * theta ** 5 / 15
    return theta * (2 + 1 / math.cos(theta) ** 2) - 3 * math.tan(theta)


def loss_ratios(n, rl, rs, cj, omega, vth, vout):
    """Loss over output power on Rs when on, on Rs when off and in the diode, equations 12 to 14."""
    n = _stages(n)
    cj = _positive("Cj", cj)
    omega = _positive("omega", omega)
    theta = turn_on_angle(n, rl, rs, vth, vout)
    factor = _load_factor(n, vth, vout)
    cos2 = math.cos(theta) ** 2

    eta1 = n * rl / (2 * math.pi * rs) * factor * _on_bracket(theta)
    eta2 = (n * rs * rl * cj ** 2 * omega ** 2 / (2 * math.pi) * factor ** 2
            * ((math.pi - theta) / cos2 + math.tan(theta)))
    eta3 = n * rl * vth / (math.pi * rs * vout) * factor * (math.tan(theta) - theta)
    return eta1, eta2, eta3


def efficiency(n, rl, rs, cj, omega, vth, vout):
    """Power conversion efficiency as a fraction, equation 11."""
    eta1, eta2, eta3 = loss_ratios(n, rl, rs, cj, omega, vth, vout)
    return 1 / (1 + eta1 + eta2 + eta3)


def output_voltage(n, rl, rs, vth, vin):
    """Output voltage and turn-on angle for an input amplitude vin.

    Uses the stage relation vin cos(theta_on) = vout / N + vth, which comes from
    the conduction-angle analysis that equations 12 to 15 assume (each diode sees
    the carrier against a DC step of vout / N), not from the paper's text.
    Solved together with equation 15.
    """
    n = _stages(n)
    rl = _positive("Rl", rl)
    rs = _positive("Rs", rs)
    vth = _finite("Vth", vth)
    vin = _positive("Vin", vin)
    if vth >= vin:
        raise ValueError(f"no solution: Vth = {vth} V is not below Vin = {vin} V")

    # Write vout through theta and solve equation 15 for theta alone
    def residual(theta):
        drive = vin * math.cos(theta)
        return math.tan(theta) - theta - math.pi * rs * n * (drive - vth) / (rl * drive)

    # Above zero Vth the residual rises monotonically up to where the drive meets Vth
    if vth > 0:
        theta = _bisect(residual, 0.0, math.acos(vth / vin))
        return n * (vin * math.cos(theta) - vth), theta

    # Below zero Vth it need not, so take the first sign change of a scan
    high = math.pi / 2 * (1 - 1e-12)
    previous = 0.0
    for index in range(1, SCAN_POINTS + 1):
        point = high * index / SCAN_POINTS
        if residual(point) >= 0:
            theta = _bisect(residual, previous, point)
            return n * (vin * math.cos(theta) - vth), theta
        previous = point
    raise ValueError(f"no solution for Vin = {vin} V, Vth = {vth} V, Rs = {rs} Ohm, Rl = {rl} Ohm")


def predict(n, rl, rs, cj, vth, vin, freq):
    """Output voltage in V and efficiency as a fraction at amplitude vin and carrier freq."""
    freq = _positive("frequency", freq)
    vout, _ = output_voltage(n, rl, rs, vth, vin)
    if vout <= 0:
        raise ValueError(f"no solution: output {vout} V is not positive")
    return vout, efficiency(n, rl, rs, cj, 2 * math.pi * freq, vth, vout)
