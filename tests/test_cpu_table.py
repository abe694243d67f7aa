"""CPU time table of a sign-off's bench runs"""

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import cpu_table  # noqa: E402

README = "Title\n\n<!-- cpu table: begin -->\nstale\n<!-- cpu table: end -->\n\nAfter.\n"


def run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def signoff_folder(tmp_path):
    root = tmp_path / "signoff"
    spec = root / "mahsplitgate" / "spec"
    run(spec / "sweep" / "tt", "gain = 1\ncpu_s = 120.0\n")
    run(spec / "sweep" / "ss_hot", "cpu_s = 3.0\nmore output\ncpu_s = 300.0\n")
    run(spec / "idle" / "tt_sample_1", "cpu_s = 30\n")
    run(spec / "idle" / "tt_sample_2", "cpu_s = 90\n")
    run(spec / "stress" / "ff_cold_vdd_3.6", "cpu_s = 60\n")
    run(spec / "model" / "tt", "cpu_s = 600\n", log="command.log")
    run(root / "mahsplitgate" / "faults" / "swapped" / "run" / "spec" / "model" / "tt", "cpu_s = 6\n",
        log="command.log")
    run(root / "pa_output" / "spec" / "stage" / "ss_hot", "cpu_s = 240\n")
    return root


def test_sums_samples_and_takes_the_last_line(tmp_path):
    print("two samples add, and the last cpu_s of a log counts", flush=True)
    seconds = cpu_table.collect(signoff_folder(tmp_path))
    assert seconds[("idle", "tt")] == 120.0
    assert seconds[("sweep", "ss_hot")] == 300.0
    assert seconds[("stress", "ff_cold")] == 60.0
    assert seconds[("fault swapped (model)", "tt")] == 6.0
    assert sum(seconds.values()) == 120 + 300 + 120 + 60 + 600 + 6 + 240


def test_table_in_minutes_with_totals(tmp_path):
    print("the table gives minutes a bench and a corner, and the totals", flush=True)
    body = cpu_table.table(cpu_table.collect(signoff_folder(tmp_path)))
    lines = body.splitlines()
    assert "| sweep | 2.0 | 5.0 |  |  | 7.0 |" in lines
    assert "| idle | 2.0 |  |  |  | 2.0 |" in lines
    assert lines[-2].startswith("| fault swapped (model) | 0.1 |")
    assert lines[-1] == "| total | 14.1 | 9.0 | 0.0 | 1.0 | 24.1 |"


def test_writes_between_markers(tmp_path):
    print("the README keeps what lies outside its markers", flush=True)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert cpu_table.main([str(signoff_folder(tmp_path)), str(readme), "From a test run."]) == 0
    text = readme.read_text()
    assert "stale" not in text and text.startswith("Title") and text.endswith("After.\n")
    assert "From a test run." in text and "| total |" in text


@pytest.mark.parametrize("text", ["gain = 1\n", "cpu_s = fast\n"])
def test_missing_or_garbled_cpu_line_fails(tmp_path, text, capsys):
    print(f"a log with {text.strip()!r} must fail", flush=True)
    root = signoff_folder(tmp_path)
    (root / "mahsplitgate" / "spec" / "sweep" / "tt" / "run.log").write_text(text)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert cpu_table.main([str(root), str(readme), "caption"]) == 1
    assert "cpu_s" in capsys.readouterr().err
    assert readme.read_text() == README


def test_missing_configuration_fails(tmp_path):
    print("a sign-off folder without pa_output must fail", flush=True)
    root = signoff_folder(tmp_path)
    for path in sorted((root / "pa_output").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (root / "pa_output").rmdir()
    with pytest.raises(cpu_table.TableError, match="no such folder"):
        cpu_table.collect(root)
