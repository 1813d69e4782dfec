import pytest

from glotch import spice
from glotch.benches.stability import break_outputs, probe_opamp

SCHEMATIC = """\
.subckt gm_cell inp inn outp outn ibias vcm vcn vdd vss
xn1 outn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
xn2 outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
xc1 outn vbc ln vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1
xc2 outp vbc lp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1
xm5 cmd outp ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
.ends gm_cell""".splitlines()

# flat, as an extraction writes it: one output device with source and drain swapped
EXTRACTED = """\
.subckt notch_core np nn bypass vcm vdd vss
X0 bn xgm1_vcn xgm1_dn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X1 xgm1_dp xgm1_vcn bp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X2 bn xgm2_vcn xgm2_dn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X3 bp xgm2_vcn xgm2_dp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X4 bp bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends notch_core""".splitlines()


def test_output_break_in_the_schematic_moves_only_output_devices():
    lines = list(SCHEMATIC)
    break_outputs(lines, "gm_cell", ["outp", "outn"], lambda net: net not in {"outp", "outn", "vss", "vdd"}, "lgo")
    text = "\n".join(lines)
    assert "xn1 lgo_yn vcn dn" in text and "xc2 lgo_yp vbc lp" in text
    assert "xm5 cmd outp ca" in text
    assert "vlgop outp lgo_yp dc 0 ac 0" in text and "ilgon 0 outn dc 0 ac 0" in text


def test_output_break_in_a_flat_core_takes_either_terminal_and_one_cell_only():
    lines = list(EXTRACTED)
    break_outputs(lines, "notch_core", ["bp", "bn"], lambda net: net.startswith("xgm1_"), "xgm1")
    text = "\n".join(lines)
    assert "X0 xgm1_yn xgm1_vcn xgm1_dn" in text
    assert "X1 xgm1_dp xgm1_vcn xgm1_yp" in text
    assert "X2 bn xgm2_vcn" in text and "X3 bp xgm2_vcn" in text and "X4 bp bypass" in text


def test_output_break_fails_where_a_side_has_no_device():
    lines = [line for line in EXTRACTED if not line.startswith("X1")]
    with pytest.raises(spice.SimulationError):
        break_outputs(lines, "notch_core", ["bp", "bn"], lambda net: net.startswith("xgm1_"), "xgm1")
    with pytest.raises(spice.SimulationError):
        break_outputs(list(SCHEMATIC), "notch_core", ["bp", "bn"], lambda net: True, "xgm1")


OPAMP = """\
.subckt opamp2s inp inn outp outn vcm ibias vdd vss
xm7 sp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5
xm8 sn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5
xm11 outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.18
xm12 outn o1p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.18
xm13 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1
xm14 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1
xrsp outp sense vss sky130_fd_pr__res_high_po w=0.69 l=800
xmc1 cmfb sense ctail vss sky130_fd_pr__nfet_01v8_lvt w=198 l=0.5
xmc3 cmfb_s cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5
.ends opamp2s""".splitlines()


def test_opamp_probe_needs_exactly_four_output_devices():
    lines = list(OPAMP)
    probe_opamp(lines)
    assert sum(line.split()[1].startswith("lg_y") for line in lines if line.startswith("xm1")) == 4
    with pytest.raises(spice.SimulationError):
        probe_opamp([line for line in OPAMP if not line.startswith("xm12")])


def test_opamp_probe_breaks_the_cmfb_at_the_sense_gate_and_the_load_gates():
    lines = list(OPAMP)
    probe_opamp(lines)
    text = "\n".join(lines)
    assert "xmc1 cmfb lgs_x ctail vss" in text and "xrsp outp sense vss" in text
    assert "xm7 sp lgl_x vdd vdd" in text and "xm8 sn lgl_x vdd vdd" in text
    assert "xmc3 cmfb_s cmfb vdd vdd" in text
    assert "vlgs lgs_x sense dc 0 ac 0" in text and "ilgs 0 lgs_x dc 0 ac 0" in text
    assert "vlgl lgl_x cmfb dc 0 ac 0" in text and "ilgl 0 lgl_x dc 0 ac 0" in text
    with pytest.raises(spice.SimulationError):
        probe_opamp([line for line in OPAMP if not line.startswith("xm8")])
