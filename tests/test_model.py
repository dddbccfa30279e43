# Behavioural model on synthetic sweeps

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import picquad  # noqa: E402

GM = 7e-3
LOAD = 1500.0
SPAN = 0.45


def cubic_pair(g1=GM, g3=0.02, span=SPAN, step=0.005):
    """A pair of known gain and intercept: i = g1 v - g3 v^3, swept at both LO polarities."""
    voltage = np.round(np.arange(-span, span + step / 2, step), 12)
    current = g1 * voltage - g3 * voltage ** 3
    return voltage, current, -current


def ideal_mixer(g1=GM, g3=0.02, sign=1.0, lo_amplitude=0.4, **measured):
    """A mixer with a sharp switch, no poles, no divider and a linear buffer."""
    voltage, positive, negative = cubic_pair(g1=g1, g3=g3)
    pair = picquad.PairTransfer(voltage, sign * positive, sign * negative)
    lo = np.round(np.arange(-0.7, 0.705, 0.01), 12)
    probe = 1e-3
    share = np.tanh(lo / 0.002)
    commutation = picquad.Commutation(lo, share * pair.slope * probe, -share * pair.slope * probe, probe, pair.slope)
    conductance = picquad.OutputConductance(lo, np.full_like(lo, LOAD))
    outputs = np.round(np.arange(0.0, 2.0, 0.01), 12)
    headroom = picquad.Headroom(outputs, 5e-3 * np.minimum(outputs / 0.3, 1.0), 1.5)
    buffer_voltage = np.round(np.arange(-4.0, 4.01, 0.05), 12)
    buffer = picquad.Buffer(buffer_voltage, buffer_voltage, pole=1e15)
    transfer = {n: complex(lo_amplitude / 0.4) for n in range(1, 32, 2)}
    node = source_node(voltage, sign * positive, capacitance=0.0, knee=pair.knee)
    return picquad.Mixer(lambda f: 1.0, lambda f: 1.0, pair, commutation, conductance, transfer,
                         node=node, load_conductance=1.0 / LOAD,
                         lowpass_elements=(1e-21, 1.0, 1e-21), buffer=buffer, headroom=headroom, **measured)


NODE_REST = 0.5
NODE_CONDUCTANCE = 8e-3
QUAD_CONDUCTANCE = 10e-3


def source_node(gates, pair_current, capacitance, knee, cubic=0.0, low=0.0, high=1.8):
    """A source node whose load is G u + a u^3 about its rest voltage, with the quad passing Gq u.

    The pair sweep leaves the node where the quad passes half the pair's
    differential current, so the node's static transfer is the pair's.
    """
    voltage = np.round(np.arange(low, high, 0.001), 12)
    offset = voltage - NODE_REST
    load = NODE_CONDUCTANCE * offset + cubic * offset ** 3
    passed = QUAD_CONDUCTANCE * offset
    gate_node = NODE_REST + np.asarray(pair_current) / (2 * QUAD_CONDUCTANCE)
    return picquad.SourceNode(voltage, load, passed, gates, gate_node, capacitance, knee)


def analytic_iip3_dbm(g1=GM, g3=0.02):
    amplitude = math.sqrt(4.0 * g1 / (3.0 * g3))
    return 10.0 * math.log10(amplitude ** 2 / (2 * picquad.SOURCE_RESISTANCE) / 1e-3)


# Gain chain

def test_ideal_gain_is_two_over_pi_gm_rl():
    mixer = ideal_mixer()
    expected = 20 * math.log10(2 / math.pi * GM * LOAD)
    assert mixer.gain_db() == pytest.approx(expected, abs=0.05)
    assert mixer.single_tone([-40.0])[0] + 40.0 == pytest.approx(expected, abs=0.05)


def test_factor_of_two_in_gm_is_seen():
    full = ideal_mixer()
    half = ideal_mixer(g1=GM / 2, g3=0.01)
    assert half.pair.slope == pytest.approx(GM / 2, rel=1e-3)
    assert full.gain_db() - half.gain_db() == pytest.approx(20 * math.log10(2), abs=0.05)


def test_reversed_sign_keeps_the_gain_and_flips_the_slope():
    forward = ideal_mixer()
    reversed_ = ideal_mixer(sign=-1.0)
    assert reversed_.pair.slope == pytest.approx(-forward.pair.slope)
    assert reversed_.gain_db() == pytest.approx(forward.gain_db(), abs=1e-6)


def test_swapped_polarities_reverse_the_pair():
    voltage, positive, negative = cubic_pair()
    forward = picquad.PairTransfer(voltage, positive, negative)
    swapped = picquad.PairTransfer(voltage, negative, positive)
    assert swapped.slope == pytest.approx(-forward.slope)


def test_weak_lo_loses_commutation():
    strong = ideal_mixer()
    weak = ideal_mixer(lo_amplitude=0.004)
    assert strong.conversion() == pytest.approx(2 / math.pi, rel=0.01)
    assert weak.conversion() < 0.9 * strong.conversion()


# Intercept and compression

def test_cubic_pair_gives_its_intercept():
    mixer = ideal_mixer()
    assert mixer.iip3_dbm() == pytest.approx(analytic_iip3_dbm(), abs=0.3)


def test_twice_the_cubic_term_lowers_the_intercept_by_three_db():
    assert ideal_mixer(g3=0.04).iip3_dbm() == pytest.approx(analytic_iip3_dbm(g3=0.04), abs=0.3)
    assert ideal_mixer().iip3_dbm() - ideal_mixer(g3=0.04).iip3_dbm() == pytest.approx(3.01, abs=0.3)


def test_tones_in_either_order_give_the_same_products():
    mixer = ideal_mixer()
    amplitude = picquad.dbm_to_amplitude(-25.0)
    first = mixer.output([(picquad.RF_FREQUENCY, amplitude), (picquad.SECOND_TONE, amplitude)])
    second = mixer.output([(picquad.SECOND_TONE, amplitude), (picquad.RF_FREQUENCY, amplitude)])
    for frequency in (90e6, 100e6, 110e6, 120e6):
        assert abs(first(frequency)) == pytest.approx(abs(second(frequency)), rel=1e-9)


def line(levels, gain, product_offset):
    levels = np.asarray(levels, dtype=float)
    return levels + gain, 3 * levels + product_offset


def test_worst_product_is_taken_in_either_order():
    levels = np.arange(-50.0, -20.0, 1.0)
    fundamental, lower = line(levels, 12.0, 2.0)
    _, upper = line(levels, 12.0, 6.0)
    low_first = picquad.worst_intercept(levels, fundamental, lower, upper)
    high_first = picquad.worst_intercept(levels, fundamental, upper, lower)
    assert low_first == pytest.approx(3.0, abs=1e-9)
    assert high_first == pytest.approx(3.0, abs=1e-9)


def test_intercept_reads_below_the_bend():
    levels = np.arange(-50.0, -5.0, 1.0)
    fundamental, product = line(levels, 12.0, 0.0)
    product = np.where(levels > -20.0, product + 3 * (levels + 20.0), product)
    value, bend = picquad.intercept(levels, fundamental, product)
    assert bend == pytest.approx(-19.0)
    assert value == pytest.approx(6.0, abs=1e-9)


def test_compression_point_of_a_known_curve():
    levels = np.arange(-30.0, 0.0, 0.5)
    output = levels + 12.0 - np.where(levels > -10.0, (levels + 10.0) * 0.25, 0.0)
    assert picquad.compression_point(levels, output) == pytest.approx(-6.0, abs=1e-9)


def test_uncompressed_curve_fails():
    levels = np.arange(-30.0, 0.0, 0.5)
    with pytest.raises(picquad.ModelError):
        picquad.compression_point(levels, levels + 12.0)


# Garbled sweeps

def test_garbled_pair_sweep_fails():
    voltage, positive, negative = cubic_pair()
    positive = positive.copy()
    positive[40] = float("nan")
    with pytest.raises(picquad.ModelError):
        picquad.PairTransfer(voltage, positive, negative)


def test_unordered_sweep_fails():
    voltage, positive, negative = cubic_pair()
    voltage = voltage.copy()
    voltage[[10, 11]] = voltage[[11, 10]]
    with pytest.raises(picquad.ModelError):
        picquad.PairTransfer(voltage, positive, negative)


def test_lopsided_sweep_fails():
    voltage, positive, negative = cubic_pair()
    with pytest.raises(picquad.ModelError):
        picquad.PairTransfer(voltage + 0.01, positive, negative)


def test_short_sweep_fails():
    voltage, positive, negative = cubic_pair(step=0.15)
    with pytest.raises(picquad.ModelError):
        picquad.PairTransfer(voltage, positive, negative)


def test_noisy_pair_sweep_fails():
    voltage, positive, negative = cubic_pair()
    noisy = positive + 1e-4 * np.random.default_rng(3).standard_normal(len(voltage))
    with pytest.raises(picquad.ModelError):
        picquad.PairTransfer(voltage, noisy, negative)


def test_commutation_that_never_switches_fails():
    lo = np.round(np.arange(-0.7, 0.705, 0.01), 12)
    with pytest.raises(picquad.ModelError):
        picquad.Commutation(lo, np.full_like(lo, 1e-6), np.full_like(lo, -1e-6), 1e-3, GM)


def test_gates_beyond_the_sweep_fail():
    mixer = ideal_mixer()
    with pytest.raises(picquad.ModelError):
        mixer.single_tone([10.0])


# Quad's RF path and output with the LO running

def static_conversion(mixer):
    return mixer.pair.slope * np.conj(mixer.lo_fundamental)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_measured_conversion_sets_the_rf_path(sign):
    plain = ideal_mixer(sign=sign)
    lagging = ideal_mixer(sign=sign, dynamic=static_conversion(plain) * 0.5 * np.exp(-1j * math.radians(30)))
    assert lagging.chain()["quad_source_db"] == pytest.approx(-6.02, abs=0.01)
    assert lagging.skew_deg() - plain.skew_deg() == pytest.approx(30.0, abs=0.01)
    assert lagging.single_tone([-40.0])[0] == pytest.approx(plain.single_tone([-40.0])[0] - 6.02, abs=0.05)


def test_leading_conversion_gives_a_negative_skew():
    plain = ideal_mixer()
    leading = ideal_mixer(dynamic=static_conversion(plain) * np.exp(1j * math.radians(20)))
    assert leading.skew_deg() - plain.skew_deg() == pytest.approx(-20.0, abs=0.01)


def test_zero_conversion_fails():
    with pytest.raises(picquad.ModelError):
        ideal_mixer(dynamic=0j)


def test_output_resistance_replaces_the_average_conductance():
    plain = ideal_mixer()
    halved = ideal_mixer(output_resistance=LOAD / 2)
    assert halved.chain()["quad_output_db"] == pytest.approx(-6.02, abs=0.01)
    assert halved.gain_db() == pytest.approx(plain.gain_db() - 6.02, abs=0.01)


@pytest.mark.parametrize("resistance", [0.0, -LOAD, float("nan")])
def test_bad_output_resistance_fails(resistance):
    with pytest.raises(picquad.ModelError):
        ideal_mixer(output_resistance=resistance)


# Offset

def test_offset_parts_add_in_quadrature():
    total, parts = picquad.offset_sigma(
        load_drop=0.8, load_sigma=2e-3, load_share=1.0, standing_current=0.0, duty_slope=2.5, quad_sigma=2e-3,
        imbalance_sigma=0.0, output_resistance=1500.0, buffer_gain=1.0, follower_sigma=3e-3, sink_sigma=0.0,
        sink_gain=1.0)
    assert parts["loads"] == pytest.approx(math.sqrt(2) * 1.6e-3)
    assert parts["followers"] == pytest.approx(math.sqrt(2) * 3e-3)
    assert total == pytest.approx(math.hypot(parts["loads"], parts["followers"]))


def test_imbalance_reaches_the_output_only_through_the_duty_error():
    common = dict(load_drop=0.0, load_sigma=0.0, load_share=1.0, standing_current=0.0, quad_sigma=2e-3,
                  imbalance_sigma=4e-6, output_resistance=1500.0, buffer_gain=1.0, follower_sigma=0.0,
                  sink_sigma=0.0, sink_gain=1.0)
    with_duty, _ = picquad.offset_sigma(duty_slope=2.5, **common)
    without, _ = picquad.offset_sigma(duty_slope=0.0, **common)
    assert without == 0.0
    assert with_duty == pytest.approx(4e-6 * 2.5 * math.sqrt(2) * 2e-3 * 1500.0)


def test_duty_slope_of_a_trapezoid_lo():
    mixer = ideal_mixer()
    # The 0.4 V trapezoid crosses zero at 16 V/ns, so an offset of x moves
    # both crossings by x / 16 V/ns and the mean share by 4 x / (16 V/ns T).
    assert mixer.duty_slope == pytest.approx(4 * (1 / 16e9) / (1 / 3e9), rel=0.1)


# Bench helpers

sys.path.insert(0, os.path.join(ROOT, "bench"))
import model_bench  # noqa: E402


def test_table_with_a_garbled_cell_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep iop ion\n 0.0 1e-3 2e-3\n 0.1 1e-3 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(path), ["iop", "ion"])


def test_table_without_its_column_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep iop\n 0.0 1e-3\n 0.1 2e-3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(path), ["iop", "ion"])


def test_missing_echo_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echo("conductance_x 1 2\n", "conductance")


def test_kit_expression_draws_one_sigma():
    names = {"sw_mm": 4e-3, "swx": "{sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
             "w": 4.0, "l": 0.25, "mult": 1.0, "mc_mm_switch": 1.0}
    drawn = model_bench.evaluate("{2*swx}", dict(names, gauss=1.0))
    assert drawn == pytest.approx(2 * 4e-3)
    assert model_bench.evaluate("{2*swx}", dict(names, gauss=0.0)) == 0.0


def write_subckt(path, lines):
    path.write_text(".subckt core VDD VSS lp ln op on\n" + "\n".join(lines) + "\n.ends core\n")


@pytest.mark.parametrize("order", [1, -1])
def test_matched_sigma_takes_the_narrower_group_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(model_bench, "kit_mismatch", lambda folder, device, width, length: 1e-2 / math.sqrt(width))
    lines = ["X1 on lp sp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15", "X2 on lp sp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
             "X3 op ln sp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"][::order]
    write_subckt(tmp_path / "cells.spice", lines)
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    sigma, groups = model_bench.matched_sigma("", devices, "nfet_01v8", {"lp", "ln"}, {"op", "on"})
    assert groups == 2
    assert sigma == pytest.approx(1e-2)


def test_load_chain_that_breaks_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "kit_resistor_mismatch", lambda folder, device, width, length: 1e-2)
    write_subckt(tmp_path / "cells.spice", ["X1 VDD mid VSS sky130_fd_pr__res_high_po_5p73 l=10",
                                            "X2 mid op VSS sky130_fd_pr__res_high_po_5p73 l=10",
                                            "X3 nowhere on VSS sky130_fd_pr__res_high_po_5p73 l=10"])
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    assert model_bench.load_sigma("", devices, "op") == pytest.approx(1e-2 / math.sqrt(2))
    with pytest.raises(model_bench.BenchError):
        model_bench.load_sigma("", devices, "on")


def test_dynamic_conversion_of_known_windows():
    # Re(A K)/2 with K = 8 mS at -30 degrees, an offset of 1 uA, A = 10 mV
    k = 8e-3 * np.exp(-1j * math.radians(30))
    offset = 1e-6
    rows = [[(k * 0.01).real / 2 + offset, -(k * 0.01).real / 2 + offset, (1j * k * 0.01).real / 2 + offset]]
    measured = model_bench.dynamic_conversion(np.array(rows), 0.01)
    assert abs(measured) == pytest.approx(8e-3, rel=1e-9)
    assert math.degrees(np.angle(measured)) == pytest.approx(-30.0, abs=1e-6)


def test_dynamic_conversion_with_windows_swapped_turns_over():
    rows = np.array([[-4e-5, 4e-5, 1e-6]])
    turned = model_bench.dynamic_conversion(rows[:, [1, 0, 2]], 0.01)
    assert turned.real == pytest.approx(8e-3)
    assert turned.imag == pytest.approx(-2e-4)


@pytest.mark.parametrize("rows", [np.array([[1e-5, 1e-5, 0.0]]), np.array([[1e-5, -1e-5]]),
                                  np.array([[1e-5, -1e-5, 0.0], [1e-5, -1e-5, 0.0]])])
def test_garbled_dynamic_windows_fail(rows):
    with pytest.raises(model_bench.BenchError):
        model_bench.dynamic_conversion(rows, 0.01)


def test_output_resistance_of_known_windows():
    # 40 uA drawn more from op pulls op 60 mV below on across 1.5 kohm a side
    held = np.array([[4e-5 + 2e-7, -4e-5 + 2e-7, 0.0]])
    free = np.array([[-0.06 + 1e-3, 0.06 + 1e-3]])
    assert model_bench.output_resistance(free, held) == pytest.approx(1500.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_resistance(-free, held)


@pytest.mark.parametrize("free, held", [(np.array([[0.06, -0.06, 0.0]]), np.array([[4e-5, -4e-5, 0.0]])),
                                        (np.array([[-0.06, 0.06]]), np.array([[4e-5, 4e-5, 0.0]]))])
def test_garbled_output_windows_fail(free, held):
    with pytest.raises(model_bench.BenchError):
        model_bench.output_resistance(free, held)


def test_ragged_echo_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echo("dynamic 1 2 3\ndynamic 1 2\n", "dynamic")


def test_lo_coefficients_rebuild_the_lo_at_the_gates():
    transfer = {n: 0.5 * np.exp(-1j * 0.3 * n) for n in range(1, 32, 2)}
    coefficients = model_bench.lo_coefficients(transfer, 0.4)
    time = np.arange(64) / 64 / picquad.LO_FREQUENCY
    rebuilt = sum(coefficients[f"lo_a{n}"] * np.cos(2 * np.pi * n * picquad.LO_FREQUENCY * time)
                  + coefficients[f"lo_b{n}"] * np.sin(2 * np.pi * n * picquad.LO_FREQUENCY * time)
                  for n in range(1, 32, 2))
    expected = picquad.lo_waveform(transfer, picquad.driver_harmonics(31, 0.4), time)
    assert np.allclose(rebuilt, expected, atol=1e-12)


# Quad source node

NODE_KNEE = 0.4


def node_tones(node, amplitude, frequencies=(3.1e9, 3.11e9)):
    """Complex amplitudes at the tones and at the lower product, through the node alone."""
    time = np.arange(38400) / 38400 * picquad.RECORD
    gates = sum(amplitude * np.cos(2 * np.pi * frequency * time) for frequency in frequencies)
    current = node.respond(gates, time[1] - time[0])[0]
    low, high = frequencies
    return [2.0 / len(time) * np.sum(current * np.exp(-2j * np.pi * frequency * time))
            for frequency in (low, high, 2 * low - high)]


def linear_gates(slope=GM):
    gates = np.round(np.arange(-SPAN, SPAN + 0.0025, 0.005), 12)
    return gates, slope * gates


def test_linear_node_is_its_pole():
    gates, current = linear_gates()
    node = source_node(gates, current, capacitance=175e-15, knee=NODE_KNEE)
    fundamental, _, _ = node_tones(node, 0.01, (3.1e9, 3.2e9))
    expected = GM * 0.01 / (1 + 2j * math.pi * 3.1e9 * 175e-15 / NODE_CONDUCTANCE)
    assert abs(fundamental) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(fundamental) == pytest.approx(np.angle(expected), abs=2e-3)


def test_doubled_capacitance_moves_the_pole():
    gates, current = linear_gates()
    double = source_node(gates, current, capacitance=350e-15, knee=NODE_KNEE)
    fundamental, _, _ = node_tones(double, 0.01, (3.1e9, 3.2e9))
    expected = GM * 0.01 / (1 + 2j * math.pi * 3.1e9 * 350e-15 / NODE_CONDUCTANCE)
    assert abs(fundamental) == pytest.approx(abs(expected), rel=2e-3)


@pytest.mark.parametrize("cubic", [0.05, -0.05])
def test_cubic_load_gives_the_product_of_its_moving_pole(cubic):
    """C du/dt + G u + a u^3 = G v + a v^3 with v = k g: the product is a (3/4) A^3 (1 - H1^2 H2*) / (G + j w3 C)."""
    gates, current = linear_gates()
    capacitance = 175e-15
    node = source_node(gates, current, capacitance=capacitance, knee=NODE_KNEE, cubic=cubic, low=0.3, high=0.7)
    swing = 0.02
    gate_amplitude = 2 * QUAD_CONDUCTANCE * swing / GM
    fundamental, _, product = node_tones(node, gate_amplitude)
    pole = [NODE_CONDUCTANCE / (NODE_CONDUCTANCE + 2j * math.pi * f * capacitance) for f in (3.1e9, 3.11e9, 3.09e9)]
    expected = (cubic * 0.75 * swing ** 3 * (1 - pole[0] ** 2 * np.conj(pole[1]))
                / (NODE_CONDUCTANCE + 2j * math.pi * 3.09e9 * capacitance))
    assert abs(fundamental) == pytest.approx(abs(2 * QUAD_CONDUCTANCE * swing * pole[0]), rel=0.05)
    assert abs(product) == pytest.approx(abs(2 * QUAD_CONDUCTANCE * expected), rel=0.03)


def test_node_without_capacitance_follows_the_pair():
    gates, current = linear_gates()
    node = source_node(gates, current - 0.02 * gates ** 3, capacitance=0.0, knee=NODE_KNEE)
    assert node.static(np.array([0.1])) == pytest.approx(GM * 0.1 - 0.02 * 0.1 ** 3, rel=1e-6)


def test_load_that_falls_fails():
    gates, current = linear_gates()
    voltage = np.round(np.arange(0.0, 1.8, 0.001), 12)
    with pytest.raises(picquad.ModelError, match="rise"):
        picquad.SourceNode(voltage, -voltage, voltage, gates, 0.5 + current / 0.02, 175e-15, NODE_KNEE)


def test_pair_beyond_the_node_sweep_fails():
    gates, current = linear_gates()
    voltage = np.round(np.arange(0.4, 0.6, 0.001), 12)
    with pytest.raises(picquad.ModelError, match="beyond"):
        picquad.SourceNode(voltage, voltage - 0.5, voltage, gates, 0.5 + current / 0.02, 175e-15, NODE_KNEE)


def test_garbled_node_sweep_fails():
    gates, current = linear_gates()
    voltage = np.round(np.arange(0.0, 1.8, 0.001), 12)
    load = NODE_CONDUCTANCE * (voltage - 0.5)
    load[300] = float("nan")
    with pytest.raises(picquad.ModelError):
        picquad.SourceNode(voltage, load, voltage, gates, 0.5 + current / 0.02, 175e-15, NODE_KNEE)


# Outputs' compression with the LO running

def compression_rows(current, resistance, compression=0.0, offset=1e-3):
    """Free and held rows of one RF level for V = R i (1 + k V^2), solved for V."""
    voltage = resistance * current
    for _ in range(50):
        voltage = resistance * current * (1 + compression * voltage ** 2)
    return np.array([[-voltage + offset, voltage + offset]]), np.array([[current, -current]])


def test_compression_of_known_levels():
    small = compression_rows(4e-5, 1400.0, -0.04)
    large = compression_rows(3.4e-4, 1400.0, -0.04)
    assert model_bench.output_compression(small, large) == pytest.approx(-0.04, rel=1e-6)


def test_compression_with_levels_swapped_fails():
    small = compression_rows(4e-5, 1400.0, -0.04)
    large = compression_rows(3.4e-4, 1400.0, -0.04)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_compression(large, small)


def test_compression_of_a_linear_output_is_zero():
    small = compression_rows(4e-5, 1400.0)
    large = compression_rows(3.4e-4, 1400.0)
    assert model_bench.output_compression(small, large) == pytest.approx(0.0, abs=1e-12)


def test_compression_of_garbled_rows_fails():
    small = compression_rows(4e-5, 1400.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_compression(small, (np.array([[0.3, -0.3, 0.0]]), np.array([[2e-4, -2e-4]])))


def test_compression_lowers_the_intercept_by_its_own_cubic():
    """V = V0 (1 + k V^2) alone gives an output IIP3 where (3/4) |k| A^2 = 1 at the output."""
    plain = ideal_mixer(g3=1e-6)
    squeezed = ideal_mixer(g3=1e-6, compression=-0.05)
    gain = plain.gain_db()
    output_amplitude = math.sqrt(4.0 / (3.0 * 0.05))
    expected = 10 * math.log10(output_amplitude ** 2 / (2 * picquad.SOURCE_RESISTANCE) / 1e-3) - gain
    assert squeezed.iip3_dbm() == pytest.approx(expected, abs=0.3)
    assert plain.iip3_dbm() > expected + 20


def test_compression_that_runs_away_fails():
    mixer = ideal_mixer(compression=-50.0)
    with pytest.raises(picquad.ModelError):
        mixer.single_tone([-5.0])


# Gain range

SHUNTED_LOAD = ["X1 VDD op3 VSS sky130_fd_pr__res_high_po_5p73 l=10",
                "X2 op3 op2 VSS sky130_fd_pr__res_high_po_5p73 l=10",
                "X3 op2 op1 VSS sky130_fd_pr__res_high_po_5p73 l=10",
                "X4 op1 op VSS sky130_fd_pr__res_high_po_5p73 l=10",
                "XMs op2 gsel VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15"]


@pytest.mark.parametrize("gsel, strips", [(0, 2), (1, 4)])
def test_load_follows_the_shunt_in_each_range(tmp_path, monkeypatch, gsel, strips):
    monkeypatch.setattr(model_bench, "kit_resistor_mismatch", lambda folder, device, width, length: 1e-2)
    write_subckt(tmp_path / "cells.spice", SHUNTED_LOAD)
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    net = model_bench.switch_nets(devices, model_bench.range_levels(gsel))
    assert model_bench.load_sigma("", devices, "op", net=net) == pytest.approx(1e-2 / math.sqrt(strips))


@pytest.mark.parametrize("gsel, strips", [(0, 4), (1, 2)])
def test_nmos_shunt_on_the_inverted_net_turns_the_ranges_over(tmp_path, monkeypatch, gsel, strips):
    monkeypatch.setattr(model_bench, "kit_resistor_mismatch", lambda folder, device, width, length: 1e-2)
    lines = SHUNTED_LOAD[:4] + ["XMs op2 gsel VDD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15"]
    write_subckt(tmp_path / "cells.spice", lines)
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    net = model_bench.switch_nets(devices, model_bench.range_levels(gsel))
    assert model_bench.load_sigma("", devices, "op", net=net) == pytest.approx(1e-2 / math.sqrt(strips))


def test_core_without_a_range_switch_is_seen(tmp_path):
    write_subckt(tmp_path / "cells.spice", SHUNTED_LOAD[:4])
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    assert not model_bench.switched(devices, model_bench.range_levels(1))
    write_subckt(tmp_path / "cells.spice", SHUNTED_LOAD)
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    assert model_bench.switched(devices, model_bench.range_levels(1))


@pytest.mark.parametrize("gsel, expected", [(0, 1e-2), (1, 1e-2 * math.sqrt(4 ** 2 + 1 ** 2) / 5)])
def test_second_bleed_section_joins_its_group_in_the_second_range(tmp_path, monkeypatch, gsel, expected):
    # Fingers of sigma 1e-2 weighted by width: 4 and 1 in parallel in the second range
    monkeypatch.setattr(model_bench, "kit_mismatch", lambda folder, device, width, length: 1e-2)
    bias = tmp_path / "bias.spice"
    bias.write_text(".subckt core VDD VSS vbp vbh gsel_buf gselb\n"
                    "XMhn vbh gsel_buf vbp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                    "XMhu vbh gsel_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends core\n")
    write_subckt(tmp_path / "cells.spice", ["XMb1 bc1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5",
                                            "XMb2 bc2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5",
                                            "XMb3 bc1 vbh VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5",
                                            "XMb4 bc2 vbh VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5"])
    devices = model_bench.subckt_devices(str(tmp_path / "cells.spice"), "core")
    net = model_bench.switch_nets(model_bench.subckt_devices(str(bias), "core"), model_bench.range_levels(gsel))
    sigma, groups = model_bench.matched_sigma("", devices, "pfet_01v8", {"vbp"}, {"bc1", "bc2"}, net=net)
    assert groups == 2
    assert sigma == pytest.approx(expected)


@pytest.mark.parametrize("text, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1)])
def test_gain_range_from_the_environment(monkeypatch, text, expected):
    if text is None:
        monkeypatch.delenv("SIGNOFF_GSEL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GSEL", text)
    assert model_bench.gain_range() == expected


@pytest.mark.parametrize("text", ["2", "high", "0.5", ""])
def test_garbled_gain_range_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GSEL", text)
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_range()


def test_bench_parameter_replaces_the_decks_default():
    lines = ["* range", ".param gsel=0", "Vgsel GSEL 0 {gsel*vdd}", ".param arf=14.14m"]
    assert model_bench.without_defaults(lines, {"gsel": 1}) == [lines[0], lines[2], lines[3]]
    assert model_bench.without_defaults(lines, {}) == lines


def test_shared_default_line_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.without_defaults([".param gsel=0 arf=14.14m"], {"gsel": 1})


def test_prepared_deck_runs_in_the_rows_range(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param gsel=0\nVgsel GSEL 0 {gsel*vdd}\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    path = model_bench.prepare(str(deck), str(tmp_path), "run", {"gsel": 1})
    params = [line for line in open(path).read().splitlines() if line.startswith(".param")]
    assert params == [".param gsel=1"]
