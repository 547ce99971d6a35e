# Channel decisions and flags from waveforms
import numpy as np
import pytest

from prodaz import threshold
from prodaz.channel import cycles, false_flags, flag_latency, wrong_decisions
from prodaz.waves import WaveError

from records import VDD, STEP, record


def test_right_decisions_count_zero():
    rails = [0.90, 0.90, 0.86, 0.82, 0.82, 0.60]
    decs = [0, 0, 0, 1, 1, 1]
    counted, wrong = wrong_decisions(cycles(record(rails, [0] * 6, decs, [0] * 6)))
    assert wrong == []
    assert counted == 6


def test_a_swapped_decision_is_found():
    rails = [0.90, 0.90, 0.86, 0.82, 0.82, 0.60]
    decs = [0, 0, 1, 1, 1, 0]
    counted, wrong = wrong_decisions(cycles(record(rails, [0] * 6, decs, [0] * 6)))
    assert [cycle.index for cycle in wrong] == [2, 5]


def test_inverted_dec_is_all_wrong():
    rails = [0.90, 0.90, 0.82, 0.82]
    decs = [1, 1, 0, 0]
    counted, wrong = wrong_decisions(cycles(record(rails, [0] * 4, decs, [0] * 4)))
    assert len(wrong) == counted == 4


def test_blanked_cycle_after_a_code_change_is_not_counted():
    rails = [1.00, 1.00, 1.00, 1.00]
    codes = [0, 0, 15, 15]
    decs = [0, 0, 0, 1]
    counted, wrong = wrong_decisions(cycles(record(rails, codes, decs, [0] * 4)))
    assert counted == 3
    assert wrong == []


def test_test_mode_reads_the_pad_at_divided_scale():
    rails = [0.0, 0.0, 0.0]
    pad = [0.7875, 0.7875, 0.7175]
    decs = [0, 0, 1]
    counted, wrong = wrong_decisions(cycles(record(rails, [0] * 3, decs, [0] * 3, test=[1, 1, 1], pad=pad)))
    assert counted == 3 and wrong == []


def test_flag_must_clear_in_the_first_above_cycle():
    rails = [0.82, 0.82, 0.86, 0.86, 0.86]
    flags = [0, 1, 1, 1, 0]
    found = false_flags(cycles(record(rails, [0] * 5, [1, 1, 0, 0, 0], flags)))
    assert [cycle.index for cycle in found] == [2, 3]


def test_flag_cleared_on_time_is_not_false():
    rails = [0.82, 0.82, 0.86, 0.86, 0.82, 0.82]
    flags = [0, 1, 0, 0, 0, 1]
    assert false_flags(cycles(record(rails, [0] * 6, [1, 1, 0, 0, 1, 1], flags))) == []


def test_flag_clearing_late_after_a_mid_cycle_rise_is_false():
    rails = [0.82, 0.82, 0.82, 0.86, 0.86]
    waves = record(rails, [0] * 5, [1, 1, 1, 0, 0], [0, 1, 1, 1, 0])

    # Raise the rail 4 ns into cycle 2, so that cycle is not judged
    rising = (waves["time"] > 34e-9) & (waves["time"] < 40e-9)
    waves["vmon"] = np.where(rising, 0.86, waves["vmon"])
    found = false_flags(cycles(waves))
    assert [cycle.index for cycle in found] == [3]

    waves = record(rails, [0] * 5, [1, 1, 1, 0, 0], [0, 1, 1, 0, 0])
    waves["vmon"] = np.where(rising, 0.86, waves["vmon"])
    assert false_flags(cycles(waves)) == []


def test_flag_held_after_a_lowering_code_change_is_false():
    rails = [1.12] * 6
    codes = [15, 15, 0, 0, 0, 0]
    flags = [1, 1, 1, 1, 1, 0]
    found = false_flags(cycles(record(rails, codes, [1, 1, 0, 0, 0, 0], flags)))
    assert [cycle.index for cycle in found] == [2, 3, 4]

    flags = [1, 1, 1, 0, 0, 0]
    found = false_flags(cycles(record(rails, codes, [1, 1, 0, 0, 0, 0], flags)))
    assert [cycle.index for cycle in found] == [2]


def test_flag_kept_through_a_raise_of_code_is_not_false():
    rails = [0.80, 0.80, 0.96, 0.96, 0.96]
    codes = [0, 0, 5, 5, 5]
    decs = [1, 1, 0, 0, 0]
    assert false_flags(cycles(record(rails, codes, decs, [1, 1, 1, 0, 0]))) == []

    found = false_flags(cycles(record(rails, codes, decs, [1, 1, 1, 1, 0])))
    assert [cycle.index for cycle in found] == [3]


def test_flag_latency_in_cycles():
    time = np.arange(0, 100e-9, STEP)
    flag = np.where(time > 41.5e-9, VDD, 0.0)
    assert flag_latency(time, flag, VDD, 15.0e-9) == pytest.approx(2.65, abs=0.01)
    with pytest.raises(WaveError):
        flag_latency(time, flag, VDD, 50e-9)


def test_missing_node_fails():
    waves = record([0.9] * 4, [0] * 4, [0] * 4, [0] * 4)
    del waves["sel3"]
    with pytest.raises(WaveError, match="sel3"):
        cycles(waves)


def test_sel_not_one_hot_fails():
    waves = record([0.9] * 4, [0] * 4, [0] * 4, [0] * 4)
    waves["sel5"] = waves["sel0"].copy()
    with pytest.raises(WaveError, match="one-hot"):
        cycles(waves)


def test_undecided_dec_fails():
    waves = record([0.9] * 4, [0] * 4, [0] * 4, [0] * 4)
    waves["dec"] = np.full(waves["time"].shape, VDD / 2)
    with pytest.raises(WaveError, match="undecided"):
        cycles(waves)


def test_threshold_margin_skips_close_rails():
    rails = [0.90, 0.90, threshold(0) + 0.005, 0.90]
    counted, wrong = wrong_decisions(cycles(record(rails, [0] * 4, [0, 0, 1, 0], [0] * 4)))
    assert counted == 3 and wrong == []
