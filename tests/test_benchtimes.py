import os

from prodaz import benchtimes


def make_run(root, bench, corner, first, last):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", first), ("run.log", last)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_times_of_each_run_and_bench(tmp_path, capsys):
    make_run(tmp_path, "channel", "tt", 1000.0, 1180.0)
    make_run(tmp_path, "channel", "slow", 1000.0, 1060.0)
    make_run(tmp_path, "noise", "tt", 5000.0, 5002.0)
    rows = benchtimes.bench_times(tmp_path)
    assert ("channel", "tt", 180.0) in rows
    assert ("channel", "slow", 60.0) in rows
    assert benchtimes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "channel    all       4.00 CPU min" in out
    assert out.index("bench channel    all") < out.index("bench noise      all")


def test_missing_or_empty_folder_fails(tmp_path):
    assert benchtimes.main([str(tmp_path / "none")]) == 1
    (tmp_path / "spec").mkdir()
    assert benchtimes.main([str(tmp_path)]) == 1
