import numpy as np

from prodaz.corebench import PhaseBench


def bench_at(vdd):
    bench = PhaseBench.__new__(PhaseBench)
    bench.vdd = vdd
    bench.history = [None]
    bench.undecided = []
    return bench


def waves_with(level):
    return {"time": np.array([0.0, 10e-9]), "dec": np.array([level, level])}


def test_settled_levels_read_without_a_note(capsys):
    bench = bench_at(1.2)
    assert bench.logic(waves_with(1.15), 5e-9) == 1
    assert bench.logic(waves_with(0.02), 5e-9) == 0
    assert bench.undecided == []
    assert "note" not in capsys.readouterr().out


def test_a_moving_dec_is_read_at_half_supply_and_listed(capsys):
    bench = bench_at(1.08)
    assert bench.logic(waves_with(0.62), 8.625e-9) == 1
    assert bench.logic(waves_with(0.50), 8.625e-9) == 0
    assert [value for _, _, value in bench.undecided] == [0.62, 0.5]
    assert capsys.readouterr().out.count("read at half supply") == 2
