"""Model bench: the model's notch centre against the extracted notch core's, at three codes.

The model takes the core's admittances from block runs at this corner (every
Gm code at CBANK 0, every C2 code at NOTCH 16). The core is then swept in
its fixture at three codes near 12, 20 and 30 MHz, one of them at CBANK 0,
and each centre is read from the transistors' response. The model's gain
steps are printed beside it.
"""

import math

from glotch import blocks, spice
from glotch.benches.common import emit, run_bench
from glotch.measure import MeasurementError, notch_centre, notch_window, worst_step_error

# The codes: CBANK 15 nearest 12 MHz, NOTCH 16 nearest 20 MHz and CBANK 0 nearest 30 MHz
TARGETS = [("cbank", 15, 12e6), ("notch", 16, 20e6), ("cbank", 0, 30e6)]
WIDE = "dec 100 3meg 120meg"
SPAN = 1.1              # the fine sweep's window about the model's centre
POINTS = 101
GAIN_STEP_FREQUENCY = 1e6


def measured_centres(predicted):
    """Centres of the transistors' response, swept finely about the model's; a code whose
    minimum falls outside that window is swept wide first."""
    codes = list(predicted)
    fine = [f"lin {POINTS} {predicted[c] / SPAN:.6g} {predicted[c] * SPAN:.6g}" for c in codes]
    centres = {}
    missed = []
    for code, table in zip(codes, blocks.tap_sweeps("model_core", codes, fine)):
        try:
            centres[code] = notch_centre(table["frequency"].real, abs(table[blocks.TAP]))[0]
        except MeasurementError:
            missed.append(code)
    if missed:
        windows = {}
        for code, table in zip(missed, blocks.tap_sweeps("model_core_wide", missed, WIDE)):
            try:
                windows[code] = notch_window(table["frequency"].real, abs(table[blocks.TAP]))
            except MeasurementError as error:
                raise spice.SimulationError(f"CBANK {code[0]}, NOTCH {code[1]}: {error}") from None
        again = [f"lin {POINTS} {windows[c][0]:.6g} {windows[c][1]:.6g}" for c in missed]
        for code, table in zip(missed, blocks.tap_sweeps("model_core_again", missed, again)):
            centres[code] = notch_centre(table["frequency"].real, abs(table[blocks.TAP]))[0]
    return centres


def spread_codes(codes):
    """Three codes spread over the range, picked by the model's lossless centres."""
    chosen = []
    for held, value, target in TARGETS:
        options = [(value, notch) for notch in range(32)] if held == "cbank" else [(cbank, value) for cbank in range(16)]
        chosen.append(min(options, key=lambda code: abs(math.log(codes.core(*code).ideal_centre() / target))))
    return chosen


def main():
    codes = blocks.core_codes("model_blocks")
    network = blocks.fixture_network()
    chosen = spread_codes(codes)
    try:
        predicted = codes.centres(network, chosen)
    except ValueError as error:
        raise spice.SimulationError(f"model: {error}") from None
    measured = measured_centres(predicted)

    errors = []
    for cbank, notch in chosen:
        error = 100 * abs(predicted[(cbank, notch)] / measured[(cbank, notch)] - 1)
        errors.append(error)
        label = f"c{cbank}_n{notch}"
        emit(f"core_mhz_{label}", measured[(cbank, notch)] / 1e6)
        emit(f"model_mhz_{label}", predicted[(cbank, notch)] / 1e6)
        emit(f"ideal_mhz_{label}", codes.core(cbank, notch).ideal_centre() / 1e6)
    emit("f0_error_pct", max(errors))

    # gain steps from the drawn resistors and the op-amps' open-loop runs
    channel = blocks.channel()
    error, code = worst_step_error(channel.gains_db(GAIN_STEP_FREQUENCY))
    emit("gain_step_db", error)
    emit("gain_step_code", code)


if __name__ == "__main__":
    run_bench(main, "model")
