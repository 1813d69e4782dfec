"""Known-answer tests of the benches' own arithmetic: code prediction, interpolation and deck splitting."""

import math

import numpy as np
import pytest

from glotch import spice
from glotch.benches import gain_steps, tuning
from glotch.benches.common import interpolate_centres


def test_split_deck_keeps_the_circuit_and_the_control_lines_apart():
    circuit, control = spice.split_deck("* title\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\nc1 a 0 1p\n.end\n")
    assert circuit == "* title\nr1 a 0 1k\nc1 a 0 1p"
    assert control == ["op", "print v(a)"]


def test_centres_interpolate_exactly_where_one_over_f_squared_is_linear():
    unit, fixed = 0.1e-12, 0.4e-12                      # C2 per code and CB
    exact = {c: 1 / (2 * math.pi * math.sqrt(1e-6 * (fixed + unit * c))) for c in range(16)}
    found = interpolate_centres({c: exact[c] for c in (0, 3, 6, 9, 12, 15)})
    for c in range(16):
        assert found[c] == pytest.approx(exact[c], rel=1e-9)


def test_centres_outside_the_samples_are_none():
    found = interpolate_centres({3: 30e6, 9: 20e6})
    assert found[0] is None and found[15] is None
    assert found[3] == 30e6 and 20e6 < found[6] < 30e6
    assert interpolate_centres({5: 20e6})[5] == 20e6 and interpolate_centres({5: 20e6})[6] is None


def test_tuning_prediction_of_a_separable_code_map():
    def f0(cbank, notch):
        return 40e6 / math.sqrt(1 + 0.25 * cbank) * math.exp(0.03 * (notch - 16))
    guide = {(c, 16) for c in range(16)} | {(c, n) for c in (0, 15) for n in list(range(0, 32, 4)) + [31]}
    predicted = tuning.predict({code: f0(*code) for code in guide})
    assert len(predicted) == 512
    for code, value in predicted.items():
        assert value == pytest.approx(f0(*code), rel=1e-9)


def test_tuning_prediction_follows_each_end_of_the_c2_range():
    # the Gm span differs at the two ends of the C2 range; the prediction blends them
    def f0(cbank, notch):
        return 20e6 * math.exp((0.02 + 0.002 * cbank) * (notch - 16))
    guide = {(c, 16) for c in range(16)} | {(c, n) for c in (0, 15) for n in range(32)}
    predicted = tuning.predict({code: f0(*code) for code in guide})
    assert predicted[(0, 31)] == pytest.approx(f0(0, 31), rel=1e-9)
    assert predicted[(15, 0)] == pytest.approx(f0(15, 0), rel=1e-9)
    assert predicted[(7, 31)] == pytest.approx(f0(7, 31), rel=1e-3)
    assert predicted[(7, 31)] != pytest.approx(f0(7, 31) * 2, rel=0.1)


def test_gain_steps_reads_a_point_the_sweep_holds_and_fails_on_one_it_lacks():
    table = {"frequency": np.array([1e6, 10e6]) + 0j, gain_steps.OUT: np.array([2.0, 1.0]) + 0j}
    assert gain_steps.at(table, 10e6) == 1.0
    assert gain_steps.at(table, 1e6) == 2.0
    with pytest.raises(spice.SimulationError):
        gain_steps.at(table, 5e6)
