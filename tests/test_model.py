import math

import numpy as np
import pytest

from glotch import blocks, model, record, spice

BIG = 1e12


def ideal_opamp():
    return model.OpAmp(BIG, BIG * 1e9, BIG * 1e9, model.NoiseDensity(np.array([1.0, 1e10]), np.array([1e-30, 1e-30])))


def lossless_core(gm=400e-6, c3=2e-12, ca=0.5e-12, cb=2e-12, bank=0.0):
    return model.NotchCore(c3=model.SeriesRC(c3), node_p=model.Shunt(0.0), node_a=model.Shunt(ca),
                           node_b=model.Shunt(cb), gm1=model.Transconductance(gm), gm2=model.Transconductance(gm),
                           bank=model.SeriesRC(bank))


# NOTCH CORE

def test_trap_is_c3_in_series_with_the_gyrator_inductor_and_ca():
    gm, c3, ca, cb = 400e-6, 2e-12, 0.5e-12, 2e-12
    core = lossless_core(gm, c3, ca, cb)
    f = np.array([5e6, 17e6, 40e6])
    s = 2j * np.pi * f
    inductance = cb / gm ** 2
    expected = 1 / (1 / (s * c3) + 1 / (s * ca + 1 / (s * inductance)))
    assert np.allclose(core.trap(f), expected, rtol=1e-9)


def test_centre_of_a_lossless_core_is_the_series_resonance():
    core = lossless_core()
    network = model.TapNetwork(3e3, 3e3, 1.5e3, 2e-12)
    centre, depth = model.notch_centre(core, network)
    assert centre == pytest.approx(core.ideal_centre(), rel=1e-3)
    assert core.ideal_centre() == pytest.approx(400e-6 / (2 * math.pi * math.sqrt(2e-12 * 2.5e-12)), rel=1e-12)
    assert depth < -60


def test_bank_lowers_the_centre_as_one_over_root_capacitance():
    low, high = lossless_core(bank=0.0), lossless_core(bank=6e-12)
    assert low.ideal_centre() / high.ideal_centre() == pytest.approx(2.0, rel=1e-12)


def test_gyrator_sign_matters():
    core = lossless_core()
    flipped = model.NotchCore(core.c3, core.node_p, core.node_a, core.node_b, core.gm1,
                              model.Transconductance(-core.gm2.gm), core.bank)
    network = model.TapNetwork(3e3, 3e3, 1.5e3, 2e-12)
    try:
        _, depth = model.notch_centre(flipped, network)
    except ValueError:
        depth = 0.0
    assert depth > -10


def test_tap_network_divides_by_two_at_low_frequency_without_trap():
    network = model.TapNetwork(3e3, 3e3, 1.5e3, 2e-12)
    assert abs(network.gain(1.0)) == pytest.approx(0.5, rel=1e-6)
    damping = 1 / (1.5e3 + 1 / (2j * np.pi * 1e9 * 2e-12))
    assert network.gain(1e9) == pytest.approx(1 / 3e3 / (2 / 3e3 + damping), rel=1e-9)


def test_node_swings_of_a_lossless_core():
    core = lossless_core()
    f = np.array([10e6])
    a, b = core.node_swings(f)
    s = 2j * np.pi * f
    yl = 1 / (s * core.node_b.c / core.gm1.gm ** 2)
    assert a[0] == pytest.approx((s * 2e-12 / (s * 2e-12 + s * 0.5e-12 + yl))[0], rel=1e-9)
    assert b[0] == pytest.approx((core.gm1.gm * a / (s * core.node_b.c))[0], rel=1e-9)


# FITS

def test_fits_recover_known_elements():
    f = np.array([10e6, 15e6, 20e6, 25e6, 30e6])
    w = 2 * np.pi * f
    shunt = model.fit_shunt(f, 2e-6 + 1e-22 * w ** 2 + 1j * w * 0.7e-12)
    assert (shunt.c, shunt.g0) == (pytest.approx(0.7e-12), pytest.approx(2e-6))
    series = model.fit_series_rc(f, model.SeriesRC(3e-12, 40.0)(f))
    assert (series.c, series.r) == (pytest.approx(3e-12), pytest.approx(40.0))
    cell = model.fit_transconductance(f, 300e-6 * (1 - 1j * w * 50e-12))
    assert (cell.gm, cell.tau) == (pytest.approx(300e-6), pytest.approx(50e-12))


def test_fit_cubic_recovers_both_terms_and_needs_points():
    x = np.linspace(-0.1, 0.1, 21)
    g1, g3 = model.fit_cubic(x, 400e-6 * x - 8e-3 * x ** 3, 0.1)
    assert (g1, g3) == (pytest.approx(400e-6), pytest.approx(-8e-3))
    with pytest.raises(ValueError):
        model.fit_cubic(x[:3], x[:3], 0.1)


def test_im3_of_a_cubic():
    cell = model.Transconductance(1.0, g3=-4 / 3 * 0.01)
    assert cell.im3_dbc(1.0) == pytest.approx(-40.0)
    assert cell.im3_dbc(2.0) == pytest.approx(-40.0 + 20 * math.log10(4))
    assert cell.compressed(1.0).gm == pytest.approx(0.99)


def test_fit_opamp_recovers_gain_and_bandwidth():
    truth = model.OpAmp(1e4, 200e6, 600e6)
    f = np.logspace(1, 9.5, 400)
    fitted = model.fit_opamp(f, truth(f))
    assert fitted.a0 == pytest.approx(1e4, rel=1e-3)
    # |A| crosses one a little below GBW, where the second pole takes its share
    crossing = f[np.argmin(abs(abs(truth(f)) - 1))]
    assert fitted.gbw == pytest.approx(crossing, rel=0.03)
    assert fitted.fp2 == pytest.approx(600e6, rel=0.1)


def test_fit_opamp_fails_without_a_crossing():
    f = np.logspace(3, 6, 30)
    with pytest.raises(ValueError):
        model.fit_opamp(f, model.OpAmp(1e4, 1e9, 1e10)(f))


# GAIN STAGES

def test_biquad_with_an_ideal_opamp_is_the_mfb_low_pass():
    r1, r2, r3, c1, c2 = 2e3, 2e3, 500.0, 30e-12, 6.7e-12
    biquad = model.Biquad(r1, r2, r3, c1, c2, ideal_opamp())
    f = np.array([1e3, 5e6, 10e6, 30e6])
    s = 2j * np.pi * f
    expected = -(1 / (r1 * r3 * c1 * c2)) / (s ** 2 + s / c1 * (1 / r1 + 1 / r2 + 1 / r3) + 1 / (r2 * r3 * c1 * c2))
    assert np.allclose(biquad(f), expected, rtol=1e-6)


def test_inverting_stage_gain_and_loop_gain_error():
    feedbacks = [model.Feedback(12e3, 0.0), model.Feedback(24e3, 0.0)]
    stage = model.InvertingStage(feedbacks, model.OpAmp(1e3, 1e12, 1e12), rin=12e3)
    assert stage(1.0, 1)[0].real == pytest.approx(-2.0 / (1 + 3.0 / 1e3), rel=1e-6)
    assert stage(1.0, 0)[0].real == pytest.approx(-1.0 / (1 + 2.0 / 1e3), rel=1e-6)


def test_tee_feedback_transresistance():
    tee = model.Feedback(10e3, 0.0, second_arm=20e3, shunt=5e3)
    assert 1 / tee.transfer(0.0) == pytest.approx(10e3 + 20e3 + 10e3 * 20e3 / 5e3)
    assert 1 / tee.at_summing_node(0.0) == pytest.approx(20e3 + 10e3 * 5e3 / 15e3)


def test_stage_noise_of_its_resistors():
    rin, rf = 3e3, 12e3
    stage = model.InvertingStage([model.Feedback(rf, 0.0)], ideal_opamp(), rin=rin)
    kt4 = model.thermal(27.0)
    assert stage.noise_power(1e3, 0, kt4)[0] == pytest.approx(kt4 * (rf ** 2 / rin + rf), rel=1e-6)


def test_channel_gain_is_the_mean_of_its_sides():
    def side(rf):
        biquad = model.Biquad(2e3, 2e3, 500.0, 30e-12, 6.7e-12, ideal_opamp())
        tap = model.TapNetwork(3e3, 3e3, 1e12, 1e-30)
        coarse = model.InvertingStage([model.Feedback(6e3, 0.0)] * 4, ideal_opamp(), tap=tap)
        fine = model.InvertingStage([model.Feedback(rf, 0.0)] * 8, ideal_opamp(), rin=12e3)
        return biquad, coarse, fine
    channel = model.Channel([side(12e3), side(24e3)])
    assert channel.gain(1.0, 0)[0].real == pytest.approx(-0.5 * (1.0 + 2.0), rel=1e-6)


# CODE PICKS

def codes_with_banks(order):
    core = lossless_core()
    banks = {cbank: model.SeriesRC(extra) for cbank, extra in zip(order, (0.0, 1e-12, 3e-12, 8e-12))}
    return model.CoreCodes({16: core}, banks)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_output_code_is_the_one_nearest_the_tone_in_either_order(order):
    codes = codes_with_banks(order)
    network = model.TapNetwork(3e3, 3e3, 1.5e3, 2e-12)
    target = codes.core(order[2], 16).ideal_centre()
    assert codes.least_output_code(network, target, 16, cbanks=order) == order[2]
    assert model.best_code(codes, network, target) == (order[2], 16)


# INPUTS

def test_spice_numbers():
    assert spice.number("3k") == 3e3
    assert spice.number("2p") == pytest.approx(2e-12)
    assert spice.number("1.5meg") == 1.5e6
    assert spice.number("10uA") == pytest.approx(10e-6)
    for garbled in ("", "k3", "3..2k", "abc"):
        with pytest.raises(ValueError):
            spice.number(garbled)


def test_half_circuit_needs_every_entry():
    table = {"frequency": np.array([1e7])}
    table.update({f"y_{i}_{j}": np.array([0j]) for i in range(1, 7) for j in range(1, 7)})
    table["y_3_3"] = np.array([2e-6 + 1e-4j])
    table["y_4_4"] = np.array([2e-6 + 1e-4j])
    result = blocks.half_circuit(table)
    assert result.y[("a", "a")][0] == pytest.approx(2e-6 + 1e-4j)
    del table["y_5_3"]
    with pytest.raises(spice.SimulationError):
        blocks.half_circuit(table)


def test_half_circuit_takes_the_differential_mode():
    table = {"frequency": np.array([1e7])}
    table.update({f"y_{i}_{j}": np.array([0j]) for i in range(1, 7) for j in range(1, 7)})
    # a capacitor between ap and an only: its differential half circuit is twice the capacitor
    table["y_3_3"] = table["y_4_4"] = np.array([1j])
    table["y_3_4"] = table["y_4_3"] = np.array([-1j])
    assert blocks.half_circuit(table).y[("a", "a")][0] == pytest.approx(2j)


def test_fixture_network_reads_the_fixture(tmp_path, monkeypatch):
    assert blocks.fixture_network() == model.TapNetwork(3e3, 3e3, 1.5e3, pytest.approx(2e-12))
    deck = tmp_path / "fixture.sp"
    deck.write_text("rap a b 3k\nrbp b c 3k\n")
    monkeypatch.setattr(blocks, "NOTCH_FIXTURE", deck)
    with pytest.raises(spice.SimulationError):
        blocks.fixture_network()


def test_drawn_devices_of_pga_coarse():
    devices = blocks.drawn_devices("pga_coarse")
    assert devices["xrfp1_4"][:3] == ("sky130_fd_pr__res_high_po", 5.73, 52.94)
    assert devices["xcdp"][0] == "sky130_fd_pr__cap_mim_m3_1"


def test_chain_sums_a_branch_and_fails_on_none():
    values = {"xrfp1_0": 1.0, "xrfp1_1": 2.0, "xrfp10_0": 100.0, "xrfp1": 50.0}
    assert blocks.chain(values, "xrfp1_") == 3.0
    with pytest.raises(spice.SimulationError):
        blocks.chain(values, "xrfn1_")


def test_record_rejects_an_empty_file(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("frequency_hz,code0\n")
    with pytest.raises(ValueError):
        record.read_rows(path)
