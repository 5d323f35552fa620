import subprocess
from pathlib import Path

import pytest

from denmur.model import PHASE_AVERAGE_S
from denmur.pacing import parameter_defaults, parse_offsets, phase_spread

ROOT = Path(__file__).resolve().parents[1]
LIMIT_MV = 5.0


def worst_spread_mv(binary, tone_hz):
    path = ROOT / "build/model" / binary
    if not path.is_file():
        pytest.fail(f"{path} is not built (make build)")
    output = subprocess.run([str(path), "+mode=phase", f"+tone_hz={tone_hz}", f"+average_s={PHASE_AVERAGE_S}"],
                            check=True, capture_output=True, text=True, timeout=600).stdout
    return max(phase_spread(parse_offsets(output)).values()) * 1e3


def test_landed_pacing_fails_at_twice_its_rate():
    # 953 and 1033 cycles with a DSM input of 554/1024 give a mean rate of 16.06 Hz.
    assert worst_spread_mv("landed_tb", 32.12) > 10 * LIMIT_MV


def test_fixed_rate_fails_at_32_hz():
    assert worst_spread_mv("fixed_tb", 32.0) > 10 * LIMIT_MV


def test_model_testbench_paces_as_the_product():
    names = ["X1", "X2", "MEAN_COUNT", "SWING", "STEP"]
    assert parameter_defaults(ROOT / "bench/model/model_tb.sv", names) == parameter_defaults(ROOT / "rtl/fbctl.sv", names)
