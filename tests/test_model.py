import math

import numpy as np
import pytest

from kanfilt import core, measure, model, model_decks, model_studies, synth


def write_response(path, frequency, response):
    rows = [f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def butterworth(frequency, corner, order):
    s = 1j * frequency / corner
    denominator = {1: s + 1, 3: s ** 3 + 2 * s ** 2 + 2 * s + 1}[order]
    return 1.732 / denominator


@pytest.mark.parametrize("order", [1, 3])
def test_cutoff_of_known_responses(tmp_path, order):
    frequency = np.logspace(4, 7, 121)
    path = tmp_path / "ac.txt"
    write_response(path, frequency, butterworth(frequency, 1.23e6, order))
    assert model.cutoff_mhz(path) == pytest.approx(1.23, rel=1e-3)


def test_cutoff_of_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.cutoff_mhz(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e4 1.0 0.0\n2e4 nan 0.0\n")
    with pytest.raises(measure.MeasureError):
        model.cutoff_mhz(garbled)


@pytest.mark.parametrize("cubic", [0.25, -0.1])
def test_cubic_fit_recovers_gm_and_cubic_term(cubic):
    drive = np.linspace(-0.3, 0.3, 61)
    current = 7e-6 * (drive - cubic * drive ** 3)
    gm, found = model.cubic_fit(drive, current)
    assert gm == pytest.approx(7e-6, rel=1e-6)
    assert found == pytest.approx(cubic, rel=1e-6)


def test_cubic_fit_refuses_short_or_inverted_transfer():
    with pytest.raises(model.ModelError):
        model.cubic_fit([0.0, 0.1], [0.0, 1e-6])
    drive = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(model.ModelError):
        model.cubic_fit(drive, -7e-6 * drive)


def test_rail_fit_on_a_known_line():
    codes = np.array(model_decks.CODES)
    zero, step, residual = model.rail_fit(codes, 0.99 + 7.0e-3 * codes)
    assert zero == pytest.approx(0.99, abs=1e-9)
    assert step == pytest.approx(7.0e-3, rel=1e-9)
    assert residual < 1e-9
    with pytest.raises(model.ModelError):
        model.rail_fit([32], [1.2])


def test_local_line_between_sweep_points():
    rails = [1.0, 1.1, 1.2]
    value, slope = model.local_line(rails, [1.0, 2.0, 4.0], 1.15)
    assert value == pytest.approx(3.0)
    assert slope == pytest.approx(20.0)
    value, slope = model.local_line(rails, [1.0, 2.0, 4.0], 1.05)
    assert (value, slope) == (pytest.approx(1.5), pytest.approx(10.0))
    with pytest.raises(model.ModelError):
        model.local_line(rails, [1.0, 2.0, 4.0], 1.25)


def test_replica_frequency_of_a_known_sine():
    time = np.arange(0, 10e-6, 2e-9)
    swing = 0.14 * np.sin(2 * math.pi * 1.3e6 * time + 0.3)
    assert model.replica_frequency(time, swing, 2e-6, 10e-6) == pytest.approx(1.3e6, rel=1e-4)
    # half the frequency reads half, not the same
    swing = 0.14 * np.sin(2 * math.pi * 0.65e6 * time)
    assert model.replica_frequency(time, swing, 2e-6, 10e-6) == pytest.approx(0.65e6, rel=1e-4)


def test_slow_replica_from_half_periods():
    # one rising edge in the window, and a falling one
    time = np.arange(0, 12e-6, 2e-9)
    swing = 0.12 * np.sin(2 * math.pi * 0.2e6 * time + 1.0)
    assert model.replica_frequency(time, swing, 2e-6, 10e-6) == pytest.approx(0.2e6, rel=1e-3)


def test_stopped_replica_reads_zero():
    time = np.arange(0, 10e-6, 2e-9)
    assert model.replica_frequency(time, 0.005 * np.sin(2 * math.pi * 1e6 * time), 2e-6, 10e-6) == 0.0
    assert model.replica_frequency(time, np.full(time.size, 0.1), 2e-6, 10e-6) == 0.0
    with pytest.raises(model.ModelError):
        model.replica_frequency(time, np.zeros(time.size), 20e-6, 30e-6)


def test_garbled_rail_file_fails(tmp_path):
    for index, code in enumerate(model_decks.CODES):
        (tmp_path / f"rail_{index}.txt").write_text(f"{code} 1.2 0.6\n")
    codes, rails = model.read_rail(tmp_path)
    assert codes == model_decks.CODES
    (tmp_path / "rail_3.txt").write_text("17 1.2 0.6\n")
    with pytest.raises(model.ModelError):
        model.read_rail(tmp_path)
    (tmp_path / "rail_3.txt").unlink()
    with pytest.raises(OSError):
        model.read_rail(tmp_path)


def test_missing_replica_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_replica(tmp_path, 2)


def test_verilog_a_model_is_the_butterworth_it_is_given(tmp_path):
    # fingers in proportion to A and b, capacitors that put the integrators at 2 pi 1 MHz
    design = synth.design()
    a, b = design["a"], design["b"]
    scale = 10.0
    gm = 7e-6
    capacitance = scale * gm / synth.OMEGA
    # the deck loads each output with 0.2 pF, 0.1 pF across the pair
    parameters = {"rail_zero": 1.0, "rail_step": 0.0, "gm_reference": gm, "rail_reference": 1.0,
                  "gm_slope": 0.0, "cubic_input": 0.0, "cubic1": 0.0, "cubic2": 0.0, "cubic3": 0.0,
                  "loss1": 0.0, "loss2": 0.0, "loss3": 0.0, "swing_loss1": 0.0, "swing_loss2": 0.0,
                  "swing_loss3": 0.0,
                  "capacitance1": capacitance - 0.1e-12, "capacitance2": capacitance,
                  "capacitance3": capacitance, "group1": 0.0, "group2": 0.0, "group3": 0.0,
                  "input_capacitance": 0.0,
                  "fingers12": scale * a[0, 1], "fingers21": scale * a[1, 0], "fingers23": scale * a[1, 2],
                  "fingers32": scale * a[2, 1], "fingers33": scale * a[2, 2], "fingersb3": scale * b[2]}
    card = tmp_path / "parameters.inc"
    card.write_text(model.model_card(parameters))
    osdi = model.compile_model(tmp_path)
    deck = model.model_deck(osdi, card, 32, 3, model.AC_LINES + ["wrdata model_ac.txt response"], "model")
    model.run(deck, tmp_path, "model")
    frequency, response = measure.read_wrdata(tmp_path / "model_ac.txt", 1)
    assert model.cutoff_mhz(tmp_path / "model_ac.txt") == pytest.approx(1.0, rel=2e-3)
    assert abs(response[0]) == pytest.approx(1 / design["c"][0] * 0.5, rel=2e-3)


def test_largest_amplitude_at_the_hd3_limit():
    # HD3 rises 40 dB a decade of amplitude, -35 dBc at 0.5 Vpp
    amplitudes = [0.1, 0.2, 0.4, 0.8]
    hd3 = [-35 + 40 * math.log10(value / 0.5) for value in amplitudes]
    assert model_studies.largest_amplitude(amplitudes, hd3) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(model.ModelError):
        model_studies.largest_amplitude(amplitudes, [-60, -55, -50, -45])
    with pytest.raises(model.ModelError):
        model_studies.largest_amplitude(amplitudes, [-30, -25, -20, -15])


def test_noise_fit_splits_white_and_flicker():
    frequency = np.logspace(3, 7, 81)
    white, flicker = model_studies.noise_fit(frequency, 5e-25 + 1e-20 / frequency)
    assert white == pytest.approx(5e-25, rel=1e-6)
    assert flicker == pytest.approx(1e-20, rel=1e-6)
    with pytest.raises(model.ModelError):
        model_studies.noise_fit(frequency, -np.ones_like(frequency))


def test_missing_bench_run_fails(tmp_path):
    with pytest.raises((model.ModelError, OSError)):
        model_studies.bench_run(tmp_path)
    (tmp_path / "command.log").write_text("model_code = 34\n")
    (tmp_path / "model_parameters.inc").write_text(".model kanfilt_model kanfilt_model\n+ cubic1=0.1\n")
    with pytest.raises(model.ModelError):
        model_studies.bench_run(tmp_path)
    (tmp_path / "command.log").write_text("model_code = 34\nmodel_trim = 2\n")
    parameters, code, trim = model_studies.bench_run(tmp_path)
    assert (parameters["cubic1"], code, trim) == (0.1, 34, 2)


def extracted_core(between, side, group_between, group_side, move=None):
    # the state pairs and the trim groups of the drawn core, each group's plates switched onto its state
    units = {capacitor["state"]: capacitor["units"] for capacitor in core.capacitors() if "group" in capacitor}
    lines = [".subckt kf_core vdd rail vss trim0 trim1 inp inn outp outn"]
    capacitors = []
    for state, pair in enumerate(core.NODES):
        plus, minus = pair.split()
        capacitors += [(plus, minus, between[state]), (plus, "vss", side[state]), (minus, "rail", side[state])]
        for group in range(core.TRIM_GROUPS):
            first, second = f"a_{state}{group}0#", f"a_{state}{group}1#"
            owner = core.NODES[(state + 1) % 3].split() if (state, group) == move else (plus, minus)
            lines += [f"X{state}{group}p {owner[0]} connect {first} vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
                      f"X{state}{group}n {owner[1]} connect {second} vss sky130_fd_pr__nfet_01v8 w=4 l=0.15"]
            lines += [f"X{state}{group}u{unit} {first} {second} sky130_fd_pr__cap_mim_m3_1 w=7 l=7"
                      for unit in range(units[state])]
            capacitors += [(first, second, group_between[state]), (first, "vss", group_side[state]),
                           (second, "vss", group_side[state])]
    lines += [f"C{index} {first} {second} {value:g}f" for index, (first, second, value) in enumerate(capacitors)]
    lines.append(".ends kf_core")
    return "\n".join(lines) + "\n"


def test_wiring_loads_from_the_extraction():
    # between the pair plus a quarter of each side to ground, unequal at each state
    text = extracted_core([400, 500, 300], [100, 60, 200], [100, 90, 80], [20, 60, 100])
    states, groups = model.wiring_loads(text)
    assert [value * 1e15 for value in states] == pytest.approx([450, 530, 400])
    assert [value * 1e15 for value in groups] == pytest.approx([110, 120, 130])


def test_wiring_of_a_group_on_the_wrong_state_fails():
    text = extracted_core([400] * 3, [100] * 3, [100] * 3, [20] * 3, move=(1, 2))
    with pytest.raises(model.ModelError):
        model.wiring_loads(text)


def test_wiring_of_a_schematic_or_missing_group_fails():
    text = extracted_core([400] * 3, [100] * 3, [100] * 3, [20] * 3)
    short = "\n".join(line for line in text.splitlines() if not line.startswith("X21u"))
    with pytest.raises(model.ModelError):
        model.wiring_loads(short)
    with pytest.raises(model.ModelError):
        model.wiring_loads((model.ROOT / "cir/kf_core.spice").read_text())


def test_core_block_is_taken_from_the_netlist(tmp_path):
    text = extracted_core([400] * 3, [100] * 3, [100] * 3, [20] * 3)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt kf_gm a b\nR1 a b 1k\n.ends kf_gm\n" + text
                       + ".subckt kf_vcm rail vss vcm\n.ends kf_vcm\n")
    assert model.core_block(netlist).strip() == text.strip()
    netlist.write_text("* cells\n.subckt kf_gm a b\nR1 a b 1k\n.ends kf_gm\n")
    with pytest.raises(model.ModelError):
        model.core_block(netlist)
    with pytest.raises(OSError):
        model.core_block(tmp_path / "missing.spice")
