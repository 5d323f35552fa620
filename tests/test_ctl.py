import os
import re
import subprocess
import sys

import pytest

from denmur import ctl
from denmur.ctl import ROOT, BenchError, compile_bench, figure_value, measure
from denmur.pacing import parameter_defaults

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CHECK = re.compile(r"^ctl_tb: check (.+): (\d+) seen, (\d+) missed$")
RECOVERY_CHECKS = [
    "entry after PERSIST decisions", "no entry after PERSIST - 1 decisions",
    "no entry on alternating decisions", "entry on each decision alone", "inject in recovery",
    "exit after HOLD", "persistent decision returning in hold", "short decisions in recovery",
    "test mode in recovery", "reset in recovery", "injections against the reference after recovery",
    "recovering known", "entry after PERSIST decisions, product", "exit after HOLD, product",
    "short decisions in recovery, product", "persistent decision returning in hold, product",
    "injections against the reference after recovery, product", "mean interval after recovery",
]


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

    checks = {match[1]: (int(match[2]), int(match[3])) for match in map(CHECK.match, result.stdout.splitlines())
              if match}
    for name in RECOVERY_CHECKS:
        assert name in checks, name
        assert checks[name][0] > 0 and checks[name][1] == 0, (name, checks[name])
    assert "ctl_tb: product recovery: PERSIST 400, HOLD 2048" in result.stdout
    assert "ctl_tb: product recovery with a clipped tone: 2049 cycles" in result.stdout
    assert "ctl_tb: check mean interval after recovery: 1 seen, 0 missed" in result.stdout
    assert re.search(r"^reset_tb: lane 0: recovering on [1-9]\d* edges$", result.stdout, re.MULTILINE)


# D_COSIM WRAPPER
# The harness drives the wrapper's vectors and reads back the first count, PERSIST and HOLD
# from its outputs. iverilog's -P reaches only the top module, so the harness passes its own
# parameters on, where 0 keeps the product's value as it does in the wrapper.
WRAPPER_TB = """
module wrapper_tb #(parameter bit SHORT_COUNTS = 1'b0, parameter int FIRST_COUNT = 0, PERSIST = 0, HOLD = 0);
  logic clk = 1'b0, rst_n = 1'b1, test_mode = 1'b0;
  logic [3:0] sat = '0;
  logic [1:0] outputs;
  int cycles;

  fbctl_cosim #(.SHORT_COUNTS(SHORT_COUNTS), .FIRST_COUNT(FIRST_COUNT), .PERSIST(PERSIST), .HOLD(HOLD)) wrapper (
    .controls({sat, test_mode, rst_n, clk}), .outputs(outputs)
  );
  always #5 clk = ~clk;

  task automatic count_until(logic [1:0] mask, logic [1:0] level);
    cycles = 0;
    while ((outputs & mask) != level && cycles < 10000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    count_until(2'b01, 2'b01);
    $display("first %0d", cycles);
    for (int decision = 0; decision < 4; decision++) begin
      sat = 4'b1 << decision;
      count_until(2'b10, 2'b10);
      $display("persist %0d %0d", decision, cycles);
      sat = '0;
      count_until(2'b10, 2'b00);
      $display("hold %0d %0d", decision, cycles);
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("counts", [{}, {"FIRST_COUNT": 48}, {"SHORT_COUNTS": 1}])
@pytest.mark.parametrize("timing", [{}, {"PERSIST": 8}, {"HOLD": 16}, {"PERSIST": 8, "HOLD": 16}])
def test_cosim_wrapper(tmp_path, counts, timing):
    defaults = parameter_defaults(ROOT / "rtl/fbctl.sv", ["X1", "PERSIST", "HOLD"])
    harness = tmp_path / "wrapper_tb.sv"
    harness.write_text(WRAPPER_TB)
    binary = tmp_path / "wrapper_tb.vvp"
    overrides = [f"-Pwrapper_tb.{name}={value}" for name, value in {**counts, **timing}.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-s", "wrapper_tb", "-o", str(binary),
                    str(ROOT / "rtl/fbctl.sv"), str(ROOT / "rtl/fbctl_cosim.sv"), str(harness)], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout.splitlines()

    # The wrapper keeps fbctl's first count unless a bench sets one, and exits on the
    # clear cycle after HOLD.
    first = 3 if counts.get("SHORT_COUNTS") else counts.get("FIRST_COUNT", defaults["X1"])
    persist = timing.get("PERSIST", defaults["PERSIST"])
    hold = timing.get("HOLD", defaults["HOLD"])
    expected = [f"first {first}"]
    for decision in range(4):
        expected += [f"persist {decision} {persist}", f"hold {decision} {hold + 1}"]
    assert [line for line in lines if re.match(r"(first|persist|hold) ", line)] == expected
