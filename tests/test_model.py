import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from denmur.model import compose, hp_corner, settle_time
from denmur.pacing import co_prime, lock_distance, parameter_defaults, parse_offsets, phase_spread, screen
from denmur.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


# UPDATE RULE
# Cin 8 pF, Cf 1 pF, 1 pF on each gate, Cc_eff 10 fF, k 0.2, vcm 0.9 V, vrefn 0.6 V, vrefp 1.2 V,
# gain 8, pins without bias current, test mode, 100 mV start offset. The start puts
# 50 fC on an and ap and -50 fC on bn and bp, every gate node at its reference, and
# vb_a = outn - vcm = -50 mV.
#
# Cycle 1, ph2: Cs (50 fF at -50 mV) shares with Cavg at -50 mV, no change. Each Cc
# brings Cc_eff (top - vgate + k (vcm - vref)): an 10 fF (-0.05 + 0.06) = 0.1 fC,
# ap 10 fF (-0.05 - 0.06) = -1.1 fC, and the mirror image on side b. Side a holds
# (50.1 + 48.9) / 2 = 49.5 fC and side b -49.5 fC, so vod = 99 fC / 1 pF = 99 mV.
# Cycle 1, ph1: the returning Cc of an and ap bring opposite charges and add their
# 20 fF, so vb_a = 400 (-50 mV) / 420 = -1/21 V.
# Cycle 2, ph2: an gets 10 fF (-0.047619 - 0.00006 + 0.06) = 0.12321 fC and ap
# 10 fF (-0.047619 + 0.00006 - 0.06) = -1.07559 fC, with gates at +-60 uV after
# cycle 1. Side a holds 49.02381 fC, so vod = 98.04762 mV.
# Cycle 2, ph1: ph2 left vb_a at (400 (-1/21) + 50 (-0.0495)) / 450 = -47.8280 mV,
# and the returning Cc make it 400/420 of that, -45.5505 mV.
HAND_WORKED = [(0.099, -1 / 21), (0.0980476190, -0.0455505165)]
PARAMETERS = {
    "cin": 8e-12, "cf": 1e-12, "cgate": 1e-12, "cs": 50e-15, "cavg": 400e-15,
    "cc_eff_n": 10e-15, "cc_eff_p": 10e-15, "k_n": 0.2, "k_p": 0.2, "gain": 8,
    "vcm": 0.9, "vrefn": 0.6, "vrefp": 1.2, "rpin": 1e30, "window": 1,
    "leak_an": 0, "leak_ap": 0, "leak_bn": 0, "leak_bp": 0,
}


@pytest.fixture(scope="module")
def two_cycles(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "two.vvp"), str(ROOT / "rtl/afe_model.sv"),
                    str(ROOT / "tests/cases/model_two_cycles_tb.sv")], check=True)
    arguments = [f"+{name}={value}" for name, value in PARAMETERS.items()]
    output = subprocess.run(["vvp", str(folder / "two.vvp")] + arguments, check=True, capture_output=True,
                            text=True).stdout
    return [[float(word) for word in line.split()[1:]] for line in output.splitlines() if line.startswith("cycle")]


def test_update_rule_matches_hand_worked_cycles(two_cycles):
    assert len(two_cycles) == 2
    for (vod, vb_a, vb_b), (expected_vod, expected_vb) in zip(two_cycles, HAND_WORKED):
        assert vod == pytest.approx(expected_vod, rel=1e-7)
        assert vb_a == pytest.approx(expected_vb, rel=1e-7)
        assert vb_b == pytest.approx(-expected_vb, rel=1e-7)


# PACING SCREEN
def test_screen_flags_120_hz_for_809_1193():
    flagged = screen(809, 1193)
    near = [(frequency, distance) for frequency, distance in flagged if abs(frequency - 120) < 1]
    assert near, flagged[:10]
    assert near[0][1] == pytest.approx(lock_distance(near[0][0], 809, 1193))
    assert lock_distance(120, 809, 1193) < 0.08


def test_screen_leaves_a_tone_between_locks():
    assert all(abs(frequency - 100) > 1 for frequency, _ in screen(809, 1193))
    assert lock_distance(100, 809, 1193) > 0.08


def test_screen_rejects_counts_out_of_order():
    with pytest.raises(ValueError):
        screen(1193, 809)


def test_co_prime():
    assert co_prime(761, 1279)
    assert not co_prime(800, 1200)


# PHASE OFFSET
def offset_text(values):
    return "\n".join(f"offset {state} {phase} {value:.9e}" for (state, phase), value in values.items())


def test_phase_spread_per_state():
    values = {(0, 0): 1e-3, (0, 1): -2e-3, (1, 0): 4e-3, (1, 1): 3e-3}
    spread = phase_spread(parse_offsets(offset_text(values)))
    assert spread[0] == pytest.approx(3e-3)
    assert spread[1] == pytest.approx(1e-3)


def test_phase_spread_in_either_order():
    values = {(0, 0): -2e-3, (0, 1): 1e-3, (1, 0): 3e-3, (1, 1): 4e-3}
    reordered = dict(reversed(list(values.items())))
    assert phase_spread(parse_offsets(offset_text(reordered))) == phase_spread(parse_offsets(offset_text(values)))


def test_phase_spread_needs_every_phase():
    with pytest.raises(MeasurementError):
        phase_spread(parse_offsets(offset_text({(0, 0): 1e-3, (0, 1): 2e-3, (1, 0): 3e-3})))


@pytest.mark.parametrize("text", ["", "offset 0 0", "offset 0 0 nan", "offset 0 zero 1e-3"])
def test_offsets_garbled(text):
    with pytest.raises(MeasurementError):
        parse_offsets(text)


# HIGH-PASS CORNER AND SETTLING
def hp_text(corner_hz, period_s, leakage=0.004):
    decay = math.exp(-2 * math.pi * corner_hz * period_s)
    lines = []
    for period, factor in ((0, 1.0), (1, decay)):
        lines.append(f"hp 0 0 {period} {0.1 * factor + leakage:.9e}")
        lines.append(f"hp 0 1 {period} {-0.1 * factor + leakage:.9e}")
    return "\n".join(lines)


def test_hp_corner_known_decay():
    assert hp_corner(hp_text(0.03, 8.0), 8.0)[0] == pytest.approx(0.03, rel=1e-6)


def test_hp_corner_is_not_read_from_a_doubled_period():
    assert hp_corner(hp_text(0.03, 8.0), 16.0)[0] == pytest.approx(0.015, rel=1e-6)


def test_hp_corner_rejects_growth_and_gaps():
    growing = hp_text(0.03, 8.0).replace("hp 0 0 1", "hp 0 0 9").replace("hp 0 1 1", "hp 0 1 9")
    with pytest.raises(MeasurementError):
        hp_corner(growing, 8.0)
    with pytest.raises(MeasurementError):
        hp_corner("", 8.0)


def test_settle_time():
    time = np.arange(0, 0.1, 1 / 16e3)
    signal = 0.1 * np.exp(-time / 0.0075)
    assert settle_time(time, signal, 0.0, 0.01) == pytest.approx(0.0075 * math.log(10), abs=1 / 16e3)
    with pytest.raises(MeasurementError):
        settle_time(time, 0.1 + 0 * time, 0.0, 0.01)


# DECKS
def test_compose_drops_leaf_cells_and_keeps_the_title(tmp_path):
    deck = compose(ROOT / "bench/testmode.sp", "* header\n.temp 27\n", "* cells\n", temp=70)
    lines = deck.splitlines()
    assert lines[0].startswith("Denmur test mode")
    assert ".temp 70" in lines and ".temp 27" not in lines
    assert not any(line.startswith(".include") and "ota.spice" in line for line in lines)
    assert any(line.startswith(".subckt afe_core") for line in lines)
    assert "$ROOT" not in deck


def test_compose_needs_a_temperature_to_replace():
    with pytest.raises(MeasurementError):
        compose(ROOT / "bench/testmode.sp", "* header\n", "* cells\n", temp=70)


def test_parameter_defaults_need_every_name(tmp_path):
    source = tmp_path / "pacing.sv"
    source.write_text("module m #(\n  parameter int X1 = 761,\n  parameter int X2 = 1279\n);\nendmodule\n")
    assert parameter_defaults(source, ["X1", "X2"]) == {"X1": 761, "X2": 1279}
    with pytest.raises(MeasurementError):
        parameter_defaults(source, ["X1", "SWING"])


# SATURATION FIGURES
from denmur.model import (common_mode_range, cm_table, exit_times, lane_results, recovering_cycles,  # noqa: E402
                          satdet_figures, tone_cycles)


def cm_text(shifts, n, p):
    return "".join(f"cm {shift:g} {a:g} {b:g}\n" for shift, a, b in zip(shifts, n, p))


def test_cm_table_and_range():
    shifts = np.linspace(-0.5, 0.5, 41)
    n = np.where(shifts < -0.3, 0.9, -0.005)
    p = np.where(shifts > 0.25, -0.9, -0.005)
    rows = cm_table("noise line\n" + cm_text(shifts, n, p))
    assert len(rows) == 41
    low, high = common_mode_range(rows)
    assert low == pytest.approx(-0.325)
    assert high == pytest.approx(0.275)


def test_cm_table_refuses_an_uneven_grid():
    with pytest.raises(MeasurementError, match="uniform"):
        cm_table(cm_text([-0.1, 0.0, 0.2], [0, 0, 0], [0, 0, 0]))


def test_cm_table_refuses_garbled_lines():
    with pytest.raises(MeasurementError, match="garbled"):
        cm_table(cm_text([-0.1, 0.0], [0, 0], [0, 0]) + "cm 0.1 x 0\n")
    with pytest.raises(MeasurementError, match="fewer than three"):
        cm_table(cm_text([-0.1, 0.0], [0, 0], [0, 0]))


def test_cm_range_needs_an_edge():
    shifts = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(MeasurementError, match="never leaves"):
        common_mode_range(cm_table(cm_text(shifts, np.zeros(41), np.zeros(41))))


def test_satdet_trip_signs():
    figures = {"trip_ah_up_mv": 170, "trip_al_down_mv": -160, "trip_bh_up_mv": 168, "trip_bl_down_mv": -162,
               "input_ff": 3.0}
    parameters = satdet_figures(figures)
    assert parameters["trip_al"] == pytest.approx(0.160)
    assert parameters["trip_ah"] == pytest.approx(0.170)
    assert parameters["satdet_ff"] == 3.0
    with pytest.raises(MeasurementError, match="wrong side"):
        satdet_figures({**figures, "trip_al_down_mv": 160})
    with pytest.raises(MeasurementError, match="input_ff"):
        satdet_figures({name: value for name, value in figures.items() if name != "input_ff"})


def test_lane_results():
    text = "period 128000\nrecovery 0 0 0 0 0\nrecovery 1 5.3e-02 1 2204 0\nrecovery 2 2.0e+01 0 0 0\n"
    results = lane_results(text, "recovery", range(3))
    assert results[1] == (0.053, 1, 2204, 0.0)
    with pytest.raises(MeasurementError, match="no lane"):
        lane_results(text, "recovery", range(4))
    with pytest.raises(MeasurementError, match="garbled"):
        lane_results(text + "recovery 3 1.0\n", "recovery", range(3))


def test_tones_and_phase_counts():
    text = "tone 0 20.000 500.0 0 0\ntone 1 50.000 500.0 1 12\ntone 2 1000.000 500.0 0 0\ntone 3 200.000 250.0 0 0\n"
    tones = tone_cycles(text)
    assert tones[(50.0, 500.0)] == (1, 12)
    with pytest.raises(MeasurementError, match="3 tones"):
        tone_cycles("\n".join(text.splitlines()[:3]))
    assert recovering_cycles("recovering 0 0 0\nrecovering 0 1 7\nrecovering 1 0 2\n") == 9
    with pytest.raises(MeasurementError, match="no recovering"):
        recovering_cycles("offset 0 0 1e-3\n")


EXIT_TEXT = ("period 128000\nexit 0 100.000 6.25e-03 1.84e-01 1 0\nexit 1 200.000 6.25e-03 2.0 1 1\n"
             "exit 2 300.000 6.25e-03 1.79e-01 2 0\n")


def test_exit_times():
    exits = exit_times(EXIT_TEXT)
    assert exits[100.0] == (0.00625, 0.184, 1, False)
    assert exits[200.0] == (0.00625, 2.0, 1, True)
    assert exits[300.0][2] == 2


def test_exit_times_refuses_short_and_garbled_runs():
    with pytest.raises(MeasurementError, match="2 tones"):
        exit_times("\n".join(EXIT_TEXT.splitlines()[:3]))
    with pytest.raises(MeasurementError, match="garbled"):
        exit_times(EXIT_TEXT + "exit 3 400.000 6.25e-03 1.0 1\n")
    with pytest.raises(MeasurementError, match="garbled"):
        exit_times(EXIT_TEXT.replace("1.84e-01 1 0", "1.84e-01 x 0"))


def test_exit_times_needs_an_entry():
    with pytest.raises(MeasurementError, match="200 Hz exit lane never entered"):
        exit_times(EXIT_TEXT.replace("2.0 1 1", "0.0 0 0"))
