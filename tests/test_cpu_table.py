"""The CPU table of a whole sign-off run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import cpu_table  # noqa: E402


def log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_last_figure_of_each_corner(tmp_path):
    log(tmp_path, "loop", "tt", "loop: blocks\ncpu_minutes = 3.5\nlock_cycles = 10\ncpu_minutes = 41.25\n")
    log(tmp_path, "loop", "ss", "cpu_minutes = 20\n")
    log(tmp_path, "dco", "ff", "cpu_minutes = 9.0\n")
    found = cpu_table.minutes_by_bench(tmp_path, {"loop": 25, "dco": 4})
    assert found == {"loop": {"ss": 20.0, "tt": 41.25}, "dco": {"ff": 9.0}}


def test_shares_of_the_allowance(tmp_path):
    # 560 CPU-minutes on 8 cores: 22.4 is the 4 % share, 140 the 25 % share
    rows, total = cpu_table.table({"loop": {"tt": 50.0, "ss": 45.0, "ff": 44.0}, "dco": {"tt": 10.0, "ss": 13.0}},
                                  8, {"loop": 25, "dco": 4})
    lines = rows.splitlines()
    assert total == pytest.approx(162.0)
    assert "Share of 560" in lines[0]
    assert lines[2] == "| `loop` | 50.0 | 45.0 | 44.0 | 139.0 | 24.8 % | 25 % (within) | 85.8 % |"
    assert lines[3] == "| `dco` | 10.0 | 13.0 |  | 23.0 | 4.1 % | 4 % (over) | 14.2 % |"


def test_within_and_over_in_either_order():
    over_first, _ = cpu_table.table({"div": {"tt": 23.0}, "droop": {"tt": 22.0}}, 8, {"div": 4, "droop": 4})
    within_first, _ = cpu_table.table({"droop": {"tt": 22.0}, "div": {"tt": 23.0}}, 8, {"div": 4, "droop": 4})
    for rows in (over_first, within_first):
        assert "| `div` | 23.0 |" in rows and "4 % (over)" in [line for line in rows.splitlines() if "`div`" in line][0]
        assert "4 % (within)" in [line for line in rows.splitlines() if "`droop`" in line][0]


def test_a_bench_without_a_figure_fails(tmp_path):
    log(tmp_path, "loop", "tt", "loop: blocks\n")
    with pytest.raises(SystemExit):
        cpu_table.minutes_by_bench(tmp_path, {"loop": 25})


def test_a_garbled_or_missing_figure_fails(tmp_path):
    log(tmp_path, "loop", "tt", "cpu_minutes = 1.2.3\n")
    with pytest.raises(SystemExit):
        cpu_table.minutes_by_bench(tmp_path, {"loop": 25})
    with pytest.raises(SystemExit):
        cpu_table.minutes_by_bench(tmp_path, {"dco": 4})
    with pytest.raises(SystemExit):
        cpu_table.bench_minutes(tmp_path / "absent.log")
    log(tmp_path, "div", "tt", "cpu_minutes = 0\n")
    with pytest.raises(SystemExit):
        cpu_table.minutes_by_bench(tmp_path, {"div": 4})


def test_the_table_replaces_only_what_lies_between_the_markers(tmp_path):
    document = tmp_path / "cpu_time.md"
    document.write_text(f"# CPU time\n\n{cpu_table.BEGIN}\nold table\n{cpu_table.END}\n\nlater text\n")
    cpu_table.between_markers(document, cpu_table.BEGIN, cpu_table.END, "new table")
    assert document.read_text() == f"# CPU time\n\n{cpu_table.BEGIN}\nnew table\n{cpu_table.END}\n\nlater text\n"
    document.write_text("# CPU time\n")
    with pytest.raises(SystemExit):
        cpu_table.between_markers(document, cpu_table.BEGIN, cpu_table.END, "new table")
