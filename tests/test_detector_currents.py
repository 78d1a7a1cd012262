"""Detector currents bench and the first guess of the detector's fit."""

import math

import pytest

from rickl.benches import detector_currents as bench
from rickl.benches.release import ReleaseFault
from rickl.benches.run import BenchError
from rickl.model import detector_fit


def test_steps_ramp_at_the_slope_and_hold():
    print("0.6 V reached at 0.6 ms, held 300 us, then 0.8 V 0.2 ms later")
    points, ends = bench.steps()
    assert points[1] == pytest.approx((0.6e-3, 0.6)) and points[2] == pytest.approx((0.9e-3, 0.6))
    assert points[3] == pytest.approx((1.1e-3, 0.8))
    assert ends[0] == pytest.approx(0.9e-3) and len(ends) == len(bench.HOLDS)


def hold_data(valid_high_at_low=False, valid_low_at_high=False):
    points, ends = bench.steps()
    times = [time for time, _ in points]
    rail = [volts for _, volts in points]
    valid = []
    for time, volts in points:
        high = volts > 1.0 and time > 1.5e-3
        if valid_high_at_low and volts == 0.8:
            high = True
        if valid_low_at_high and volts == 1.2:
            high = False
        valid.append(volts if high else 0.0)
    current = [1e-7 * volts for volts in rail]
    return {"time": times, "v(vdd)": rail, "v(valid)": valid, "i(vrail)": current}, ends


def test_hold_currents_are_the_means_of_each_hold():
    print("a current of 100 nA per volt reads 60, 80, 150 and 120 nA at the four holds")
    data, ends = hold_data()
    figures = bench.hold_currents(data, ends)
    assert figures == pytest.approx({"ipre_0v6": 60, "ipre_0v8": 80, "iq_1v5": 150, "iq_1v2": 120})


def test_valid_on_the_wrong_side_fails():
    print("valid high at the 0.8 V hold, or low at the 1.2 V hold, is a fault")
    with pytest.raises(ReleaseFault):
        bench.hold_currents(*hold_data(valid_high_at_low=True))
    with pytest.raises(ReleaseFault):
        bench.hold_currents(*hold_data(valid_low_at_high=True))
    data, ends = hold_data()
    del data["i(vrail)"]
    with pytest.raises(BenchError):
        bench.hold_currents(data, ends)


def test_first_guess_of_the_delay_by_hand():
    print("release at 2.0 V on a 0.2 V/us ramp against 0.95 V slow gives tau = 1.05 / (0.2e6 ln 2); a fall at "
          "0.6 V on the 20 us decay against 0.85 V slow gives tau_fall = 20 us ln(0.85 / 0.6) / ln 2; "
          "60 and 120 nA at 0.6 and 0.8 V give 300 nA/V from a knee at 0.4 V")
    row = {"vrel": 0.95, "hyst": 100.0, "vrel_fast": 2.0, "slope": 0.2, "iq_1v2": 250.0, "iq_1v5": 312.5,
           "ipre_0v6": 60.0, "ipre_0v8": 120.0, "vfall": 0.6}
    guess = detector_fit.first_guess(row)
    tau = 1.05 / (0.2e6 * math.log(2))
    tau_fall = 20e-6 * math.log(0.85 / 0.6) / math.log(2)
    assert guess["tau"] == pytest.approx(tau) and guess["tau_fall"] == pytest.approx(tau_fall)
    assert guess["vrel"] == pytest.approx(0.95 - 1e3 * tau * math.log(2))
    assert guess["hyst"] == pytest.approx(0.1 - 1e3 * (tau + tau_fall) * math.log(2))
    assert guess["nq"] == pytest.approx(1.0)
    assert guess["gpre"] == pytest.approx(300e-9) and guess["vpre"] == pytest.approx(0.4)


def test_current_before_release_must_rise():
    print("a current before release that falls from 0.6 to 0.8 V, or is not positive, cannot be fitted")
    with pytest.raises(detector_fit.FitError):
        detector_fit.line_through(120.0, 60.0)
    with pytest.raises(detector_fit.FitError):
        detector_fit.line_through(0.0, 60.0)
