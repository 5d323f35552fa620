import pytest

from denmur.sweep import block_parameters, grid, read_sweep, summary, tones_for
from denmur.waves import MeasurementError


def test_grid_has_both_ends_and_the_step():
    tones = grid(20, 200, 0.125)
    assert tones[0] == 20 and tones[-1] == 200
    assert len(tones) == 1441
    assert tones[1] - tones[0] == pytest.approx(0.125)


def test_product_tones_add_screened_locks_above_the_grid():
    tones = tones_for("new", 761, 1279)
    assert 988.2353 in [round(tone, 4) for tone in tones]
    assert len(tones) > 1441
    assert tones_for("fixed", 761, 1279) == grid(20, 200, 0.5)


def test_block_parameters_drop_run_settings(tmp_path):
    command = tmp_path / "command.txt"
    command.write_text("/x/model_tb +cc_eff_n=1e-14 +gain=7.9 +mode=phase +tone_hz=32 +trace=a.txt\n")
    assert block_parameters(command) == ["+cc_eff_n=1e-14", "+gain=7.9"]


def write_table(path, rows):
    path.write_text("# generated\npacing,tone_hz,phase_offset_mvpp\n" + "".join(f"{p},{t},{v}\n" for p, t, v in rows))


def test_summary_names_tones_over_the_limit_in_either_order(tmp_path):
    rows = [("new", 20, 1.0), ("new", 988.2, 8.4), ("new", 62.7, 5.5), ("landed", 32, 134.0), ("fixed", 32, 157.0)]
    for order in (rows, list(reversed(rows))):
        write_table(tmp_path / "sweep.csv", order)
        text = summary(*read_sweep(tmp_path / "sweep.csv"), 761, 1279)
        assert "| 62.7 Hz | 5.50 mV |" in text and "| 988.2 Hz | 8.40 mV |" in text
        assert "| 20 Hz |" not in text
        assert "| new | 3 | 988.2 Hz | 8.40 mV | 2 |" in text
        listed = text[text.index("over 5 mV:"):]
        assert listed.index("| 62.7 Hz |") < listed.index("| 988.2 Hz |")


def test_empty_or_garbled_table_fails(tmp_path):
    (tmp_path / "empty.csv").write_text("pacing,tone_hz,phase_offset_mvpp\n")
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path / "empty.csv")
    (tmp_path / "garbled.csv").write_text("new,20\n")
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "garbled.csv")
