import os

import pytest

from scripts import load as load_script


def load():
    return load_script("benches/run_times.py")


def touch(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (moment, moment))


def test_run_is_first_to_last_file(tmp_path):
    touch(tmp_path / "tt" / "run.sp", 1000.0)
    touch(tmp_path / "tt" / "deep" / "wave.txt", 1250.0)
    touch(tmp_path / "tt" / "post.log", 1100.0)
    assert load().run_seconds(tmp_path / "tt") == pytest.approx(250.0)


def test_table_sorts_by_total_and_counts_runs(tmp_path, capsys, monkeypatch):
    for corner, seconds in (("tt", 30.0), ("ff_hot", 90.0)):
        touch(tmp_path / "short" / corner / "a", 0.0)
        touch(tmp_path / "short" / corner / "b", seconds)
    touch(tmp_path / "long" / "tt" / "a", 0.0)
    touch(tmp_path / "long" / "tt" / "b", 500.0)
    monkeypatch.setattr("sys.argv", ["run_times.py", str(tmp_path)])
    assert load().main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["long", "1", "500", "500"]
    assert lines[2].split() == ["short", "2", "90", "120"]


def test_folder_with_one_file_fails(tmp_path):
    touch(tmp_path / "tt" / "only", 0.0)
    with pytest.raises(ValueError, match="fewer than two files"):
        load().run_seconds(tmp_path / "tt")


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_times.py", str(tmp_path / "nothing")])
    assert load().main() == 1
