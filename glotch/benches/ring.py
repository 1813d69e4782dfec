"""Ring bench: decay of the notch resonator's ring after a kick, enabled and at both BYPASS edges.

The kick is a 5 ns differential pulse at the input, or a BYPASS edge with a
10 mV differential offset at the input, as a real part has one: a perfectly
symmetric edge would kick only the common mode. The ring is read differentially
at the notch node, from the kick's peak over five ring cycles.
"""

import math

import numpy as np

from glotch import spice
from glotch.benches import common
from glotch.benches.common import TAP, centres_by_cbank, emit, run_bench
from glotch.measure import MeasurementError, ring_decay_db

KICK = 200e-9
STOP = 1.4e-6
LEAST_FLOOR = 1e-6
STEP = 0.5e-9       # 44 points a cycle at the top code's 45 MHz: a peak read within 0.3 %


def kick_run(name, codes, pulse):
    """The notch node after a 5 ns differential pulse at the input, or, with pulse false,
    after the BYPASS edge at KICK with a 10 mV differential offset held at the input."""
    incm = spice.input_common_mode()
    codes = dict(codes)
    edge = codes.pop("tbypass", None)
    if pulse:
        waves = [("vsp", "pulse", (incm, incm + 0.025, KICK, 1e-9, 1e-9, 5e-9, 1)),
                 ("vsn", "pulse", (incm, incm - 0.025, KICK, 1e-9, 1e-9, 5e-9, 1))]
    else:
        waves = [("vsp", "dc", incm + 0.005), ("vsp", "sin", (incm + 0.005, 0, 1e6, 0, 0, 0)),
                 ("vsn", "dc", incm - 0.005), ("vsn", "sin", (incm - 0.005, 0, 1e6, 0, 0, 180))]
    if edge is not None:
        vdd = spice.supply()
        level = vdd * codes["bypass"]
        waves.append(("vbyp", "pwl", (0, level, 1e-9, level, edge, level, edge + 2e-9, vdd - level)))
    table = common.transient(name, codes, waves, STOP, STEP, [TAP])
    return table["time"], table[TAP]


def decay(name, t, v, nominal_period):
    before = (t > 50e-9) & (t < KICK)
    final = float(np.mean(v[before]))
    floor = max(float(np.max(np.abs(v[before] - final))), LEAST_FLOOR)
    try:
        value, period = ring_decay_db(t, v, KICK, final, floor, period=nominal_period)
    except MeasurementError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    emit(f"decay_db_{name}", value)
    emit(f"floor_uv_{name}", floor * 1e6)
    emit(f"ring_mhz_{name}", 1e-6 / period)
    return value


def main():
    centres = centres_by_cbank("ring_centres", 24)
    found = {cbank: f0 for cbank, f0 in centres.items() if f0}
    if not found:
        raise spice.SimulationError("no C2 code gives a notch between 4 and 120 MHz")
    cbank20 = min(found, key=lambda cbank: abs(math.log(found[cbank] / 20e6)))
    emit("cbank_20mhz", cbank20)

    # Each kick is run at one gain, so that both ends of PGA A's input network are seen
    # in two transients: the top code at GAIN 0, the 20 MHz code at GAIN 24.
    cases = [("top_gain0", dict(gain=0, notch=31, cbank=0, bypass=0), True, 1 / 45e6),
             ("code20_gain24", dict(gain=24, notch=16, cbank=cbank20, bypass=0), True, 1 / 20e6)]
    cases.append(("bypass_off", dict(gain=24, notch=16, cbank=cbank20, bypass=1, tbypass=KICK), False, 1 / 20e6))
    cases.append(("bypass_on", dict(gain=24, notch=16, cbank=cbank20, bypass=0, tbypass=KICK), False, 1 / 20e6))

    worst = min(decay(name, *kick_run(f"ring_{name}", codes, pulse), period)
                for name, codes, pulse, period in cases)
    emit("decay_db", worst)


if __name__ == "__main__":
    run_bench(main, "ring")
