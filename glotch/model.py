"""Behavioural model of the Glotch channel.

Every quantity is a differential half circuit: a capacitance is per side, and
a voltage is per side of the pair. The parameters come from block runs at one
corner (glotch.blocks), never from typed values.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23


def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


# ELEMENTS

@dataclass
class Shunt:
    """Node admittance G + jwC, the conductance rising as g0 + g2 w^2 (dielectric and gate loss)."""
    c: float
    g0: float = 0.0
    g2: float = 0.0

    def __call__(self, f):
        w = omega(f)
        return self.g0 + self.g2 * w ** 2 + 1j * w * self.c


@dataclass
class SeriesRC:
    """A capacitor through a switch's resistance: jwC / (1 + jwRC)."""
    c: float
    r: float = 0.0

    def __call__(self, f):
        jwc = 1j * omega(f) * self.c
        return jwc / (1 + jwc * self.r)


@dataclass
class Transconductance:
    """gm (1 - jw tau): tau is the cell's excess delay, negative where its gate-drain
    capacitance carries a lead. g3 is the cubic term of i = g1 x + g3 x^3, which
    compresses gm to g1 + 3/4 g3 X^2 for a sine of amplitude X."""
    gm: float
    tau: float = 0.0
    g3: float = 0.0

    def __call__(self, f):
        return self.gm * (1 - 1j * omega(f) * self.tau)

    def compressed(self, amplitude):
        return replace(self, gm=self.gm + 0.75 * self.g3 * amplitude ** 2)

    def im3_dbc(self, amplitude):
        """Third-order product against each of two equal tones of the given amplitude."""
        return 20 * math.log10(0.75 * abs(self.g3) * amplitude ** 2 / self.gm)


# FITS

def fit_shunt(f, y):
    """Shunt from an admittance over frequency: C from Im Y / w, G = g0 + g2 w^2 by least squares."""
    w = omega(f)
    c = float(np.mean(np.imag(y) / w))
    g2, g0 = np.polyfit(w ** 2, np.real(y), 1) if len(w) > 1 else (0.0, float(np.real(y[0])))
    return Shunt(c, float(g0), float(g2))


def fit_series_rc(f, y):
    """SeriesRC from its admittance: 1/Y = R + 1/(jwC)."""
    z = 1 / np.asarray(y)
    w = omega(f)
    c = float(np.mean(-1 / (w * np.imag(z))))
    return SeriesRC(c, float(np.mean(np.real(z))))


def fit_transconductance(f, y):
    """Transconductance from Y = gm (1 - jw tau) over frequency."""
    w = omega(f)
    gm = float(np.mean(np.real(y)))
    tau = float(np.polyfit(w, -np.imag(y) / gm, 1)[0]) if len(w) > 1 else 0.0
    return Transconductance(gm, tau)


def fit_cubic(x, i, span):
    """g1 and g3 of i = g1 x + g3 x^3 over |x| <= span, by least squares."""
    x, i = np.asarray(x, dtype=float), np.asarray(i, dtype=float)
    inside = np.abs(x) <= span
    if inside.sum() < 5:
        raise ValueError("too few points to fit a cubic")
    basis = np.stack([x[inside], x[inside] ** 3], axis=1)
    (g1, g3), *_ = np.linalg.lstsq(basis, i[inside], rcond=None)
    return float(g1), float(g3)


# NOTCH CORE

@dataclass
class NotchCore:
    """The gyrator trap at node P at one code.

    C3 runs from P to node A through the bypass switch. Gm1 drives node B from A,
    Gm2 drives A from B with the opposite sign, so B's capacitance CB + C2 appears
    at A as L = (C2 + CB) / (gm1 gm2). With CA at A, the series resonance of C3
    with L || CA is at f0 = gm / (2 pi sqrt((C2 + CB)(C3 + CA))).
    """
    c3: SeriesRC
    node_p: Shunt
    node_a: Shunt
    node_b: Shunt
    gm1: Transconductance
    gm2: Transconductance
    bank: SeriesRC = field(default_factory=lambda: SeriesRC(0.0))

    def matrix(self, f):
        """Half-circuit Y matrix of P, A and B at each frequency (shape n x 3 x 3)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        y3 = self.c3(f)
        y = np.zeros((f.size, 3, 3), dtype=complex)
        y[:, 0, 0] = self.node_p(f) + y3
        y[:, 0, 1] = y[:, 1, 0] = -y3
        y[:, 1, 1] = self.node_a(f) + y3
        y[:, 1, 2] = self.gm2(f)
        y[:, 2, 1] = -self.gm1(f)
        y[:, 2, 2] = self.node_b(f) + self.bank(f)
        return y

    def trap(self, f):
        """Admittance into P with A and B left to the gyrator (Kron reduction)."""
        y = self.matrix(f)
        inner = np.linalg.solve(y[:, 1:, 1:], y[:, 1:, :1])
        return y[:, 0, 0] - np.einsum("ni,nik->nk", y[:, 0, 1:], inner)[:, 0]

    def node_swings(self, f):
        """V(A)/V(P) and V(B)/V(P) at each frequency."""
        y = self.matrix(f)
        inner = np.linalg.solve(y[:, 1:, 1:], -y[:, 1:, :1])
        return inner[:, 0, 0], inner[:, 1, 0]

    def with_swing(self, f, tap_amplitude):
        """The core with each Gm cell compressed by the sine at its input for a tone of the
        given amplitude at P (one fixed-point pass per call)."""
        a, b = self.node_swings(f)
        return replace(self, gm1=self.gm1.compressed(abs(a[0]) * tap_amplitude),
                       gm2=self.gm2.compressed(abs(b[0]) * tap_amplitude))

    def inductance(self):
        return (self.node_b.c + self.bank.c) / (self.gm1.gm * self.gm2.gm)

    def ideal_centre(self):
        """f0 of the lossless resonator, gm = sqrt(gm1 gm2)."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance() * (self.c3.c + self.node_a.c)))


@dataclass
class TapNetwork:
    """PGA A's input network at the notch node: the source through Ra, Rb to the virtual
    ground, and the damping Rd + Cd to the common mode."""
    ra: float
    rb: float
    rd: float
    cd: float

    def admittance(self, f):
        return 1 / self.ra + 1 / self.rb + SeriesRC(self.cd, self.rd)(f)

    def gain(self, f, trap=0.0):
        """V(tap) / V(source), which the output follows through Rb and PGA A."""
        return (1 / self.ra) / (self.admittance(f) + trap)


def notch_centre(core, network, low=1e6, high=200e6, points=600):
    """Frequency and depth (dB against no trap) of the deepest point of the tap's response."""
    def depth(log_f):
        f = np.exp(np.atleast_1d(log_f))
        return 20 * np.log10(np.abs(network.gain(f, core.trap(f)) / network.gain(f)))

    grid = np.linspace(math.log(low), math.log(high), points)
    k = int(np.argmin(depth(grid)))
    if k in (0, points - 1):
        raise ValueError("the model's notch lies outside the search range")
    best = optimize.minimize_scalar(lambda x: float(depth(x)[0]), bounds=(grid[k - 1], grid[k + 1]),
                                    method="bounded", options={"xatol": 1e-6})
    return math.exp(best.x), float(best.fun)


@dataclass
class CoreCodes:
    """The core over its codes: each Gm code's cells and nodes with the bank open
    (CBANK 0), and each C2 code's added bank."""
    cores: dict           # notch code -> NotchCore at CBANK 0
    banks: dict           # cbank code -> SeriesRC added at node B (CBANK 0 adds none)

    def core(self, cbank, notch):
        return replace(self.cores[notch], bank=self.banks[cbank])

    def centres(self, network, codes):
        return {code: notch_centre(self.core(*code), network)[0] for code in codes}

    def least_output_code(self, network, frequency, notch, cbanks=range(16)):
        """C2 code whose notch takes most from a tone at the frequency."""
        levels = {cbank: abs(network.gain(frequency, self.core(cbank, notch).trap(frequency))[0])
                  for cbank in cbanks}
        return min(levels, key=levels.get)


def core_from_admittances(f, y, network):
    """A NotchCore from the half-circuit admittances of the extracted core between P, A and B,
    with P's own network taken off."""
    c3 = fit_series_rc(f, -0.5 * (y[("p", "a")] + y[("a", "p")]))
    return NotchCore(
        c3=c3,
        node_p=fit_shunt(f, y[("p", "p")] - network.admittance(f) - c3(f)),
        node_a=fit_shunt(f, y[("a", "a")] - c3(f)),
        node_b=fit_shunt(f, y[("b", "b")]),
        gm1=fit_transconductance(f, -y[("b", "a")]),
        gm2=fit_transconductance(f, y[("a", "b")]),
    )


def core_codes(f, by_notch, by_cbank, network, reference_notch):
    """CoreCodes from the DAC sweep at CBANK 0 (by_notch) and the bank sweep at one Gm code
    (by_cbank, admittances at node B), the bank's own part being the rise over CBANK 0."""
    cores = {notch: core_from_admittances(f, y, network) for notch, y in by_notch.items()}
    open_bank = by_cbank[0]
    banks = {0: SeriesRC(0.0)}
    for cbank, y in by_cbank.items():
        if cbank:
            banks[cbank] = fit_series_rc(f, y - open_bank)
    if reference_notch not in cores:
        raise ValueError("the bank sweep's Gm code is not in the DAC sweep")
    return CoreCodes(cores, banks)


# NOISE

@dataclass
class NoiseDensity:
    """A noise density over frequency (V or A per root hertz), interpolated in log-log."""
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, f):
        return np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(self.density)))


def thermal(temperature_c):
    """4kT in W/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15)


# OP-AMP

@dataclass
class OpAmp:
    """A(f) = A0 / ((1 + jf/fp1)(1 + jf/fp2)), fp1 = GBW/A0, fp2 from the phase margin at unity gain.
    noise is its differential input-referred voltage noise."""
    a0: float
    gbw: float
    fp2: float
    noise: NoiseDensity = None

    def __call__(self, f):
        jf = 1j * np.asarray(f, dtype=float)
        return self.a0 / ((1 + jf * self.a0 / self.gbw) * (1 + jf / self.fp2))


def fit_opamp(f, gain):
    """OpAmp from an open-loop sweep: A0 at its lowest frequency, GBW where |A| crosses 1."""
    f, magnitude = np.asarray(f, dtype=float), np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the open-loop sweep does not cross unity gain")
    k = int(below[0])
    share = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    gbw = math.exp(math.log(f[k - 1]) + share * math.log(f[k] / f[k - 1]))
    phase = np.interp(math.log(gbw), np.log(f), np.unwrap(np.angle(gain)))
    margin = math.pi + phase
    excess = math.pi / 2 - margin          # what the second pole takes at GBW
    fp2 = gbw / math.tan(excess) if excess > 1e-3 else 1e3 * gbw
    return OpAmp(float(magnitude[0]), gbw, fp2)


# GAIN STAGES

@dataclass
class Biquad:
    """Multiple-feedback low-pass: R1 in, R2 from the output to node X, C1 from X to the common
    mode, R3 from X to the summing node, C2 from the summing node to the output."""
    r1: float
    r2: float
    r3: float
    c1: float
    c2: float
    opamp: OpAmp

    def solve(self, f, vin=1.0, at_x=0.0, at_s=0.0, opamp_noise=0.0):
        """Output for an input voltage, currents injected at X and at the summing node, and a
        voltage at the op-amp's input, with vout = -a (vs + e)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        s = 2j * np.pi * f
        a = self.opamp(f)
        m11 = 1 / self.r1 + 1 / self.r2 + s * self.c1 + 1 / self.r3
        m12 = -1 / self.r3 + a / self.r2
        m21 = -1 / self.r3 * np.ones_like(s)
        m22 = 1 / self.r3 + s * self.c2 * (1 + a)
        rhs_x = vin / self.r1 + at_x - a * opamp_noise / self.r2
        rhs_s = at_s - a * opamp_noise * s * self.c2
        vs = (m11 * rhs_s - m21 * rhs_x) / (m11 * m22 - m12 * m21)
        return -a * (vs + opamp_noise)

    def __call__(self, f):
        return self.solve(f)

    def noise_power(self, f, kt4):
        """Output noise power per side (V^2/Hz): R1 and R2 into X, R3 across X and S, the op-amp."""
        power = kt4 * (1 / self.r1 + 1 / self.r2) * abs(self.solve(f, 0.0, at_x=1.0)) ** 2
        power += kt4 / self.r3 * abs(self.solve(f, 0.0, at_x=1.0, at_s=-1.0)) ** 2
        power += 0.5 * self.opamp.noise(f) ** 2 * abs(self.solve(f, 0.0, opamp_noise=1.0)) ** 2
        return power


@dataclass
class Feedback:
    """One gain code's feedback: a resistor, or a tee of two arms and a shunt, with its lead capacitor."""
    arm: float
    cf: float
    second_arm: float = 0.0
    shunt: float = math.inf

    def transfer(self, f):
        """Short-circuit transfer admittance from the output to the summing node."""
        tee = self.arm + self.second_arm + (self.arm * self.second_arm / self.shunt if self.second_arm else 0)
        return 1 / tee + 2j * np.pi * np.asarray(f, dtype=float) * self.cf

    def at_summing_node(self, f):
        """Its admittance at the summing node with the output held."""
        far = self.arm if not self.second_arm else self.arm * self.shunt / (self.arm + self.shunt)
        return 1 / (self.second_arm + far) + 2j * np.pi * np.asarray(f) * self.cf


@dataclass
class InvertingStage:
    """Inverting amplifier: Vout/Vin = -(Isc/Vin) / (yf + Ys/A), where Isc is the input network's
    current into a grounded summing node, yf the feedback's transfer admittance and Ys all that
    the summing node sees."""
    feedbacks: list
    opamp: OpAmp
    rin: float = 0.0
    tap: TapNetwork = None

    def input_network(self, f, trap=0.0):
        """Short-circuit current into the summing node per volt of input, and the network's
        admittance there with the input grounded."""
        if self.tap is None:
            return 1 / self.rin, 1 / self.rin + 0 * f
        tap = self.tap
        node = 1 / tap.ra + SeriesRC(tap.cd, tap.rd)(f) + trap
        return tap.gain(f, trap) / tap.rb, 1 / (tap.rb + 1 / node)

    def loop(self, f, code, trap=0.0):
        """Denominator yf + Ys/A: the output per ampere pulled from the summing node."""
        feedback = self.feedbacks[code]
        _, seen = self.input_network(f, trap)
        return feedback.transfer(f) + (seen + feedback.at_summing_node(f)) / self.opamp(f)

    def __call__(self, f, code, trap=0.0):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        current, _ = self.input_network(f, trap)
        return -current / self.loop(f, code, trap)

    def noise_power(self, f, code, kt4, trap=0.0, core_noise=0.0):
        """Output noise power per side (V^2/Hz): the passive networks' short-circuit current
        noise 4kT Re(Y) at the summing node, the core's noise current at the tap, the op-amp."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        feedback = self.feedbacks[code]
        _, seen = self.input_network(f, 0.0)
        loop = abs(self.loop(f, code, trap)) ** 2
        power = kt4 * (np.real(seen) + np.real(feedback.at_summing_node(f))) / loop
        if self.tap is not None:
            power += core_noise ** 2 * abs(self(f, code, trap) * self.tap.ra) ** 2
        _, seen_with_trap = self.input_network(f, trap)
        gain = abs((seen_with_trap + feedback.at_summing_node(f)) / self.loop(f, code, trap)) ** 2
        return power + 0.5 * self.opamp.noise(f) ** 2 * gain


@dataclass
class Channel:
    """Biquad, PGA A (GAIN[4:3]) with the notch at its input, PGA B (GAIN[2:0]), each side of the
    pair modelled apart and the differential gain taken as their mean."""
    sides: list           # [(Biquad, InvertingStage A, InvertingStage B)] for p and n

    def gain(self, f, code, trap=0.0):
        return np.mean([biquad(f) * pga_a(f, code >> 3, trap) * pga_b(f, code & 7)
                        for biquad, pga_a, pga_b in self.sides], axis=0)

    def tap_amplitude(self, f, peak, trap=0.0):
        """Amplitude at the notch node (one side) for a tone of the given differential peak at the input."""
        biquad, pga_a, _ = self.sides[0]
        return 0.5 * peak * abs(biquad(f)[0] * pga_a.tap.gain(f, trap)[0])

    def gains_db(self, f, codes=range(32)):
        return np.array([20 * np.log10(abs(self.gain(f, code)[0])) for code in codes])

    def input_noise(self, f, code, temperature_c, trap=0.0, core_noise=0.0):
        """Input-referred differential noise density (V/rtHz) and each block's share of it.

        The two sides' sources are independent, so the differential output power is
        the sum of the sides' powers, referred to the input through the differential gain.
        """
        f = np.atleast_1d(np.asarray(f, dtype=float))
        kt4 = thermal(temperature_c)
        shares = {"biquad": 0.0, "pga_a": 0.0, "notch": 0.0, "pga_b": 0.0}
        for biquad, pga_a, pga_b in self.sides:
            a, b = abs(pga_a(f, code >> 3, trap)) ** 2, abs(pga_b(f, code & 7)) ** 2
            shares["biquad"] = shares["biquad"] + biquad.noise_power(f, kt4) * a * b
            own = pga_a.noise_power(f, code >> 3, kt4, trap)
            with_core = pga_a.noise_power(f, code >> 3, kt4, trap, core_noise)
            shares["pga_a"] = shares["pga_a"] + own * b
            shares["notch"] = shares["notch"] + (with_core - own) * b
            shares["pga_b"] = shares["pga_b"] + pga_b.noise_power(f, code & 7, kt4)
        gain = abs(self.gain(f, code, trap)) ** 2
        shares = {name: np.sqrt(power / gain) for name, power in shares.items()}
        total = np.sqrt(sum(value ** 2 for value in shares.values()))
        return total, shares


# DESENSE

def best_code(codes, network, frequency):
    """(cbank, notch) that takes most from a small tone at the frequency."""
    levels = {(cbank, notch): abs(network.gain(frequency, codes.core(cbank, notch).trap(frequency))[0])
              for cbank in codes.banks for notch in codes.cores}
    return min(levels, key=levels.get)


def desense(channel, core, gain_code, wanted, leakage, iterations=30):
    """Output levels (dBV, differential peak) of a wanted tone and a leakage tone, each given as
    (frequency, differential peak at the input), with the notch on and off, and the wanted
    signal's margin over the leakage. With the notch on, the Gm cells compress under the
    leakage's swing at nodes A and B, found by fixed-point passes."""
    frequency, peak = leakage
    swing = core
    for _ in range(iterations):
        swing = core.with_swing(frequency, channel.tap_amplitude(frequency, peak, swing.trap(frequency)))
    levels = {}
    for state, trap_core in (("on", swing), ("off", None)):
        out = {}
        for name, (f, amplitude) in (("wanted", wanted), ("leakage", leakage)):
            trap = trap_core.trap(f) if trap_core is not None else 0.0
            out[name] = 20 * math.log10(amplitude * abs(channel.gain(f, gain_code, trap)[0]))
        out["margin"] = out["wanted"] - out["leakage"]
        levels[state] = out
    return levels
