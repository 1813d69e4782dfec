"""Ring bench: decay of the notch resonator's ring after a kick, enabled and at both BYPASS edges.

The kick is a 5 ns differential pulse at the input, or a BYPASS edge with a
10 mV differential offset at the input, as a real part has one: a perfectly
symmetric edge would kick only the common mode. The ring is read differentially
at the notch node, from the kick's peak over five ring cycles.
"""

import math

import numpy as np

from glotch import spice
from glotch.benches.common import TAP, centres_by_cbank, emit, run_bench
from glotch.measure import MeasurementError, ring_decay_db

KICK = 200e-9
STOP = 1.4e-6
LEAST_FLOOR = 1e-6
STEP = 0.5e-9       # 44 points a cycle at the top code's 45 MHz: a peak read within 0.3 %

PULSE = """\
vsp srcp 0 dc {{incm}} pulse({{incm}} {{incm+0.025}} {kick} 1n 1n 5n 1)
vsn srcn 0 dc {{incm}} pulse({{incm}} {{incm-0.025}} {kick} 1n 1n 5n 1)
vtp tsrcp 0 dc {{incm}}
vtn tsrcn 0 dc {{incm}}"""

OFFSET = """\
vsp srcp 0 dc {incm+0.005}
vsn srcn 0 dc 0.895
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}"""


def kick_run(name, codes, pulse):
    header, netlist, folder = spice.context()
    sources = PULSE.format(kick=KICK) if pulse else OFFSET
    body = "\n".join([
        spice.settings(tramp=1e-9, **codes), sources,
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran {STEP:g} {STOP} 0 {STEP:g}", f"wrdata {name}.dat {TAP}", ".endc"])
    spice.run(spice.deck(f"ring {name}", header, netlist, body), folder, name)
    table = spice.read_table(folder / f"{name}.dat")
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
