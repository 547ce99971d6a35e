# Bench figures from written records
import numpy as np
import pytest

from prodaz import report
from prodaz.waves import WaveError, read_wrdata
from records import VDD, record, write_wrdata


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_flag_latency_and_false_flags(tmp_path, capsys):
    rails = [0.86, 0.86, 0.86, 0.82, 0.82, 0.82, 0.86, 0.86, 0.86]
    decs = [0, 0, 0, 1, 1, 1, 0, 0, 0]
    flags = [0, 0, 0, 0, 1, 1, 0, 0, 1]
    write_wrdata(tmp_path / "flag.txt", record(rails, [0] * 9, decs, flags))
    report.flag(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["latency_cycles"] == pytest.approx(1.875, abs=0.01)
    assert values["false_flags"] == 1


def test_flag_without_a_droop_fails(tmp_path):
    write_wrdata(tmp_path / "flag.txt", record([0.9] * 4, [0] * 4, [0] * 4, [0] * 4))
    with pytest.raises(WaveError, match="never stepped"):
        report.flag(tmp_path)


def test_flag_that_never_rises_fails(tmp_path):
    write_wrdata(tmp_path / "flag.txt", record([0.9, 0.8, 0.8, 0.8], [0] * 4, [0, 1, 1, 1], [0] * 4))
    with pytest.raises(WaveError, match="never rose"):
        report.flag(tmp_path)


def test_channel_counts_wrong_decisions(tmp_path, capsys):
    rails = [0.86, 0.82] * 12
    decs = [0, 1] * 12
    decs[5] = 0
    write_wrdata(tmp_path / "channel.txt", record(rails, [0] * 24, decs, [0] * 24))
    report.channel(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values == {"decisions": 24, "wrong_decisions": 1}


def test_channel_with_too_few_decisions_fails(tmp_path):
    write_wrdata(tmp_path / "channel.txt", record([0.86] * 5, [0] * 5, [0] * 5, [0] * 5))
    with pytest.raises(WaveError, match="only 5"):
        report.channel(tmp_path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "channel.txt"
    path.write_text("time v(a)\n0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(WaveError):
        read_wrdata(path)
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "missing.txt")


def test_startup_counts_from_reset_release(tmp_path, capsys):
    time = np.arange(0, 100e-9, 0.05e-9)
    rst_n = np.where(time > 20e-9, VDD, 0.0)
    above = {"time": time, "vdd": np.full(time.shape, VDD), "rst_n": rst_n, "flag": np.zeros(time.shape)}
    below = dict(above, flag=np.where(time > 53e-9, VDD, 0.0))
    write_wrdata(tmp_path / "startup_above.txt", above)
    write_wrdata(tmp_path / "startup_below.txt", below)
    report.startup(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["live_cycles"] == pytest.approx(3.3, abs=0.01)
    assert values["false_flags"] == 0


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert report.main(["flag"]) == 1
    assert report.main(["nothing"]) == 2
