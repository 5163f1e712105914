import pytest

import logic

BENCH_LOG = """conversion 181: decisions 010101 give code 3, not 4
worst rebuilt input error 125.012 mV over 192 conversions
failures = 12
"""
RESET_LOG = "clock 1 in reset: code x11\nunknown_outputs = 1\n"

COMPILER = """#!/bin/sh
while [ $# -gt 0 ]; do
  if [ "$1" = "-o" ]; then : > "$2"; fi
  shift
done
"""
FAILING_COMPILER = "#!/bin/sh\necho 'syntax error' >&2\nexit 1\n"
SIMULATOR = '#!/bin/sh\ncat "$LOGIC_CASES/$(basename "$2" .vvp).txt"\n'


def test_counts_are_read():
    assert logic.figure(BENCH_LOG, "failures") == 12
    assert logic.figure(RESET_LOG, "unknown_outputs") == 1
    assert logic.figure("unknown_outputs = 4\nfailures = 0\n", "failures") == 0
    assert logic.figure("failures = 0\nunknown_outputs = 4\n", "unknown_outputs") == 4


def test_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("worst rebuilt input error 0.257 mV over 192 conversions\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("unknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("text", ["failures = \n", "failures = three\n", "failures = -1\n",
                                  "failures = 2.5\n", "failures = 3 4\n", "failures = 1\nfailures = 1\n"])
def test_garbled_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


def fake_tools(tmp_path, monkeypatch, compiler=COMPILER):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("iverilog", compiler), ("vvp", SIMULATOR)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    for _, _, sources in logic.BENCHES:
        for source in sources:
            (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / source).write_text("")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("LOGIC_CASES", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def test_both_figures_printed(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch)
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG)
    (tmp_path / "logic_reset_tb.txt").write_text(RESET_LOG)
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 12", "unknown_outputs = 1"]
    assert "logic_tb: conversion 181: decisions 010101 give code 3, not 4" in lines


def test_garbled_bench_output_fails(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch)
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG.replace("failures = 12", "failures = 1 2"))
    (tmp_path / "logic_reset_tb.txt").write_text(RESET_LOG)
    assert logic.main() == 1
    assert "= " not in capsys.readouterr().out


def test_missing_reset_figure_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch)
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG)
    (tmp_path / "logic_reset_tb.txt").write_text("clock 1 in reset: code x11\n")
    assert logic.main() == 1


def test_crashed_run_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch)
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG)
    assert logic.main() == 1


def test_failed_compile_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, compiler=FAILING_COMPILER)
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG)
    (tmp_path / "logic_reset_tb.txt").write_text(RESET_LOG)
    assert logic.main() == 1


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1


def test_missing_model_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch)
    (tmp_path / "model" / "stage_model.sv").unlink()
    (tmp_path / "logic_tb.txt").write_text(BENCH_LOG)
    (tmp_path / "logic_reset_tb.txt").write_text(RESET_LOG)
    assert logic.main() == 1
