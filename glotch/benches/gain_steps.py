"""Gain-step bench: the channel's gain at 1 and 10 MHz over all 32 codes, and its bandwidth, notch bypassed."""


from glotch import spice
from glotch.benches.common import OUT, ac_sweeps, db, emit, run_bench
from glotch.measure import corner_frequency, worst_step_error

BANDWIDTH_GAINS = (0, 24, 31)


def main():
    steps = [dict(gain=gain, bypass=1) for gain in range(32)]
    steps += [dict(gain=gain, bypass=1) for gain in BANDWIDTH_GAINS]
    sweeps = ["lin 10 1meg 10meg"] * 32 + ["dec 40 100k 100meg"] * len(BANDWIDTH_GAINS)
    tables = ac_sweeps("gain_steps", steps, sweeps, [OUT])
    for gain, table in zip(BANDWIDTH_GAINS, tables[32:]):
        emit(f"bandwidth_mhz_gain{gain}", corner_frequency(table["frequency"].real, abs(table[OUT])) / 1e6)
    tables = tables[:32]
    at_1mhz = [db(table[OUT][0]) for table in tables]
    droop = [db(table[OUT][0]) - db(table[OUT][-1]) for table in tables]
    error, low = worst_step_error(at_1mhz)

    header, netlist, folder = spice.context()
    body = "\n".join([
        spice.settings(gain=31, bypass=1),
        "vsp srcp 0 dc {incm}", "vsn srcn 0 dc {incm}", "vtp tsrcp 0 dc {incm}", "vtn tsrcn 0 dc {incm}",
        ".control", "set num_threads=1", "op",
        "let offset = 1000*(v(outp)-v(outn))", 'echo "offset_mv = $&offset"', ".endc"])
    log = spice.run(spice.deck("gain_steps offset", header, netlist, body), folder, "gain_steps_offset")

    emit("step_error_db", error)
    emit("worst_step_from", low)
    emit("worst_step_to", low + 1)
    emit("gain_0_db", at_1mhz[0])
    emit("gain_31_db", at_1mhz[31])
    emit("droop_10mhz_db", max(droop) - droop[0])
    emit("offset_mv", spice.echoed(log, "offset_mv"))


if __name__ == "__main__":
    run_bench(main, "gain_steps")
