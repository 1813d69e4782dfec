"""Measurements on simulated waveforms and sweeps of the Glotch channel."""

import math

import numpy as np


class MeasurementError(ValueError):
    """Raised when a record cannot give the figure asked of it."""


def _clean(*arrays):
    out = []
    for array in arrays:
        a = np.asarray(array, dtype=float)
        if a.ndim != 1 or a.size == 0:
            raise MeasurementError("empty or malformed record")
        if not np.all(np.isfinite(a)):
            raise MeasurementError("record holds nan or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise MeasurementError("record columns differ in length")
    return out


def _check_time(t):
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")


def db20(x):
    return 20.0 * math.log10(x)


# TONES

def tone_amplitudes(t, v, freqs, start, stop, points=4096):
    """Peak amplitude of each tone over [start, stop], by a single-bin DFT.

    The window must hold a whole number of periods of every tone, so that the
    bins are coherent and need no taper.
    """
    t, v = _clean(t, v)
    _check_time(t)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError("window lies outside the record")
    span = stop - start
    for f in freqs:
        cycles = f * span
        if f <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"{f:g} Hz is not coherent with a {span:g} s window")
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, t, v)
    amplitudes = []
    for f in freqs:
        phasor = np.exp(-2j * np.pi * f * (grid - start))
        amplitudes.append(2.0 * abs(np.mean(samples * phasor)))
    return amplitudes


def im3_dbc(t, v, f1, f2, start, stop):
    """Worst third-order product against the weaker fundamental, in dBc."""
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    a1, a2, a_low, a_high = tone_amplitudes(t, v, [f1, f2, lower, upper], start, stop)
    carrier = min(a1, a2)
    if carrier <= 0:
        raise MeasurementError("no fundamental in the record")
    product = max(a_low, a_high, 1e-30 * carrier)
    return db20(product / carrier)


# NOTCH

def _deepest(freqs, mags):
    f, m = _clean(freqs, mags)
    if f.size < 3:
        raise MeasurementError("a notch needs three points at least")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(m <= 0):
        raise MeasurementError("magnitudes must be positive")
    k = int(np.argmin(m))
    if k == 0 or k == f.size - 1:
        raise MeasurementError("the deepest point is at the end of the sweep")
    return f, m, k


def notch_centre(freqs, mags):
    """Frequency and depth of the deepest minimum of a magnitude sweep.

    The minimum is refined by a parabola through three points in log frequency
    and dB. A minimum at either end of the sweep is no notch and fails. Near
    its centre a sharp notch is a V in dB, not a parabola, so the reading is
    only as fine as the grid: sweep again between the points that
    notch_window gives.
    """
    f, m, k = _deepest(freqs, mags)
    x = np.log(f)
    y = 20.0 * np.log10(m)
    x0, x1, x2 = x[k - 1:k + 2]
    y0, y1, y2 = y[k - 1:k + 2]
    denom = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denom
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denom
    if a <= 0:
        return float(f[k]), float(y[k])
    xv = min(max(-b / (2 * a), x0), x2)
    yv = y1 + a * (xv - x1) ** 2 + (b + 2 * a * x1) * (xv - x1)
    return float(math.exp(xv)), float(min(yv, y1))


def notch_window(freqs, mags):
    """The grid points either side of a sweep's deepest point, which bracket the notch."""
    f, _, k = _deepest(freqs, mags)
    return float(f[k - 1]), float(f[k + 1])


def coverage_gap_pct(centres, low=12e6, high=30e6):
    """Worst distance, in percent, from a frequency in [low, high] to its nearest centre.

    Between two neighbouring centres the worst frequency is their midpoint,
    where the distance is (c2 - c1)/(c2 + c1). The band edges are checked too.
    """
    c = np.sort(np.asarray(list(centres), dtype=float))
    if c.size == 0 or not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise MeasurementError("no valid notch centre")
    if not 0 < low < high:
        raise MeasurementError("band edges out of order")
    candidates = [low, high]
    candidates += [0.5 * (a + b) for a, b in zip(c[:-1], c[1:]) if low < 0.5 * (a + b) < high]
    worst = 0.0
    for f in candidates:
        worst = max(worst, float(np.min(np.abs(c - f))) / f)
    return 100.0 * worst


# RING

def ring_decay_db(t, v, after, final, floor, cycles=5, period=None):
    """Drop of a ring's envelope over its first cycles after a kick, in dB.

    The deviation from `final` peaks at the kick; the ring's period comes from
    the zero crossings that follow it (or `period` where the response is too
    damped to cross twice). A slow drift is no ring, so the mean over one
    period around each point is taken off before the envelope is read. The
    envelope `cycles` periods after the peak is the largest deviation over the
    next period. An envelope below `floor` counts as the floor, so the figure
    is then a lower bound. A kick that never rises to ten times the floor fails.
    """
    t, v = _clean(t, v)
    _check_time(t)
    if floor <= 0:
        raise MeasurementError("floor must be positive")
    keep = t >= after
    t, dev = t[keep], v[keep] - final
    if t.size < 8:
        raise MeasurementError("too few points after the kick")
    k = int(np.argmax(np.abs(dev)))
    peak = abs(dev[k])
    if peak < 10 * floor:
        raise MeasurementError(f"no kick arrived: peak {peak:g} against floor {floor:g}")
    tail_t, tail = t[k:], dev[k:]
    live = np.abs(tail) > floor
    negative = np.signbit(tail)
    crossings = np.nonzero((negative[:-1] != negative[1:]) & (live[:-1] | live[1:]))[0]
    if crossings.size >= 3:
        ring_period = 2.0 * float(np.median(np.diff(tail_t[crossings])))
    elif period is not None:
        ring_period = float(period)
    else:
        raise MeasurementError("the ring has no period and none was given")
    begin = tail_t[0] + cycles * ring_period
    end = begin + ring_period
    if end + ring_period / 2 > tail_t[-1]:
        raise MeasurementError("record ends before the ring's fifth cycle")
    grid = np.arange(tail_t[0], tail_t[-1], ring_period / 64)
    samples = np.interp(grid, tail_t, tail)
    drift = np.convolve(samples, np.ones(64) / 64, mode="same")
    window = (grid >= begin) & (grid <= end)
    envelope = max(float(np.max(np.abs(samples[window] - drift[window]))), floor)
    return db20(peak / envelope), ring_period


# SETTLING

def settle_time(t, v, target, tolerance):
    """Time after which v stays within tolerance of target; inf if it never does."""
    t, v = _clean(t, v)
    _check_time(t)
    outside = np.nonzero(np.abs(v - target) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    last = int(outside[-1])
    if last == t.size - 1:
        return math.inf
    return float(t[last + 1])


def start_up_time(t, nodes, mid, tolerance, max_difference, max_offset=None):
    """Worst settling time of a set of node waveforms after a supply ramp, and what never settles.

    nodes maps names to waveforms. A pair named by names ending in p and n (outp
    and outn, say) is judged as its common mode against mid and its difference
    against its own final value, so that an offset between the sides is not
    taken for a false state; a final difference beyond max_difference is a false
    state all the same. With max_offset, common modes too are judged against
    their own final value, which must lie within max_offset of mid. A node with
    no partner is judged against mid.
    Returns (worst time, list of descriptions of what never settled).
    """
    names = set(nodes)
    judged, wrong = [], []
    for name in sorted(names):
        stem, side = _pair_stem(name)
        partner = stem.replace("\0", "n") if side == "p" else None
        if side == "p" and partner in names:
            p, n = np.asarray(nodes[name], dtype=float), np.asarray(nodes[partner], dtype=float)
            common = (p + n) / 2
            if max_offset is None:
                judged.append((f"common mode of {name}, {partner}", common, mid))
            else:
                judged.append((f"common mode of {name}, {partner}", common, float(common[-1])))
                if abs(common[-1] - mid) > max_offset:
                    wrong.append(f"common mode of {name}, {partner} settles at {float(common[-1] - mid):+.4f} V "
                                 f"from {mid:.3f} V, beyond {max_offset:g} V")
            judged.append((f"difference of {name}, {partner}", p - n, float(p[-1] - n[-1])))
            if abs(p[-1] - n[-1]) > max_difference:
                wrong.append(f"difference of {name}, {partner} settles at {float(p[-1] - n[-1]):+.4f} V, "
                             f"beyond {max_difference:g} V")
        elif side is not None and stem.replace("\0", "p" if side == "n" else "n") in names:
            continue
        else:
            judged.append((name, nodes[name], mid))
    worst, unsettled = 0.0, []
    for label, v, target in judged:
        settled = settle_time(t, v, target, tolerance)
        if settled == math.inf:
            unsettled.append(f"{label} ends {float(np.asarray(v)[-1]) - target:+.4f} V from {target:.3f} V")
        else:
            worst = max(worst, settled)
    return worst, unsettled + wrong


def _pair_stem(name):
    """The name with its side letter masked, and that letter, for names like v(outp) or v(x.bqn)."""
    core = name.rstrip(")")
    if core and core[-1] in "pn":
        return core[:-1] + "\0" + name[len(core):], core[-1]
    return name, None


# GAIN

def corner_frequency(freqs, mags, drop_db=3.0):
    """First frequency where the magnitude has fallen drop_db below its value at the sweep's start.

    Interpolated linearly in log frequency and dB between the two points that
    straddle the drop. A sweep that never falls that far fails.
    """
    f, m = _clean(freqs, mags)
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(m <= 0):
        raise MeasurementError("magnitudes must be positive")
    y = 20.0 * np.log10(m / m[0])
    below = np.nonzero(y <= -drop_db)[0]
    if below.size == 0:
        raise MeasurementError(f"the response never falls {drop_db:g} dB in the sweep")
    k = int(below[0])
    share = (-drop_db - y[k - 1]) / (y[k] - y[k - 1])
    return float(math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1]))))


def worst_step_error(gains_db):
    """Worst |step - 1 dB| between adjacent codes, and the lower code of that step."""
    g = np.asarray(gains_db, dtype=float)
    if g.ndim != 1 or g.size < 2 or not np.all(np.isfinite(g)):
        raise MeasurementError("need two finite gains at least")
    errors = np.abs(np.diff(g) - 1.0)
    k = int(np.argmax(errors))
    return float(errors[k]), k


# LOOPS

def loop_gain(vx_voltage_run, vy_voltage_run, i_current_run):
    """Loop gain from a two-run probe (Middlebrook's general feedback theorem).

    In the first run a series source lifts the feedback side x by 1 V over the
    driver side y, and vx, vy are read. In the second a 1 A source drives x and
    i is the current the probe carries from y to x. Then Tv = -vy/vx,
    Ti = -i/(i + 1), and T = (Tv*Ti - 1)/(Tv + Ti + 2).
    """
    vx = np.asarray(vx_voltage_run, dtype=complex)
    vy = np.asarray(vy_voltage_run, dtype=complex)
    i = np.asarray(i_current_run, dtype=complex)
    tv = -vy / vx
    ti = -i / (i + 1.0)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freqs, gain, either_sign=False):
    """Phase margin in degrees at the first fall of |T| through 1, and that frequency.

    The margin lies in (-180, 180]; below 0 the loop is unstable.

    The sweep must start where |T| > 1; a loop whose gain never falls through 1
    in the sweep fails. A loop that starts with positive feedback fails too,
    unless either_sign is given: a return ratio taken where the rest of the
    circuit holds a positive loop of more than unity gain (one open-loop pole in
    the right half-plane) starts near -|T|, and its margin at the crossing is
    still the angle between T and -1 there.
    """
    f = np.asarray(freqs, dtype=float)
    t = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.size != t.size:
        raise MeasurementError("malformed loop-gain sweep")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasurementError("loop-gain sweep holds nan or inf")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the start of the sweep")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls through 1 in the sweep")
    k = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90 and not either_sign:
        raise MeasurementError("the loop feeds back positively at the start of the sweep")
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    m0, m1 = math.log(mag[k - 1]), math.log(mag[k])
    share = m0 / (m0 - m1)
    crossing = math.exp(x0 + share * (x1 - x0))
    phase_at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # Local loops can carry the unwrapped phase past 0 or -360 degrees; the
    # margin is taken from the lag in (-360, 0].
    lag = math.fmod(phase_at_crossing, 360.0)
    if lag > 0:
        lag -= 360.0
    return 180.0 + lag, crossing
