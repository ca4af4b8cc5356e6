"""Known-answer tests of doc/make_cpu_table.py."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import make_cpu_table as cpu  # noqa: E402


def run_folder(root, bench, name, start, end):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    for file, when in (("run.sp", start), ("run.log", end), ("post.log", end - 1)):
        (folder / file).write_text("x")
        os.utime(folder / file, (when, when))
    return folder


def test_minutes_of_each_run(tmp_path):
    run_folder(tmp_path, "null", "tt_sample_1", 1000, 1000 + 6 * 60)
    run_folder(tmp_path, "null", "tt_sample_2", 2000, 2000 + 9 * 60)
    run_folder(tmp_path, "regulation", "tt", 500, 500 + 30 * 60)
    table = cpu.bench_table(tmp_path / "spec")
    assert table["regulation"] == pytest.approx([30.0])
    assert sorted(table["null"]) == pytest.approx([6.0, 9.0])
    assert cpu.main([str(tmp_path), "--run", "test", "--write", str(tmp_path / "cpu.md")]) == 0
    text = (tmp_path / "cpu.md").read_text()
    assert "| null | 2 | 6.0 | 9.0 | 15.0 |" in text
    assert "| all | 3 | | | 45.0 |" in text


def test_end_is_the_last_file_whichever_it_is(tmp_path):
    folder = run_folder(tmp_path, "trim", "tt", 100, 100 + 60)
    os.utime(folder / "post.log", (100 + 180, 100 + 180))
    assert cpu.bench_table(tmp_path / "spec")["trim"] == pytest.approx([3.0])


def test_missing_or_empty_folders_fail(tmp_path):
    assert cpu.main([str(tmp_path / "absent"), "--run", "test", "--write", str(tmp_path / "cpu.md")]) == 1
    (tmp_path / "spec" / "null" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "null" / "tt" / "run.log").write_text("x")
    assert cpu.main([str(tmp_path), "--run", "test", "--write", str(tmp_path / "cpu.md")]) == 1
    (tmp_path / "spec" / "empty").mkdir()
    with pytest.raises(ValueError):
        cpu.bench_table(tmp_path / "spec")
