import shutil
import subprocess
from pathlib import Path

import pytest
from test_model import PARAMETERS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is not installed")
    compiled = tmp_path_factory.mktemp("saturation") / "saturation.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl/afe_model.sv"),
                    str(ROOT / "tests/cases/model_saturation_tb.sv")], check=True)
    return compiled


def simulate(bench, **plusargs):
    arguments = [f"+{name}={value}" for name, value in {**PARAMETERS, **plusargs}.items()]
    return subprocess.run(["vvp", str(bench)] + arguments, capture_output=True, text=True, timeout=60)


def start_and_decisions(bench, **plusargs):
    result = simulate(bench, **plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines() if line.strip()}
    assert "start" in lines and "ph2" in lines, result.stdout + result.stderr
    outp, outn, vod, start_sat = lines["start"]
    sat, vb_a, vb_b = lines["ph2"]
    return {"outp": float(outp), "outn": float(outn), "vod": float(vod), "start_sat": start_sat,
            "sat": sat, "vb_a": float(vb_a), "vb_b": float(vb_b)}


def write_table(path, rows):
    path.write_text("".join(f"{shift:.6f} {n:.6f} {p:.6f}\n" for shift, n, p in rows))
    return path


# SATDET DECISIONS
# Without a table the common mode is 0, so a start offset of 0.4 V puts outp at
# +0.2 V and outn at -0.2 V from vcm. Cs and Cavg both start at the output they
# follow (side a at outn), so the first ph2 leaves vb_a = -0.2 V and vb_b = +0.2 V,
# and -0.4 V gives the mirror image. sat is {vbb low, vbb high, vba low, vba high}.
# With 0.165 V trips, +0.4 V sets vba low and vbb high (0110) and -0.4 V sets vba
# high and vbb low (1001). With 0.25 V trips nothing is set. The unequal cases set
# one trip at 0.15 V and the other three at 0.25 V, so exactly one bit is set and a
# swapped pair of trip plusargs or a swapped bit order shows as a different word.
EQUAL = {"trip_ah": 0.165, "trip_al": 0.165, "trip_bh": 0.165, "trip_bl": 0.165}
HIGH = {"trip_ah": 0.25, "trip_al": 0.25, "trip_bh": 0.25, "trip_bl": 0.25}
DECISIONS = [
    (0.4, EQUAL, "0110"),
    (-0.4, EQUAL, "1001"),
    (0.4, HIGH, "0000"),
    (-0.4, HIGH, "0000"),
    (0.4, {**HIGH, "trip_al": 0.15}, "0010"),
    (0.4, {**HIGH, "trip_bh": 0.15}, "0100"),
    (-0.4, {**HIGH, "trip_ah": 0.15}, "0001"),
    (-0.4, {**HIGH, "trip_bl": 0.15}, "1000"),
    (0.4, {**HIGH, "trip_ah": 0.15, "trip_bl": 0.15}, "0000"),
    (-0.4, {**HIGH, "trip_al": 0.15, "trip_bh": 0.15}, "0000"),
]


@pytest.mark.parametrize("offset, trips, expected", DECISIONS)
def test_satdet_decisions_after_first_ph2(bench, offset, trips, expected):
    state = start_and_decisions(bench, start_offset=offset, **trips)
    assert state["outn"] == pytest.approx(0.9 - offset / 2, rel=1e-9)
    assert state["vb_a"] == pytest.approx(-offset / 2, rel=1e-9)
    assert state["vb_b"] == pytest.approx(offset / 2, rel=1e-9)
    assert state["start_sat"] == "0000"
    assert state["sat"] == expected


# OUTPUT COMMON MODE
# ctotal = 10 pF and alpha = 0.8. cpin = 4 + 0.5 + 16 = 20.5 pF, so beta = 20.5 - 12.8
# = 7.7 pF and loop_scale = 1. A charge error s (as volts) on every gate node with no
# pin charge moves each pin by 2 cin s / beta = 16 s / 7.7, so every gate sits at
# s (1 + 12.8 / 7.7) = 205 s / 77 from its reference with the outputs at vcm. The
# settled levels are k (vcm - vref) = +0.06 V (NMOS) and -0.06 V (PMOS), so
# n0 = 205 s / 77 - 0.06 and p0 = 205 s / 77 + 0.06. An output common mode cm moves
# the gates by a cm with a = (1 + 8 * 0.8 * 2 / 7.7) / 10 = 20.5 / 77.
#
# The slope table runs from 0.5 V at shift -0.2 V to -0.5 V at -0.1 V (slope -10) on
# a 0.1 V grid from -0.5 to 0.5 V, flat outside but for its end points at +-0.55 V,
# so that a lookup past the ends reads the end value and not the last interval
# extended. With x0 the start shift (n0 or p0) and the root on the slope,
# cm = -1.5 - 10 (x0 + a cm), so cm = (-1.5 - 10 x0) / (1 + 205 / 77) = (-115.5 - 770 x0) / 282.
# NMOS slope, s = -0.05: n0 = -14.87 / 77 = -0.19312, cm = 33.2 / 282 = 0.117730,
# and the shift n0 + a cm = -0.16177 is on the slope.
# PMOS slope, s = -0.09: p0 = -13.83 / 77 = -0.17961, cm = 22.8 / 282 = 0.080851,
# and p0 + a cm = -0.15809 is on the slope.
# A start offset of 0.2 V adds +-0.1 V to either output and leaves vod at 0.2 V.
# s = +0.5 gives n0 = 1.2712 and n0 - 0.55 a = 1.125, past the table's end at 0.5 V,
# so cm = -0.55 V. s = -0.5 gives n0 = -1.3912 and n0 + 0.55 a = -1.245, so cm = +0.55 V.
SHIFTS = [round(-0.5 + 0.1 * point, 1) for point in range(11)]


def slope(shift):
    if shift in (SHIFTS[0], SHIFTS[-1]):
        return -1.1 * shift
    return min(0.5, max(-0.5, -1.5 - 10 * shift))


COMMON_MODES = [
    ("nmos slope", "n", -0.05, 0.2, 33.2 / 282),
    ("pmos slope", "p", -0.09, 0.2, 22.8 / 282),
    ("beyond high end", "n", 0.5, 0.0, -0.55),
    ("beyond low end", "n", -0.5, 0.0, 0.55),
    ("no table", None, -0.05, 0.2, 0.0),
]


@pytest.mark.parametrize("side, start_cm, offset, cm", [case[1:] for case in COMMON_MODES],
                         ids=[case[0] for case in COMMON_MODES])
def test_output_common_mode_from_table(bench, tmp_path, side, start_cm, offset, cm):
    plusargs = {"start_cm": start_cm, "start_offset": offset}
    if side:
        rows = [(shift, slope(shift) if side == "n" else 0.0, slope(shift) if side == "p" else 0.0)
                for shift in SHIFTS]
        plusargs["cm_table"] = write_table(tmp_path / "cm.txt", rows)
    state = start_and_decisions(bench, **plusargs)
    assert state["outp"] == pytest.approx(0.9 + cm + offset / 2, rel=1e-6)
    assert state["outn"] == pytest.approx(0.9 + cm - offset / 2, rel=1e-6)
    assert state["vod"] == pytest.approx(offset, rel=1e-9, abs=1e-12)
    assert (state["outp"] + state["outn"]) / 2 - 0.9 == pytest.approx(cm, rel=1e-6, abs=1e-12)


# TABLE ERRORS
def test_uneven_table_is_fatal(bench, tmp_path):
    table = write_table(tmp_path / "cm.txt", [(-0.2, 0.5, 0.0), (-0.1, -0.5, 0.0), (0.1, -0.5, 0.0)])
    result = simulate(bench, cm_table=table)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in output, output
    assert "not on a uniform grid" in output
    assert "start " not in output


def test_missing_table_is_fatal(bench, tmp_path):
    result = simulate(bench, cm_table=tmp_path / "absent.txt")
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in output, output
    assert "cannot open cm_table" in output
    assert "start " not in output
