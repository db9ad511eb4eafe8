import numpy as np
import pytest

import logic
import rl
import term
import termcal

VDD = 0.7


def port_rows(freq, impedance):
    """Port data as the ac run writes it, for a load of differential impedance Z driven at 1 V
    differential: v(rxp) = -v(rxn) = Z I / 2, the port's sources carry -I and +I."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex) * np.ones_like(freq)
    current = 1 / (impedance + rl.REFERENCE_OHMS)
    columns = [freq]
    for value in (impedance * current / 2, -impedance * current / 2, -current, current):
        columns += [value.real, value.imag]
    return np.column_stack(columns)


def shunted(freq, ohms_side, farads_side):
    """Differential impedance of ohms_side to a centre tap on each side, each side's pad shunted
    by farads_side to ground."""
    side = 1 / (1 / ohms_side + 2j * np.pi * np.asarray(freq) * farads_side)
    return 2 * side


def test_matched_port_reflects_nothing():
    freq, impedance = rl.port_impedance(port_rows([1e8, 8e9], 100.0))
    loss, _ = rl.return_loss(freq, impedance, 1e8, 8e9)
    assert loss > 100


def test_50_ohm_differential_gives_9_54_db():
    freq, impedance = rl.port_impedance(port_rows([1e8, 4e9, 8e9], 50.0))
    assert np.allclose(impedance, 50.0)
    loss, _ = rl.return_loss(freq, impedance, 1e8, 8e9)
    assert loss == pytest.approx(9.542, abs=0.01)


def test_220_ff_per_side_gives_11_5_db_at_8_ghz():
    freq = np.arange(1e8, 10e9 + 1, 1e8)
    freq, impedance = rl.port_impedance(port_rows(freq, shunted(freq, 50.0, 220e-15)))
    loss, at = rl.return_loss(freq, impedance, 1e8, 8e9)
    assert loss == pytest.approx(11.49, abs=0.02)
    assert at == pytest.approx(8e9)
    wider, wider_at = rl.return_loss(freq, impedance, 1e8, 10e9)
    assert wider < loss - 1.0
    assert wider_at == pytest.approx(10e9)


def test_worst_is_found_in_either_order():
    freq = np.array([1e9, 2e9])
    for impedance in ([100.0, 60.0], [60.0, 100.0]):
        loss, at = rl.return_loss(freq, np.array(impedance, dtype=complex), 1e8, 8e9)
        assert loss == pytest.approx(12.04, abs=0.01)
        assert at == freq[impedance.index(60.0)]


def test_band_limits_the_worst():
    freq = np.array([1e9, 9e9])
    impedance = np.array([90.0, 50.0], dtype=complex)
    loss, at = rl.return_loss(freq, impedance, 1e8, 8e9)
    assert at == 1e9
    assert loss == pytest.approx(25.58, abs=0.01)


def test_band_without_points_fails():
    with pytest.raises(ValueError, match="no point"):
        rl.return_loss(np.array([9e9, 1e10]), np.array([100.0, 100.0]), 1e8, 8e9)


def test_nan_fails():
    rows = port_rows([1e8, 8e9], 60.0)
    rows[1, 3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        rl.port_impedance(rows)
    with pytest.raises(ValueError, match="NaN"):
        rl.return_loss(np.array([1e8, 8e9]), np.array([60.0, np.nan]), 1e8, 8e9)


def test_missing_column_fails():
    rows = port_rows([1e8, 8e9], 60.0)
    with pytest.raises(ValueError, match="columns"):
        rl.port_impedance(rows[:, :-1])
    with pytest.raises(ValueError, match="columns"):
        rl.port_impedance(np.empty((0, rl.COLUMNS)))


def trace(levels, times):
    """A cmp trace holding each level from its time on, with 20 ps edges."""
    t, v = [0.0], [levels[0]]
    for level, at in zip(levels[1:], times[1:]):
        t += [at - 300e-12, at - 280e-12]
        v += [v[-1], level]
    t.append(times[-1] + 1e-9)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_decisions_are_read_at_each_code():
    times = termcal.decision_times()
    bits = [0] * 7 + [1] * 9
    t, v = trace([VDD * b for b in bits], times)
    assert termcal.read_decisions(t, v, VDD, times) == bits
    flipped = [1 - b for b in bits]
    t, v = trace([VDD * b for b in flipped], times)
    assert termcal.read_decisions(t, v, VDD, times) == flipped


def test_decision_times_follow_rx_termcal():
    times = termcal.decision_times()
    dwell = (termcal.WAIT_CYCLES + 1) * termcal.CLOCK_PERIOD
    assert termcal.WAIT_CYCLES == (logic.RESETS["waits"] >> 16) & 0xFF
    assert np.allclose(np.diff(times), dwell)
    # code k appears on the pins two edges after cal_start and is read wait edges later
    first = termcal.edge_time(termcal.START_EDGE + 2 + termcal.WAIT_CYCLES) - termcal.READ_BEFORE
    assert times[0] == pytest.approx(first)


def test_times_follow_a_shorter_wait():
    times = termcal.decision_times(3)
    assert np.allclose(np.diff(times), 4 * termcal.CLOCK_PERIOD)
    assert times[0] == pytest.approx(termcal.edge_time(termcal.START_EDGE + 5) - termcal.READ_BEFORE)
    # the comparator decides on the rising edge one cycle before the read
    compared = termcal.compare_times(3)
    assert np.allclose(times - compared,
                       termcal.CLOCK_PERIOD - termcal.READ_BEFORE - termcal.CLOCK_EDGE / 2)
    assert termcal.decision_times(2)[-1] < termcal.decision_times(4)[-1]


def test_short_cmp_trace_fails():
    times = termcal.decision_times()
    t, v = trace([0.0] * 16, times)
    keep = t < times[-1] - 1e-9
    with pytest.raises(termcal.CalibrationError, match="ends"):
        termcal.read_decisions(t[keep], v[keep], VDD, times)


def test_garbled_cmp_trace_fails():
    times = termcal.decision_times()
    t, v = trace([0.0] * 8 + [0.35] + [VDD] * 7, times)
    with pytest.raises(termcal.CalibrationError, match="neither level"):
        termcal.read_decisions(t, v, VDD, times)
    t, v = trace([0.0] * 16, times)
    v[len(v) // 2] = np.nan
    with pytest.raises(termcal.CalibrationError, match="NaN"):
        termcal.read_decisions(t, v, VDD, times)
    with pytest.raises(termcal.CalibrationError, match="ragged"):
        termcal.read_decisions(t, v[:-1], VDD, times)


def test_search_takes_the_first_code_above_the_trip(tmp_path):
    decisions = [0] * 9 + [1] * 7
    result = termcal.search(decisions, tmp_path)
    assert result["trim"] == 9
    assert result["failed"] == 0
    assert result["signs"] == decisions
    assert result["ctle_g"] == 2


def test_search_on_an_early_crossing(tmp_path):
    decisions = [0] * 2 + [1] * 14
    result = termcal.search(decisions, tmp_path)
    assert (result["trim"], result["failed"], result["ctle_g"]) == (2, 0, 0)


def test_search_with_rext_open_fails(tmp_path):
    result = termcal.search([0] * 16, tmp_path)
    assert result["failed"] == 1
    assert result["trim"] == 7
    assert result["signs"] == [0] * 16


def test_search_with_rext_shorted_fails(tmp_path):
    result = termcal.search([1] * 16, tmp_path)
    assert result["failed"] == 1
    assert result["trim"] == 7
    assert result["signs"] == [1] * 16


def test_search_rejects_a_short_decision_list(tmp_path):
    with pytest.raises(termcal.CalibrationError):
        termcal.search([0] * 15, tmp_path)


def test_search_output_must_be_complete():
    with pytest.raises(termcal.CalibrationError):
        termcal.parse_search("trim = 7\nctle_g = 1\nfailed = 0\n")
    with pytest.raises(termcal.CalibrationError):
        termcal.parse_search("trim = x\nctle_g = 1\nfailed = 0\nsigns = " + "0" * 16 + "\n")
    with pytest.raises(termcal.CalibrationError):
        termcal.parse_search("trim = 7\nctle_g = 1\nfailed = 0\nsigns = 01x0\n")


def test_offset_copy_moves_only_the_input_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nnpa a b a a nmos_slvt l=21n nfin=2\n.ends\n"
                       ".subckt cal_cmp inp inn clk en cmp vdd vss\n"
                       "npa oa inp ps vdd pmos_slvt l=21n nfin=384 ; 384 fins\n"
                       "npb ob inn ps vdd pmos_slvt l=21n nfin=384\n.ends\n")
    path, name = termcal.offset_copy(netlist, tmp_path, -5.0)
    assert name == "cal_cmp_minus5"
    text = path.read_text().splitlines()
    assert text[0].startswith(".subckt cal_cmp_minus5 ")
    assert text[1] == "npa oa inp ps vdd pmos_slvt l=21n nfin=384 delvtrand=-0.005"
    assert text[2] == "npb ob inn ps vdd pmos_slvt l=21n nfin=384"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(termcal.CalibrationError):
        termcal.offset_copy(netlist, tmp_path, 5.0)


def test_comparator_names_differ_by_sign():
    assert termcal.comparator_name(0.0) == "nominal"
    assert termcal.comparator_name(5.0) == "plus5"
    assert termcal.comparator_name(-5.0) == "minus5"
    assert termcal.comparator_name(2.5) == "plus2p5"


def test_calibration_deck_shares_the_replica(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cal_cmp inp inn clk en cmp vdd vss\n"
                       "npa oa inp ps vdd pmos_lvt l=21n nfin=384\n.ends\n")
    corner = {"vdd": VDD}
    deck, stop = termcal.calibration_deck(corner, tmp_path / "header.spice", netlist, tmp_path,
                                          (0.0, 5.0, -5.0), 0.55, 7, wait=3)
    lines = deck.splitlines()
    comparators = [line for line in lines if line.startswith("xcmp_")]
    assert [line.split()[1:3] for line in comparators] == [["vtrip", "vrep"]] * 3
    assert [line.split()[-1] for line in comparators] == ["cal_cmp", "cal_cmp_plus5",
                                                          "cal_cmp_minus5"]
    assert sum(line.startswith(".ic v(xcmp_") for line in lines) == 3
    assert sum(line.startswith("xreplica ") for line in lines) == 1
    assert stop == pytest.approx(termcal.edge_time(termcal.read_edge(15, 3)) + 0.5e-9)
    assert "v(cmp_nominal) v(cmp_plus5) v(cmp_minus5)" in deck


def test_chord_resistance():
    assert term.chord((0.15, 3e-3), (-0.15, -3e-3)) == pytest.approx(50.0)
    assert term.chord((-0.15, -3e-3), (0.15, 3e-3)) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        term.chord((0.15, 3e-3), (-0.15, 3e-3))
    with pytest.raises(ValueError):
        term.chord((0.15, -3e-3), (-0.15, 3e-3))
