import pytest

from glotch.merge import MergeError, merge

HEAD = ["* cell, extracted by Magic", ".subckt cell a b c vdd vss"]
TAIL = ["Cw0 a vss 1.5e-15", ".ends cell"]


def finger(name, drain, gate, source, body="vss", model="sky130_fd_pr__nfet_01v8", w="2", l="1", ad="0.29", ps="2.29"):
    return f"{name} {drain} {gate} {source} {body} {model} ad={ad} pd=2.29 as=0.29 ps={ps} w={w} l={l}"


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def sizes(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_in_either_orientation_become_one_instance_with_their_areas_shared():
    lines = HEAD + [finger("X0", "a", "b", "c", ad="0.58"), finger("X1", "c", "b", "a"), finger("X2", "a", "b", "c")] + TAIL
    merged, fingers, instances = merge(lines)
    assert (fingers, instances) == (3, 1)
    (line,) = devices(merged)
    assert line.split()[:6] == ["X0", "a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"]
    found = sizes(line)
    assert (found["m"], found["mult"], found["w"], found["l"]) == ("3", "3", "2", "1")
    # drain net a holds 0.58 + 0.29 (as of X1) + 0.29, source net c 0.29 + 0.29 (ad of X1) + 0.29
    assert float(found["ad"]) == pytest.approx((0.58 + 0.29 + 0.29) / 3)
    assert float(found["as"]) == pytest.approx(0.87 / 3)
    assert merged[-2:] == TAIL and merged[:2] == HEAD


def test_other_sizes_gates_bodies_and_models_stay_apart():
    lines = HEAD + [finger("X0", "a", "b", "c"), finger("X1", "a", "b", "c", w="3"), finger("X2", "a", "vss", "c"),
                    finger("X3", "a", "b", "c", body="vdd", model="sky130_fd_pr__pfet_01v8"),
                    finger("X4", "a", "b", "c", l="2")] + TAIL
    merged, fingers, instances = merge(lines)
    assert (fingers, instances) == (5, 5)
    assert all(sizes(line)["m"] == "1" for line in devices(merged))


def test_a_dummy_tied_to_one_net_is_dropped_and_a_shorted_channel_is_halved():
    lines = HEAD + [finger("X0", "vdd", "vdd", "vdd", body="vdd", ad="116", ps="917"),
                    finger("X1", "a", "vss", "a", ad="1.0"), finger("X2", "a", "vss", "a", ad="1.0")] + TAIL
    merged, fingers, instances = merge(lines)
    assert (fingers, instances) == (3, 1)
    found = sizes(devices(merged)[0])
    # both ends on net a: (1.0 + 0.29) * 2 fingers over two ends and two copies
    assert float(found["ad"]) == pytest.approx(float(found["as"])) == pytest.approx(2 * 1.29 / 4)


def test_passives_are_kept_as_they_are():
    mim = "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"
    merged, fingers, _ = merge(HEAD + [mim, finger("X0", "a", "b", "c")] + TAIL)
    assert mim in merged and fingers == 1


@pytest.mark.parametrize("line", [
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 l=1",
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1 nf=2",
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1 sa",
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.2x pd=2.29 as=0.29 ps=2.29 w=2 l=1",
])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(MergeError):
        merge(HEAD + [line] + TAIL)


def test_no_subcircuit_fails():
    with pytest.raises(MergeError):
        merge([finger("X0", "a", "b", "c")])
