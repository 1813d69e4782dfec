import pytest

from glotch.extraction_style import StyleError, rename

NAMED = [
    "* cell, extracted by Magic",
    ".subckt cell a b vss",
    "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1",
    "X1 b vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
    "Cw0 a b 1f",
    ".ends cell",
]
RAW = [
    "* NGSPICE file created from flat.ext",
    ".subckt flat",
    "X0 n_1# n_2# label0 label0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1",
    "X1 n_2# label0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
    "C0 n_1# n_2# 1.4f",
    "C1 n_1# label0 0",
    "C2 n_9# label0 2f",
    ".ends",
]


def test_nets_take_the_default_extraction_names_and_empty_or_floating_capacitors_go():
    lines = rename(RAW, NAMED)
    assert lines[0] == ".subckt cell a b vss" and lines[-1] == ".ends cell"
    assert "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1" in lines
    assert "X1 b vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in lines
    assert "C0 a b 1.4f" in lines
    assert not any(line.startswith(("C1", "C2")) for line in lines)


def test_a_device_count_or_size_that_differs_fails():
    with pytest.raises(StyleError):
        rename(RAW[:3] + RAW[4:], NAMED)
    with pytest.raises(StyleError):
        rename([line.replace("w=2 l=1", "w=3 l=1") for line in RAW], NAMED)


def test_a_net_that_would_take_two_names_fails():
    crossed = [line.replace("X1 n_2# label0", "X1 n_1# label0") for line in RAW]
    with pytest.raises(StyleError):
        rename(crossed, NAMED)


def test_an_unread_line_fails():
    with pytest.raises(StyleError):
        rename(RAW[:-1] + ["R0 n_1# n_2# 5", ".ends"], NAMED)
