"""Testmode bench: the production test sequence on transistors, with the sequencer in d_cosim.

The sequencer (Icarus) takes over CBANK, LOOPBACK and BYPASS through kit
buffer cells. A 20 MHz tone of 100 mVpp differential is looped from TIN; each
C2 code is held 0.5 us and read over its last 0.2 us (four cycles). The step
that a code change starts has died to 0.1 % of the output 0.3 us after the
strobe. The code of least output is held against the model's, which comes
from block runs of the extracted core at this corner (every C2 code at the
test's Gm code) and PGA A's input network as drawn.
"""

import shutil
import subprocess

import numpy as np

from glotch import blocks, spice
from glotch.benches.common import emit, run_bench
from glotch.measure import tone_amplitudes

GAIN, NOTCH = 8, 17
TONE = 20e6
HOLD = 0.5e-6
SETTLE = 0.3e-6         # from each strobe to the start of its reading
START = 1.5e-6          # first strobe comes one hold after this
CLOCK = 20e-9           # 50 MHz
CODES = 16

SEQUENCER = f"""\
vclk clk 0 pulse(0 {{vdd}} 5n 0.5n 0.5n {CLOCK / 2 - 0.5e-9} {CLOCK})
vrst rst_n 0 pwl(0 0 100n 0 101n {{vdd}})
vten test_en 0 pwl(0 0 200n 0 201n {{vdd}})
vstb strobe 0 pulse(0 {{vdd}} {START + HOLD} 1n 1n 100n {HOLD})
vlow lowin 0 0
aadc [clk rst_n test_en strobe lowin lowin lowin lowin lowin lowin] [dclk drst dten dstb dc3 dc2 dc1 dc0 dlb dby] adc
.model adc adc_bridge(in_low={{vdd*0.3}} in_high={{vdd*0.7}} rise_delay=100p fall_delay=100p)
aseq [dclk drst dten dstb dc3 dc2 dc1 dc0 dlb dby] [qc3 qc2 qc1 qc0 qlb qby qdone] seq
.model seq d_cosim simulation="ivlng" sim_args=["glotch_seq.vvp"]
adac [qc3 qc2 qc1 qc0 qlb qby qdone] [bc3 bc2 bc1 bc0 blb bby done] dac
.model dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p)
xb3 bc3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 bc2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 bc1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 bc0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xblb blb 0 0 vdd vdd loopback sky130_fd_sc_hd__buf_2
xbby bby 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
vsp srcp 0 dc {{incm}}
vsn srcn 0 dc {{incm}}
vtp tsrcp 0 dc {{incm}} sin({{incm}} 0.025 {TONE} 0 0 0)
vtn tsrcn 0 dc {{incm}} sin({{incm}} 0.025 {TONE} 0 0 180)"""

DRIVEN = ("vc0", "vc1", "vc2", "vc3", "vbyp", "vloop")


def build(folder):
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog not found")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "glotch_seq.vvp"),
                             str(spice.ROOT / "rtl" / "glotch_seq.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog failed: " + result.stderr.strip())


def main():
    header, netlist, folder = spice.context()
    build(folder)
    codes = blocks.core_codes("testmode_blocks", notches=[NOTCH], reference_notch=NOTCH)
    expected = codes.least_output_code(blocks.channel_network(), TONE, NOTCH)

    stop = START + (CODES + 0.5) * HOLD
    fixture = "\n".join(line for line in spice.fixture_text().splitlines()
                        if line.split()[:1] not in ([name] for name in DRIVEN))
    body = "\n".join([
        spice.settings(gain=GAIN, notch=NOTCH, cbank=0, bypass=0, loopback=1),
        fixture, SEQUENCER,
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran 1n {stop} 0 1n", "wrdata testmode.dat v(outp)-v(outn) v(done) v(c0) v(c1) v(c2) v(c3)", ".endc"])
    spice.run(spice.deck("testmode bench", header, netlist, body, fixture=False), folder, "testmode")
    table = spice.read_table(folder / "testmode.dat")
    t, out = table["time"], table["v(outp)-v(outn)"]

    amplitudes = []
    for code in range(CODES):
        begin = START + code * HOLD + SETTLE
        amplitudes.append(tone_amplitudes(t, out, [TONE], begin, START + (code + 1) * HOLD)[0])
        held = sum(int(np.interp(begin, t, table[f"v(c{bit})"]) > 0.9) << bit for bit in range(4))
        if held != code:
            raise spice.SimulationError(f"C2 pins read {held} where the sequence holds {code}")
    for code, amplitude in enumerate(amplitudes):
        emit(f"amplitude_mv_code{code}", 1e3 * amplitude)
    least = int(np.argmin(amplitudes))
    emit("least_code", least)
    emit("model_code", expected)
    emit("code_error", abs(least - expected))
    emit("done", int(table["v(done)"][-1] > 0.9))


if __name__ == "__main__":
    run_bench(main, "testmode")
