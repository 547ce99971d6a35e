# Bench figures from written records
import numpy as np
import pytest

from prodaz import DIVIDER_RATIO, report, tap_voltage, threshold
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
    write_wrdata(tmp_path / "record.txt", record(rails, [0] * 9, decs, flags))
    report.flag(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["latency_cycles"] == pytest.approx(1.875, abs=0.01)
    assert values["false_flags"] == 1


def test_flag_without_a_droop_fails(tmp_path):
    write_wrdata(tmp_path / "record.txt", record([0.9] * 4, [0] * 4, [0] * 4, [0] * 4))
    with pytest.raises(WaveError, match="never stepped"):
        report.flag(tmp_path)


def test_flag_that_never_rises_fails(tmp_path):
    write_wrdata(tmp_path / "record.txt", record([0.9, 0.8, 0.8, 0.8], [0] * 4, [0, 1, 1, 1], [0] * 4))
    with pytest.raises(WaveError, match="never rose"):
        report.flag(tmp_path)


def test_channel_counts_wrong_decisions(tmp_path, capsys):
    rails = [0.86, 0.82] * 12
    decs = [0, 1] * 12
    decs[5] = 0
    write_wrdata(tmp_path / "record.txt", record(rails, [0] * 24, decs, [0] * 24))
    report.channel(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values == {"decisions": 24, "wrong_decisions": 1, "false_flags": 0}


def test_channel_with_too_few_decisions_fails(tmp_path):
    write_wrdata(tmp_path / "record.txt", record([0.86] * 5, [0] * 5, [0] * 5, [0] * 5))
    with pytest.raises(WaveError, match="only 5"):
        report.channel(tmp_path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(a)\n0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(WaveError):
        read_wrdata(path)
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "missing.txt")


def startup_record(flag_times):
    time = np.arange(0, 420e-9, 0.05e-9)
    rst_n = np.where(((time > 100e-9) & (time < 200e-9)) | (time > 350e-9), VDD, 0.0)
    flag = np.zeros(time.shape)
    for begin, end in flag_times:
        flag[(time > begin) & (time < end)] = VDD
    return {"time": time, "vdd": np.full(time.shape, VDD), "rst_n": rst_n, "flag": flag}


def test_startup_counts_from_the_second_release(tmp_path, capsys):
    write_wrdata(tmp_path / "startup.txt", startup_record([(383e-9, 420e-9)]))
    report.startup(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["live_cycles"] == pytest.approx(3.3, abs=0.01)
    assert values["false_flags"] == 0


def test_startup_false_flag_in_the_first_case(tmp_path, capsys):
    write_wrdata(tmp_path / "startup.txt", startup_record([(130e-9, 140e-9), (383e-9, 420e-9)]))
    report.startup(tmp_path)
    assert figures(capsys.readouterr().out)["false_flags"] == 1


def test_startup_without_the_second_release_fails(tmp_path):
    waves = startup_record([])
    waves["rst_n"] = np.where(waves["time"] > 100e-9, VDD, 0.0)
    write_wrdata(tmp_path / "startup.txt", waves)
    with pytest.raises(WaveError, match="releases"):
        report.startup(tmp_path)


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert report.main(["flag"]) == 1
    assert report.main(["nothing"]) == 2


def trip_record(shift_mv, residue=0.0, swap=False, stray=None, drop_mv=0.0):
    """Per code: two cycles parked above, a staircase of 16 levels 1 mV apart, two cycles at the threshold."""
    offsets = [0.03, 0.03] + [1e-3 * (step - 7.5) for step in range(16)] + [0.0, 0.0]
    rails, codes, decs, plates = [], [], [], []
    for code in range(16):
        limit = threshold(code)
        trip = limit + shift_mv.get(code, 0.0) * 1e-3
        below = [int(limit + offset < trip) for offset in offsets]
        if swap:
            below = [1 - bit for bit in below]
        if stray is not None and stray[0] == code:
            below[2 + stray[1]] = 1 - below[2 + stray[1]]
        rails += [limit + offset - drop_mv * 1e-3 for offset in offsets]
        codes += [code] * len(offsets)
        decs += below
        plates += [0.0] * (len(offsets) - 2) + [residue, residue]
    waves = record(rails, codes, decs, [0] * len(rails))
    index = np.clip(np.floor(waves["time"] / 10e-9 + 1e-9).astype(int) - 1, 0, len(rails) - 1)
    code_now = np.array(codes)[index]
    waves["vref"] = np.full(waves["time"].shape, 1.05)
    waves["bp"] = np.array([tap_voltage(code) for code in range(16)])[code_now] + np.array(plates)[index]
    waves["bn"] = DIVIDER_RATIO * waves["vmon"]
    return waves


def test_trips_worst_error_and_settling(tmp_path, capsys):
    write_wrdata(tmp_path / "record.txt", trip_record({5: 1.2, 9: -2.7}, residue=0.15e-3))
    report.trips(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["worst_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert values["settling_mv"] == pytest.approx(0.15, abs=1e-3)


def test_trips_worst_error_in_either_order(tmp_path, capsys):
    for shifts, worst in (({0: -4.2, 15: 2.2}, 4.0), ({0: 2.2, 15: -4.2}, 4.0)):
        write_wrdata(tmp_path / "record.txt", trip_record(shifts))
        report.trips(tmp_path)
        values = figures(capsys.readouterr().out)
        assert values["worst_error_mv"] == pytest.approx(worst, abs=1e-6)


def test_trips_hold_read_below_its_source(tmp_path, capsys):
    write_wrdata(tmp_path / "record.txt", trip_record({7: -2.1}, drop_mv=0.3))
    report.trips(tmp_path)
    out = capsys.readouterr().out
    assert "code 7: trip 0.97770 V" in out
    assert figures(out)["worst_error_mv"] == pytest.approx(2.3, abs=1e-6)


def test_trips_count_a_stray_decision_as_one_step(tmp_path, capsys):
    write_wrdata(tmp_path / "record.txt", trip_record({}, stray=(3, 2)))
    report.trips(tmp_path)
    out = capsys.readouterr().out
    assert "code 3: trip 0.89900 V" in out and "not monotonic" in out
    assert figures(out)["worst_error_mv"] == pytest.approx(1.0, abs=1e-6)


def test_trips_refuse_a_code_never_held_at_its_threshold(tmp_path):
    waves = trip_record({})
    waves["vmon"] = np.where(np.isclose(waves["vmon"], threshold(4)), threshold(4) + 0.03, waves["vmon"])
    write_wrdata(tmp_path / "record.txt", waves)
    with pytest.raises(WaveError, match="code 4: fewer than two"):
        report.trips(tmp_path)


def test_trips_refuse_swapped_decisions(tmp_path):
    write_wrdata(tmp_path / "record.txt", trip_record({}, swap=True))
    with pytest.raises(WaveError, match="DEC"):
        report.trips(tmp_path)


def test_trips_refuse_a_trip_outside_the_window(tmp_path):
    write_wrdata(tmp_path / "record.txt", trip_record({3: -9.0}))
    with pytest.raises(WaveError, match="code 3: DEC gives no trip"):
        report.trips(tmp_path)


def test_listing_marks_a_wrong_decision(tmp_path, capsys):
    from prodaz import listing
    write_wrdata(tmp_path / "record.txt", record([0.86, 0.82, 0.82], [0] * 3, [0, 0, 1], [0] * 3))
    assert listing.main([str(tmp_path / "record.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[-1] for line in lines[1:]] == ["ok", "WRONG", "ok"]
    (tmp_path / "bad.txt").write_text("nothing\n")
    assert listing.main([str(tmp_path / "bad.txt")]) == 1
