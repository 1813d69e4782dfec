"""Gain-step bench: the channel's gain at 1 and 10 MHz over all 32 codes, and its bandwidth, notch bypassed."""


from glotch import spice
from glotch.benches.common import OUT, ac_sweeps, db, emit, run_bench
from glotch.measure import corner_frequency, worst_step_error

BANDWIDTH_GAINS = (0, 24, 31)


def at(table, frequency):
    """The response at a frequency that the sweep holds."""
    freqs = table["frequency"].real
    k = abs(freqs - frequency).argmin()
    if abs(freqs[k] / frequency - 1) > 1e-6:
        raise spice.SimulationError(f"the sweep holds no point at {frequency:g} Hz")
    return table[OUT][k]


def main():
    # The codes whose bandwidth is read are swept wide, on a grid that holds 1 and 10 MHz.
    steps = [dict(gain=gain, bypass=1) for gain in range(32)]
    sweeps = ["dec 40 100k 100meg" if gain in BANDWIDTH_GAINS else "lin 10 1meg 10meg" for gain in range(32)]
    tables = ac_sweeps("gain_steps", steps, sweeps, [OUT])
    for gain in BANDWIDTH_GAINS:
        table = tables[gain]
        emit(f"bandwidth_mhz_gain{gain}", corner_frequency(table["frequency"].real, abs(table[OUT])) / 1e6)
    at_1mhz = [db(at(table, 1e6)) for table in tables]
    droop = [db(at(table, 1e6)) - db(at(table, 10e6)) for table in tables]
    error, low = worst_step_error(at_1mhz)

    # output offset at the top gain, bypassed, from the operating point before a sweep
    _, log = ac_sweeps("gain_steps_offset", [dict(gain=31, bypass=1)], "lin 1 1meg 1meg", [OUT],
                       lines=[["op", "let offset = 1000*(v(outp)-v(outn))", 'echo "offset_mv = $&offset"']],
                       with_log=True)

    emit("step_error_db", error)
    emit("worst_step_from", low)
    emit("worst_step_to", low + 1)
    emit("gain_0_db", at_1mhz[0])
    emit("gain_31_db", at_1mhz[31])
    emit("droop_10mhz_db", max(droop) - droop[0])
    emit("offset_mv", spice.echoed(log, "offset_mv"))


if __name__ == "__main__":
    run_bench(main, "gain_steps")
