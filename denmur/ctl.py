import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "ctl_tb": (["rtl/fbctl.sv", "rtl/afe_model.sv", "bench/ctl/ctl_tb.sv"], "failures"),
    "reset_tb": (["rtl/fbctl.sv", "bench/ctl/reset_tb.sv"], "unknown_outputs"),
}
# Both benches run for a fixed number of cycles and end in seconds. The guard only stops a
# hung simulator.
RUN_TIMEOUT = 600


class BenchError(Exception):
    pass


def compile_bench(folder, top, sources):
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.compile.log"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"{top} does not compile (see {log})")
    return binary


def run_bench(folder, top, binary, timeout=RUN_TIMEOUT):
    log = folder / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} exited with {result.returncode} (see {log})")
    if re.search(r"^(ERROR|FATAL|VVP error)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"{top} reported a simulator error (see {log})")
    return result.stdout


def figure_value(text, name):
    """The count on the bench's one line 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no {name} line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} {name} lines")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled {name} line: {lines[0]!r}")
    return int(match.group(1))


def run_one(folder, top, sources, name):
    text = run_bench(folder, top, compile_bench(folder, top, sources))
    try:
        value = figure_value(text, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from None
    notes = [line for line in text.splitlines() if line.strip() and not re.match(rf"\s*{name}\b", line)]
    return value, notes


def measure(folder, benches=None):
    benches = benches or BENCHES
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {top: pool.submit(run_one, folder, top, sources, name)
                for top, (sources, name) in benches.items()}
        results = {top: run.result() for top, run in runs.items()}

    # Each note carries its bench's name, so that no note reads as a figure line.
    figures = {}
    for top, (value, notes) in results.items():
        for line in notes:
            print(f"{top}: {line}")
        figures[benches[top][1]] = value
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctl")
    try:
        figures = measure(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"ctl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
