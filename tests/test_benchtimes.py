import os
import time

import pytest

from prodaz import benchtimes


def make_run(root, bench, corner, seconds):
    """A run folder whose deck is made now and whose log was last written seconds later."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    log = folder / "run.log"
    log.write_text("x\n")
    later = time.time() + seconds
    os.utime(log, (later, later))


def test_times_of_each_run_and_bench(tmp_path, capsys):
    make_run(tmp_path, "channel", "tt", 180.0)
    make_run(tmp_path, "channel", "slow", 60.0)
    make_run(tmp_path, "noise", "tt", 2.0)
    times = {(bench, corner): seconds for bench, corner, seconds in benchtimes.bench_times(tmp_path)}
    assert times[("channel", "tt")] == pytest.approx(180.0, abs=1.0)
    assert times[("channel", "slow")] == pytest.approx(60.0, abs=1.0)
    assert benchtimes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bench channel    all       4.0" in out
    assert out.index("bench channel    all") < out.index("bench noise      all")


def test_an_old_file_linked_in_does_not_stretch_the_run(tmp_path):
    make_run(tmp_path, "channel", "tt", 30.0)
    image = tmp_path / "spec" / "channel" / "tt" / "image.vvp"
    image.write_text("x\n")
    os.utime(image, (1000.0, 1000.0))
    assert benchtimes.bench_times(tmp_path)[0][2] == pytest.approx(30.0, abs=1.0)


def test_missing_or_empty_folder_fails(tmp_path):
    assert benchtimes.main([str(tmp_path / "none")]) == 1
    (tmp_path / "spec").mkdir()
    assert benchtimes.main([str(tmp_path)]) == 1
