import math

import numpy as np
import pytest

from denmur.powerup import COLUMNS, figures, measure, settle_time
from denmur.waves import MeasurementError

VCM = 0.9
VREFN = 0.8
VREFP = 1.05


def power_up(taus=None, stop=0.15, step=10e-6):
    """Gates decaying to their references from 0.3 V below, outputs from 0.5 V above vcm."""
    taus = {"an": 0.02, "ap": 0.02, "bn": 0.02, "bp": 0.02, **(taus or {})}
    time = np.arange(0, stop + step / 2, step)
    table = {"time": time, "vrefn": np.full_like(time, VREFN), "vrefp": np.full_like(time, VREFP), "vcm": np.full_like(time, VCM)}
    for gate, tau in taus.items():
        reference = VREFN if gate.endswith("n") else VREFP
        table[gate] = reference - 0.3 * np.exp(-time / tau)
    table["outp"] = VCM + 0.002 + 0.5 * np.exp(-time / 0.01)
    table["outn"] = VCM - 0.002 + 0.5 * np.exp(-time / 0.01)
    table["inp"] = table["inn"] = np.full_like(time, 0.6)
    return table


def gate_drift_mv(tau, stop=0.15, span=5e-3):
    """Change of the mean of -0.3 exp(-t / tau) from the second last span to the last."""
    def mean(start):
        return -0.3 * tau * (math.exp(-start / tau) - math.exp(-(start + span) / tau)) / span
    return 1e3 * (mean(stop - span) - mean(stop - 2 * span))


def gate_settling_ms(tau, stop=0.15, span=5e-3):
    """Where 0.3 exp(-t / tau) comes within 10 mV of its mean over the last span."""
    remaining = 0.3 * tau * (math.exp(-(stop - span) / tau) - math.exp(-stop / tau)) / span
    return 1e3 * tau * math.log(0.3 / (0.01 + remaining))


def write(folder, table):
    rows = np.column_stack([table[name] for name in COLUMNS])
    np.savetxt(folder / "powerup.txt", rows, header=" ".join(COLUMNS), comments="")


def test_known_gate_settling():
    result = figures(power_up())
    for gate in ("an", "ap", "bn", "bp"):
        assert result[f"{gate}_settle_ms"] == pytest.approx(gate_settling_ms(0.02), rel=1e-3)
    assert gate_settling_ms(0.02) == pytest.approx(20 * math.log(30), rel=0.01)
    assert result["an_from_ref_mv"] == pytest.approx(-0.2, abs=0.05)


def test_factor_of_two_is_seen():
    fast = figures(power_up({name: 0.01 for name in ("an", "ap", "bn", "bp")}))
    slow = figures(power_up({name: 0.02 for name in ("an", "ap", "bn", "bp")}))
    assert slow["gate_settle_ms"] / fast["gate_settle_ms"] == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("slow", ["an", "bp"])
def test_latest_gate_in_both_orders(slow):
    result = figures(power_up({slow: 0.025}))
    assert result["gate_drift_mv"] == pytest.approx(gate_drift_mv(0.025), rel=1e-3)
    assert gate_drift_mv(0.025) > 2 * gate_drift_mv(0.02) > 0
    assert result["gate_settle_ms"] == pytest.approx(gate_settling_ms(0.025), rel=1e-3)
    assert result["gate_settle_ms"] == result[f"{slow}_settle_ms"]
    others = [gate for gate in ("an", "ap", "bn", "bp") if gate != slow]
    assert all(result[f"{gate}_settle_ms"] == pytest.approx(gate_settling_ms(0.02), rel=1e-3) for gate in others)


def test_known_output_settling():
    result = figures(power_up())
    # 0.5 exp(-t / 10 ms) + 2 mV falls to 150 mV at 10 ms ln(0.5 / 0.148)
    assert result["output_settle_ms"] == pytest.approx(10 * math.log(0.5 / 0.148), rel=0.01)
    assert result["vod_end_mv"] == pytest.approx(4, rel=0.01)
    assert result["vocm_end_mv"] == pytest.approx(0, abs=0.01)
    assert result["pin_end_mv"] == pytest.approx(-300, rel=1e-3)


@pytest.mark.parametrize("side", ["outp", "outn"])
def test_output_leaving_late(side):
    table = power_up()
    late = (table["time"] > 0.09) & (table["time"] < 0.095)
    table[side][late] = VCM - 0.2
    assert figures(table)["output_settle_ms"] == pytest.approx(95, abs=0.02)


def test_kick_on_vcm_is_no_output_excursion():
    table = power_up()
    table["vcm"][10000] += 0.3
    table["vcm"][10001] -= 0.1
    assert figures(table)["output_settle_ms"] == pytest.approx(10 * math.log(0.5 / 0.148), rel=0.01)


def test_swapped_outputs_change_sign():
    table = power_up()
    table["outp"], table["outn"] = table["outn"], table["outp"]
    assert figures(table)["vod_end_mv"] == pytest.approx(-4, rel=0.01)


def test_falling_gate_drift_keeps_its_sign():
    table = power_up({"ap": 0.025})
    table["ap"] = 2 * VREFP - table["ap"]
    assert figures(table)["gate_drift_mv"] == pytest.approx(-gate_drift_mv(0.025), rel=1e-3)


def test_gate_still_moving_fails():
    with pytest.raises(MeasurementError, match="ap still moves"):
        figures(power_up({"ap": 0.2}))


def test_output_ending_outside_fails():
    table = power_up()
    table["outn"] = table["outn"] - 0.3
    with pytest.raises(MeasurementError, match="an output is still outside"):
        figures(table)


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="too short"):
        figures(power_up(stop=0.015))


def test_repeated_time_stamp_is_accepted():
    # Two rows of a run can share one printed time stamp at a breakpoint
    table = power_up()
    table["time"][5001] = table["time"][5000]
    assert figures(table)["gate_settle_ms"] == pytest.approx(gate_settling_ms(0.02), rel=1e-3)


def test_time_going_backward_fails():
    table = power_up()
    table["time"][5001] = table["time"][4999]
    with pytest.raises(MeasurementError, match="backward"):
        figures(table)


def test_interpolated_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 40.0])
    error = np.array([0.3, 0.2, 0.0, 0.0, 0.0])
    assert settle_time(time, error, 0.1, "node", span=5) == pytest.approx(1.5)


def test_whole_file(tmp_path):
    write(tmp_path, power_up({"bn": 0.025}))
    result = measure(tmp_path)
    assert result["gate_settle_ms"] == pytest.approx(gate_settling_ms(0.025), rel=1e-3)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "powerup.txt").write_text(" ".join(COLUMNS) + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n0 0.9 0.9\n")
    with pytest.raises(MeasurementError, match="values for"):
        measure(tmp_path)


def test_missing_column_fails(tmp_path):
    table = power_up()
    rows = np.column_stack([table[name] for name in COLUMNS if name != "bp"])
    np.savetxt(tmp_path / "powerup.txt", rows, header=" ".join(name for name in COLUMNS if name != "bp"), comments="")
    with pytest.raises(MeasurementError, match="no column bp"):
        measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure(tmp_path)


# NORMAL-MODE POWER-UP WITH RECOVERY
from denmur.powerup import free_figures, measure_free  # noqa: E402


def free_run(recover_from=0.002, recover_to=0.02, stop=0.04, step=10e-6):
    table = power_up(stop=stop, step=step)
    time = table["time"]
    table["recover"] = np.where((time >= recover_from) & (time < recover_to), 1.8, 0.0)
    return table


def test_free_run_figures():
    result = free_figures(free_run())
    assert result["recovery_entries"] == 1
    assert result["recovery_start_ms"] == pytest.approx(2, abs=0.02)
    assert result["recovery_end_ms"] == pytest.approx(20, abs=0.02)
    # The outputs fall as 0.5 exp(-t / 10 ms) plus 2 mV, inside 150 mV after 10 ln(0.5 / 0.148) ms.
    assert result["output_settle_ms"] == pytest.approx(10 * math.log(0.5 / 0.148), abs=0.05)
    assert result["vod_end_mv"] == pytest.approx(4, abs=0.01)
    assert result["pin_end_mv"] == pytest.approx(-300, rel=1e-3)


def test_free_run_end_state():
    # Over 35 to 40 ms, 0.5 exp(-t / 10 ms) averages 10 ms (exp(-3.5) - exp(-4)) / 5 ms.
    tail = 1e3 * 0.5 * 2 * (math.exp(-3.5) - math.exp(-4))
    result = free_figures(free_run())
    assert result["outp_end_mv"] == pytest.approx(tail + 2, rel=1e-3)
    assert result["outn_end_mv"] == pytest.approx(tail - 2, rel=1e-3)
    assert result["vocm_end_mv"] == pytest.approx(tail, rel=1e-3)
    # Gates 0.3 exp(-t / 20 ms) below their references, averaged the same way
    gate = -1e3 * 0.3 * 4 * (math.exp(-35 / 20) - math.exp(-2))
    for name in ("an", "ap", "bn", "bp"):
        assert result[f"{name}_end_from_ref_mv"] == pytest.approx(gate, rel=1e-3)


def test_free_run_gate_against_a_moving_reference():
    table = free_run()
    table["vrefp"] = table["vrefp"] + 0.05
    result = free_figures(table)
    assert result["ap_end_from_ref_mv"] == pytest.approx(result["an_end_from_ref_mv"] - 50, abs=1e-6)


def test_free_run_counts_every_entry():
    table = free_run()
    time = table["time"]
    table["recover"][(time >= 0.025) & (time < 0.03)] = 1.8
    result = free_figures(table)
    assert result["recovery_entries"] == 2
    assert result["recovery_start_ms"] == pytest.approx(2, abs=0.02)
    assert result["recovery_end_ms"] == pytest.approx(30, abs=0.02)


def test_free_run_kick_on_vcm_is_no_output_excursion():
    table = free_run()
    table["vcm"][3000] += 0.3
    assert free_figures(table)["output_settle_ms"] == pytest.approx(10 * math.log(0.5 / 0.148), abs=0.05)


def test_free_run_still_recovering_at_the_end_fails():
    with pytest.raises(MeasurementError, match="still recovering"):
        free_figures(free_run(recover_to=1.0))


def test_free_run_exit_in_the_last_span_fails():
    with pytest.raises(MeasurementError, match="recovery ends in the last"):
        free_figures(free_run(recover_to=0.037))


def test_free_run_recovering_from_the_start_fails():
    with pytest.raises(MeasurementError, match="start of the run"):
        free_figures(free_run(recover_from=0.0))


def test_free_run_without_recovery_fails():
    with pytest.raises(MeasurementError, match="never enters"):
        free_figures(free_run(recover_from=1.0))


def test_free_run_output_ending_outside_fails():
    table = free_run()
    table["outp"] = table["outp"] + 0.2
    with pytest.raises(MeasurementError, match="an output is still outside"):
        free_figures(table)


def test_free_run_short_run_fails():
    with pytest.raises(MeasurementError, match="too short"):
        free_figures(free_run(recover_from=0.001, recover_to=0.003, stop=0.019))


def test_free_whole_file(tmp_path):
    table = free_run()
    names = COLUMNS + ["recover"]
    np.savetxt(tmp_path / "powerup.txt", np.column_stack([table[name] for name in names]), header=" ".join(names),
               comments="")
    assert measure_free(tmp_path)["recovery_end_ms"] == pytest.approx(20, abs=0.02)


def test_free_file_without_recovering_fails(tmp_path):
    write(tmp_path, free_run())
    with pytest.raises(MeasurementError, match="no column recover"):
        measure_free(tmp_path)
