import math

import numpy as np
import pytest

from glotch.measure import (MeasurementError, corner_frequency, coverage_gap_pct, im3_dbc, loop_gain, notch_centre, notch_window,
                            phase_margin, ring_decay_db, settle_time, start_up_time, tone_amplitudes,
                            worst_step_error)


def two_tone(a1, a2, a_low, a_high, f1=1.0e6, f2=1.2e6, stop=12e-6, points=24001):
    t = np.linspace(0, stop, points)
    v = (a1 * np.sin(2 * np.pi * f1 * t) + a2 * np.sin(2 * np.pi * f2 * t + 0.3)
         + a_low * np.sin(2 * np.pi * (2 * f1 - f2) * t + 1.1)
         + a_high * np.sin(2 * np.pi * (2 * f2 - f1) * t - 0.7))
    return t, v


# TONES

def test_tone_amplitudes_read_known_peaks():
    t, v = two_tone(0.1, 0.05, 0.0, 0.0)
    a1, a2 = tone_amplitudes(t, v, [1.0e6, 1.2e6], 7e-6, 12e-6)
    assert a1 == pytest.approx(0.1, rel=1e-3)
    assert a2 == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitudes_refuse_incoherent_window():
    t, v = two_tone(0.1, 0.1, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        tone_amplitudes(t, v, [1.0e6, 1.2e6], 7e-6, 11.9e-6)


def test_im3_takes_the_larger_product_in_either_order():
    t, v = two_tone(0.1, 0.1, 1e-4, 1e-3)
    assert im3_dbc(t, v, 1.0e6, 1.2e6, 7e-6, 12e-6) == pytest.approx(-40.0, abs=0.05)
    t, v = two_tone(0.1, 0.1, 1e-3, 1e-4)
    assert im3_dbc(t, v, 1.0e6, 1.2e6, 7e-6, 12e-6) == pytest.approx(-40.0, abs=0.05)


def test_im3_refers_to_the_weaker_fundamental():
    t, v = two_tone(0.2, 0.1, 1e-3, 0.0)
    assert im3_dbc(t, v, 1.0e6, 1.2e6, 7e-6, 12e-6) == pytest.approx(-40.0, abs=0.05)
    t, v = two_tone(0.1, 0.2, 1e-3, 0.0)
    assert im3_dbc(t, v, 1.0e6, 1.2e6, 7e-6, 12e-6) == pytest.approx(-40.0, abs=0.05)


def test_im3_fails_on_missing_or_garbled_record():
    with pytest.raises(MeasurementError):
        im3_dbc([], [], 1.0e6, 1.2e6, 7e-6, 12e-6)
    t, v = two_tone(0.1, 0.1, 0.0, 0.0)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        im3_dbc(t, v, 1.0e6, 1.2e6, 7e-6, 12e-6)
    with pytest.raises(MeasurementError):
        im3_dbc(t[::-1], v, 1.0e6, 1.2e6, 7e-6, 12e-6)


# NOTCH

def series_notch(f, f0, rth=1500.0, rloss=50.0, x0=2000.0):
    detune = f / f0 - f0 / f
    z = rloss + 1j * x0 * detune
    return np.abs(z / (rth + z))


def test_notch_centre_finds_a_known_resonance():
    f = np.logspace(np.log10(4e6), np.log10(120e6), 59)
    centre, depth = notch_centre(f, series_notch(f, 21.3e6))
    assert centre == pytest.approx(21.3e6, rel=0.01)
    assert depth < -20


def narrow_notch(f, f0):
    # 60 ohm of loss and 3.4 kohm of reactance at f0, from a 1.23 - j0.36 kohm source: about 0.9 % wide
    z = 60.0 + 3400j * (f / f0 - f0 / f)
    return np.abs(z / (1230.0 - 360j + z))


def test_notch_window_and_fine_sweep_resolve_a_narrow_notch():
    coarse = np.logspace(np.log10(3e6), np.log10(120e6), 39)
    worst_coarse, worst_fine = 0.0, 0.0
    for f0 in np.linspace(18e6, 22e6, 41):
        worst_coarse = max(worst_coarse, abs(notch_centre(coarse, narrow_notch(coarse, f0))[0] / f0 - 1))
        low, high = notch_window(coarse, narrow_notch(coarse, f0))
        assert low < f0 < high
        fine = np.linspace(low, high, 41)
        worst_fine = max(worst_fine, abs(notch_centre(fine, narrow_notch(fine, f0))[0] / f0 - 1))
    # the coarse grid alone is off by about 2 %, the second sweep by well under 0.1 %
    assert worst_coarse > 0.01
    assert worst_fine < 0.001


def test_notch_window_fails_at_the_sweep_ends():
    f = np.logspace(6, 8, 40)
    with pytest.raises(MeasurementError):
        notch_window(f, 1.0 / (1 + f / 1e7))
    with pytest.raises(MeasurementError):
        notch_window(f, [1.0] * 39 + [float("nan")])


def test_notch_centre_fails_without_a_notch():
    f = np.logspace(6, 8, 40)
    with pytest.raises(MeasurementError):
        notch_centre(f, 1.0 / (1 + f / 1e7))
    with pytest.raises(MeasurementError):
        notch_centre(f, series_notch(f, 500e6))
    with pytest.raises(MeasurementError):
        notch_centre(f[:2], [1.0, 0.5])


def test_coverage_gap_known_answers():
    # midpoint of 20 and 22 MHz: 1/21 = 4.76 %
    assert coverage_gap_pct([12e6, 14e6, 16e6, 18e6, 20e6, 22e6, 24e6, 26e6, 28e6, 30e6]) == \
        pytest.approx(100 * 2 / 26, rel=1e-9)
    # band edge uncovered: nearest centre to 30 MHz is 27 MHz
    dense = [float(f) * 1e6 for f in range(12, 28)]
    assert coverage_gap_pct(dense) == pytest.approx(10.0, rel=1e-9)
    # the order of the centres does not matter
    assert coverage_gap_pct(dense[::-1]) == pytest.approx(10.0, rel=1e-9)
    # the low edge counts as well
    assert coverage_gap_pct([15e6, 20e6, 25e6, 30e6]) == pytest.approx(25.0, rel=1e-9)


def test_coverage_gap_fails_without_centres():
    with pytest.raises(MeasurementError):
        coverage_gap_pct([])
    with pytest.raises(MeasurementError):
        coverage_gap_pct([20e6, float("nan")])


# RING

def ring(q, f=20e6, peak=0.1, stop=2e-6, noise=0.0):
    t = np.linspace(0, stop, 40001)
    kick = 0.5e-6
    v = np.where(t < kick, 0.0, peak * np.exp(-np.pi * f * (t - kick) / q) * np.cos(2 * np.pi * f * (t - kick)))
    return t, 0.9 + v + noise * np.sin(2 * np.pi * 3.3e6 * t)


def test_ring_decay_matches_the_q():
    # over five cycles the envelope falls by exp(-5 pi / Q)
    for q in (3.0, 6.8, 15.0):
        t, v = ring(q)
        decay, period = ring_decay_db(t, v, 0.4e-6, 0.9, 1e-6)
        assert period == pytest.approx(50e-9, rel=0.02)
        assert decay == pytest.approx(20 * math.log10(math.exp(5 * math.pi / q)), abs=0.8)


def test_ring_decay_ignores_a_slow_drift():
    t, v = ring(6.8)
    drift = np.where(t < 0.5e-6, 0.0, -0.01 * np.exp(-(t - 0.5e-6) / 400e-9))
    decay, _ = ring_decay_db(t, v + drift, 0.4e-6, 0.9, 1e-6)
    assert decay == pytest.approx(20 * math.log10(math.exp(5 * math.pi / 6.8)), abs=1.5)


def test_ring_decay_is_floored():
    t, v = ring(1.0)
    decay, _ = ring_decay_db(t, v, 0.4e-6, 0.9, 1e-4, period=50e-9)
    assert decay == pytest.approx(60.0, abs=0.1)


def test_ring_fails_without_a_kick():
    t, v = ring(5.0, peak=1e-6)
    with pytest.raises(MeasurementError):
        ring_decay_db(t, v, 0.4e-6, 0.9, 1e-6)


# SETTLING

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 20e-6, 20001)
    v = 0.9 * (1 - np.exp(-t / 2e-6))
    assert settle_time(t, v, 0.9, 0.02) == pytest.approx(2e-6 * math.log(0.9 / 0.02), rel=1e-3)


def test_settle_time_is_infinite_for_a_latched_node():
    t = np.linspace(0, 20e-6, 2001)
    v = np.where(t < 5e-6, t / 5e-6 * 0.9, 0.0)
    assert settle_time(t, v, 0.9, 0.02) == math.inf


# GAIN

def test_worst_step_error_in_both_orders():
    gains = list(range(32))
    gains = [float(g) for g in gains]
    gains[8] -= 0.25
    error, low = worst_step_error(gains)
    assert (error, low) == (pytest.approx(0.25), 7)
    gains = [float(g) for g in range(32)]
    gains[24] += 0.4
    error, low = worst_step_error(gains)
    assert (error, low) == (pytest.approx(0.4), 23)


def test_worst_step_error_catches_a_doubled_step():
    gains = [float(g) for g in range(32)]
    gains[16:] = [g + 1 for g in gains[16:]]
    assert worst_step_error(gains)[0] == pytest.approx(1.0)


# LOOPS

def single_pole_loop(f, dc=1000.0, p1=1e4, p2=50e6):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def probe_runs(t_true, zo=200.0, zl=6000.0):
    """Voltage and current runs of a unilateral loop whose true gain is t_true."""
    h = -t_true * (zl + zo) / zl
    vx1 = 1.0 / (1 - h + zo / zl)
    vy1 = vx1 - 1.0
    # current run: i from y to x through the probe with 1 A into x
    vx2 = 1.0 / (1.0 / zl + (1 - h) / zo)
    i2 = vx2 / zl - 1.0
    return vx1, vy1, i2


def test_loop_gain_recovers_a_known_loop():
    f = np.logspace(3, 9, 61)
    t_true = single_pole_loop(f)
    vx, vy, i = probe_runs(t_true)
    assert np.allclose(loop_gain(vx, vy, i), t_true, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(3, 10, 1401)
    t = single_pole_loop(f)
    margin, crossing = phase_margin(f, t)
    # |T| = 1 where 1e7/f * 1/sqrt(1+(f/50e6)^2) = 1, about 9.8 MHz
    assert crossing == pytest.approx(9.81e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 50e6)), abs=0.5)


def test_phase_margin_fails_on_positive_feedback_and_no_crossing():
    f = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        phase_margin(f, -single_pole_loop(f))
    with pytest.raises(MeasurementError):
        phase_margin(f, 1e9 * np.ones_like(f))
    with pytest.raises(MeasurementError):
        phase_margin(f, 0.5 * np.ones_like(f))


def test_phase_margin_of_a_loop_opened_on_a_positive_loop():
    # the rest of the circuit holds a positive loop of gain 25 with a pole at
    # 1 kHz, so well below 1 kHz the return ratio is the loop's own over -24,
    # and far above it the two meet, at the loop's own crossing among others
    f = np.logspace(3, 10, 1401)
    own = single_pole_loop(f)
    seen = own / (1 - 25 / (1 + 1j * f / 1e3))
    with pytest.raises(MeasurementError):
        phase_margin(f, seen)
    margin, crossing = phase_margin(f, seen, either_sign=True)
    assert margin == pytest.approx(phase_margin(f, own)[0], abs=0.5)
    assert crossing == pytest.approx(phase_margin(f, own)[1], rel=0.01)


def test_phase_margin_takes_the_lag_modulo_a_turn():
    f = np.logspace(3, 10, 1401)
    t = single_pole_loop(f)
    margin, _ = phase_margin(f, t)
    # 200 degrees of lead added above 100 kHz
    lead = np.abs(t) * np.exp(1j * (np.angle(t) + np.radians(200.0) * np.clip(np.log10(f / 1e5), 0, 1)))
    wrapped, _ = phase_margin(f, lead)
    assert -180 < wrapped <= 180
    assert wrapped == pytest.approx((margin + 200.0 + 180.0) % 360.0 - 180.0, abs=1.0)


# BANDWIDTH

def butterworth(f, fc, order=2, gain=3.0):
    return gain / np.sqrt(1 + (f / fc) ** (2 * order))


def test_corner_frequency_of_known_lowpass_filters():
    f = np.logspace(5, 8, 121)
    assert corner_frequency(f, butterworth(f, 10e6)) == pytest.approx(10e6, rel=0.005)
    assert corner_frequency(f, butterworth(f, 4.7e6, order=1)) == pytest.approx(4.7e6, rel=0.005)
    # a factor of 2 in the corner is seen, and the flat gain does not matter
    assert corner_frequency(f, butterworth(f, 20e6, gain=0.1)) == pytest.approx(20e6, rel=0.005)
    # 6 dB down on a second-order filter lies above its 3 dB point
    assert corner_frequency(f, butterworth(f, 10e6), drop_db=6) > 11e6


def test_corner_frequency_fails_without_a_roll_off_or_on_garbage():
    f = np.logspace(5, 8, 121)
    with pytest.raises(MeasurementError):
        corner_frequency(f, np.ones_like(f))
    with pytest.raises(MeasurementError):
        corner_frequency(f[::-1], butterworth(f, 10e6))
    with pytest.raises(MeasurementError):
        corner_frequency([], [])


# START-UP

def ramp_up(t, final, tau=1e-6, start=10e-6):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_start_up_takes_an_offset_pair_by_its_common_mode():
    t = np.linspace(0, 25e-6, 2501)
    nodes = {"v(outp)": ramp_up(t, 0.93), "v(outn)": ramp_up(t, 0.87), "v(xdut.vcm)": ramp_up(t, 0.9)}
    worst, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25)
    assert missed == []
    assert worst == pytest.approx(10e-6 + 1e-6 * math.log(0.9 / 0.02), rel=0.02)


def test_start_up_finds_a_latched_pair_in_either_order():
    t = np.linspace(0, 25e-6, 2501)
    for low, high in (("v(x.bqp)", "v(x.bqn)"), ("v(x.bqn)", "v(x.bqp)")):
        nodes = {low: ramp_up(t, 0.05), high: ramp_up(t, 0.06), "v(vcm)": ramp_up(t, 0.9)}
        _, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25)
        assert len(missed) == 1 and "common mode" in missed[0]


def test_start_up_waits_for_a_ringing_difference_and_a_lone_node():
    t = np.linspace(0, 25e-6, 2501)
    ring = np.where(t < 15e-6, 0.1 * np.sin(2 * np.pi * 2e6 * t), 0.0)
    nodes = {"v(outp)": 0.9 + ring / 2, "v(outn)": 0.9 - ring / 2}
    worst, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25)
    assert missed == [] and worst >= 14e-6
    worst, missed = start_up_time(t, {"v(vcm)": ramp_up(t, 0.8)}, 0.9, 0.02, 0.25)
    assert len(missed) == 1


def test_start_up_fails_a_pair_settled_at_a_wrong_difference_in_either_order():
    t = np.linspace(0, 25e-6, 2501)
    for high, low in (("v(x.ap)", "v(x.an)"), ("v(x.an)", "v(x.ap)")):
        nodes = {high: ramp_up(t, 1.3), low: ramp_up(t, 0.5), "v(vcm)": ramp_up(t, 0.9)}
        worst, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25)
        assert len(missed) == 1 and "settles at" in missed[0] and "0.8000" in missed[0]
        assert worst == pytest.approx(10e-6 + 1e-6 * math.log(0.9 / 0.02), rel=0.02)
    nodes = {"v(x.ap)": ramp_up(t, 1.0), "v(x.an)": ramp_up(t, 0.8)}
    assert start_up_time(t, nodes, 0.9, 0.02, 0.25)[1] == []


def test_start_up_with_an_offset_bound_takes_a_common_mode_by_its_final_value():
    t = np.linspace(0, 25e-6, 2501)
    for shift in (0.03, -0.03):
        nodes = {"v(x.bp)": ramp_up(t, 0.9 + shift), "v(x.bn)": ramp_up(t, 0.9 + shift)}
        worst, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25, 0.05)
        assert missed == []
        assert worst == pytest.approx(10e-6 + 1e-6 * math.log((0.9 + shift) / 0.02), rel=0.02)
        assert len(start_up_time(t, nodes, 0.9, 0.02, 0.25)[1]) == 1
    for low, high in (("v(x.ap)", "v(x.an)"), ("v(x.an)", "v(x.ap)")):
        nodes = {low: ramp_up(t, 1.55), high: ramp_up(t, 1.55), "v(x.bp)": ramp_up(t, 0.73), "v(x.bn)": ramp_up(t, 0.73)}
        _, missed = start_up_time(t, nodes, 0.9, 0.02, 0.25, 0.05)
        assert len(missed) == 2 and all("beyond 0.05 V" in item for item in missed)
