import os
import re
import subprocess
import sys

import pytest

from denmur import ctl
from denmur.ctl import ROOT, BenchError, compile_bench, figure_value, measure

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def stub(folder, top, body):
    source = folder / f"{top}.sv"
    source.write_text(f"module {top};\n  initial begin\n{body}\n  end\nendmodule\n")
    return source


def stub_benches(monkeypatch, folder, body):
    monkeypatch.setattr(ctl, "BENCHES", {"stub_tb": ([str(stub(folder, "stub_tb", body))], "failures")})


# FIGURE LINES
def test_figure_line_among_free_text():
    text = "check interval after reset: 512 seen, 0 missed\nfailures = 3\n$finish called at 5 (1ps)\n"
    assert figure_value(text, "failures") == 3


@pytest.mark.parametrize("line", ["failures = 3.5", "failures = x", "failures = -1", "failures=3",
                                  "failures = 3 4", "failures =", "failures: 0"])
def test_garbled_line(line):
    with pytest.raises(BenchError, match="garbled"):
        figure_value(f"cycles run: 100\n{line}\n", "failures")


def test_missing_line():
    with pytest.raises(BenchError, match="no failures line"):
        figure_value("cycles run: 100\nunknown_outputs = 0\n", "failures")


def test_repeated_line():
    with pytest.raises(BenchError, match="2 failures lines"):
        figure_value("failures = 0\nfailures = 0\n", "failures")


# COMMAND
def test_compile_failure(tmp_path):
    source = stub(tmp_path, "broken_tb", "    $display(\"failures = 0\")\n    undeclared = 1;")
    with pytest.raises(BenchError, match="does not compile"):
        compile_bench(tmp_path, "broken_tb", [str(source)])


def test_failing_run(tmp_path, monkeypatch):
    stub_benches(monkeypatch, tmp_path, '    $display("failures = 0");\n    $fatal(1, "stop");')
    with pytest.raises(BenchError, match="exited with"):
        measure(tmp_path / "run")


@pytest.mark.parametrize("body", ['    $display("cycles run: 5");', '    $display("failures = many");'])
def test_command_exits_without_figure(tmp_path, monkeypatch, capsys, body):
    stub_benches(monkeypatch, tmp_path, body)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        ctl.main()
    assert stop.value.code != 0
    assert "failures =" not in capsys.readouterr().out


def test_command_passes_failures_through(tmp_path, monkeypatch, capsys):
    stub_benches(monkeypatch, tmp_path, '    $display("MISS one");\n    $display("failures = 2");')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    ctl.main()
    output = capsys.readouterr().out
    assert output.splitlines()[-1] == "failures = 2"
    assert "stub_tb: MISS one" in output


# REAL BENCHES
def test_real_benches(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "denmur.ctl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = dict(match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match)
    assert figures == {"failures": "0", "unknown_outputs": "0"}
    assert "ctl_tb: check mean interval after reset: 1 seen, 0 missed" in result.stdout
