"""Model sweeps at one corner: what make model records.

Block runs at this corner give the model its parameters (the core's admittances
at every code, the Gm cells' large-signal transfer at every Gm code, the core's
noise, the drawn passives and the op-amps). The model then gives the notch
centre and depth of all 512 codes in PGA A's drawn input network, every gain
code's response, the Gm cells' third-order products against blocker level,
the input noise and its shares, and the desense case. Each goes to a CSV file
in the run folder.
"""

import csv
import os
from dataclasses import replace

import numpy as np

from glotch import blocks, model, spice
from glotch.benches.common import emit, run_bench
from glotch.measure import coverage_gap_pct, worst_step_error

FREQUENCIES = np.logspace(5, 8, 121)            # 100 kHz to 100 MHz
NOISE_FREQUENCIES = np.logspace(5, 7.5, 26)
NOISE_CODE = 31
NOISE_CORE = (8, 16)                            # (cbank, notch) enabled, as the noise bench
RESPONSE_NOTCH = 16
DESENSE_GAIN = 24
LEAKAGE = 20e6
WANTED = (1e6, 10e-3)                           # differential peak at the input
LEVELS_MVPP = (20, 50, 100, 200, 400, 800)      # leakage tone, differential at the input


def write(folder, name, header, rows):
    with open(folder / name, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    _, _, folder = spice.context()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    codes = blocks.core_codes("sweep_blocks")
    network = blocks.channel_network()
    channel = blocks.channel()

    # NOTCH MAP
    rows, centres = [], []
    for cbank in range(16):
        for notch in range(32):
            centre, depth = model.notch_centre(codes.core(cbank, notch), network)
            rows.append([corner, cbank, notch, f"{centre / 1e6:.5g}", f"{depth:.4g}"])
            centres.append(centre)
    write(folder, "notch_map.csv", ["corner", "cbank", "notch", "centre_mhz", "depth_db"], rows)
    emit("coverage_gap_pct", coverage_gap_pct(centres))

    # NOTCH RESPONSE ACROSS C2 CODES
    columns = [20 * np.log10(np.abs(network.gain(FREQUENCIES, codes.core(cbank, RESPONSE_NOTCH).trap(FREQUENCIES))
                                    / network.gain(FREQUENCIES))) for cbank in range(16)]
    write(folder, "notch_response.csv", ["frequency_hz"] + [f"cbank{cbank}" for cbank in range(16)],
          [[f"{f:.6g}"] + [f"{column[k]:.4g}" for column in columns] for k, f in enumerate(FREQUENCIES)])

    # GAIN CODES
    columns = [20 * np.log10(np.abs(channel.gain(FREQUENCIES, code))) for code in range(32)]
    write(folder, "gain_response.csv", ["frequency_hz"] + [f"code{code}" for code in range(32)],
          [[f"{f:.6g}"] + [f"{column[k]:.4g}" for column in columns] for k, f in enumerate(FREQUENCIES)])
    error, _ = worst_step_error(channel.gains_db(1e6))
    emit("gain_step_db", error)

    # NOISE
    core = codes.core(*NOISE_CORE)
    core_current = blocks.core_noise(core, *NOISE_CORE)
    trap = core.trap(NOISE_FREQUENCIES)
    total, shares = channel.input_noise(NOISE_FREQUENCIES, NOISE_CODE, spice.temperature(), trap,
                                        core_current(NOISE_FREQUENCIES))
    names = list(shares)
    write(folder, "noise.csv", ["frequency_hz", "total_nv_rthz"] + [f"{name}_nv_rthz" for name in names],
          [[f"{f:.6g}", f"{1e9 * total[k]:.4g}"] + [f"{1e9 * shares[name][k]:.4g}" for name in names]
           for k, f in enumerate(NOISE_FREQUENCIES)])
    emit("noise_1mhz_nv", 1e9 * float(np.interp(6, np.log10(NOISE_FREQUENCIES), total)))

    # GM CELLS' THIRD-ORDER TERM
    curves = blocks.gm_cubic("sweep_gm", list(range(32)))
    for notch, (x, current) in curves.items():
        g1, g3 = model.fit_cubic(x, current, blocks.GM_FIT_SPAN / 2)
        base = codes.cores[notch]
        scale = g3 / g1     # the cubic relative to gm, applied to both cells' small-signal gm
        codes.cores[notch] = replace(base, gm1=replace(base.gm1, g3=scale * base.gm1.gm),
                                     gm2=replace(base.gm2, g3=scale * base.gm2.gm))
    emit("gm1_dc_over_ac", g1 / codes.cores[31].gm1.gm)

    # IM3 AND DESENSE AT THE LEAKAGE'S BEST CODE
    best = model.best_code(codes, network, LEAKAGE)
    core = codes.core(*best)
    rows = []
    swing_a, _ = core.node_swings(LEAKAGE)
    for level in LEVELS_MVPP:
        tap = channel.tap_amplitude(LEAKAGE, level / 2e3, core.trap(LEAKAGE))
        rows.append([corner, DESENSE_GAIN, level, f"{core.gm1.im3_dbc(abs(swing_a[0]) * tap):.4g}"])
    write(folder, "im3.csv", ["corner", "gain", "level_mvpp", "im3_dbc"], rows)

    levels = model.desense(channel, core, DESENSE_GAIN, WANTED, (LEAKAGE, 10 * WANTED[1]))
    write(folder, "desense.csv", ["source", "corner", "notch", "wanted_dbv", "leakage_dbv", "margin_db"],
          [["model", corner, state, f"{value['wanted']:.4g}", f"{value['leakage']:.4g}", f"{value['margin']:.4g}"]
           for state, value in levels.items()])
    emit("desense_margin_on_db", levels["on"]["margin"])
    emit("desense_margin_off_db", levels["off"]["margin"])
    emit("desense_cbank", best[0])
    emit("desense_notch", best[1])


if __name__ == "__main__":
    run_bench(main, "model_sweeps")
