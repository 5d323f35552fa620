import pytest

from denmur.crossings import bound_corners, collect, markdown, read_sim_table, row_names, update
from denmur.waves import MeasurementError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
NOISE = "input-referred noise, 20 Hz to 10 kHz"


def write_table(folder, bench, corner, lines):
    path = folder / f"{bench}-{corner}"
    path.mkdir(parents=True)
    (path / "table.md").write_text(HEADER + "".join(lines))


def write_config(folder):
    (folder / "limits.toml").write_text(
        f'[[spec]]\nname = "noise"\nabout = "{NOISE}"\n\n[[spec]]\nname = "noise_stretch"\nabout = "{NOISE}"\n')
    (folder / "config.toml").write_text(
        f'include = "{folder / "limits.toml"}"\n\n[[spec]]\nname = "startup"\nabout = "bias settling"\n')
    return folder / "config.toml"


def test_table_is_read_by_column(tmp_path):
    write_table(tmp_path, "noise", "hot", [f"| {NOISE} | at most 15 | 8.56 | uVrms | hot | 8.56 | 8.56 | met on the schematic |\n"])
    (row,) = read_sim_table(tmp_path / "noise-hot" / "table.md")
    assert row["Worst"] == "8.56" and row["Limit"] == "at most 15" and row["Status"].startswith("met")


def test_shared_description_keeps_configuration_order(tmp_path):
    names = row_names(write_config(tmp_path))
    assert names[NOISE] == ["noise", "noise_stretch"]
    write_table(tmp_path, "noise", "hot", [
        f"| {NOISE} | at most 15 | 16.2 | uVrms | hot | 16.2 | 16.2 | missed on the schematic |\n",
        f"| {NOISE} | at most 10 | 16.2 | uVrms | hot | 16.2 | 16.2 | missed on the schematic (stretch) |\n"])
    write_table(tmp_path, "noise", "cold", [
        f"| {NOISE} | at most 15 | 7.1 | uVrms | cold | 7.1 | 7.1 | met on the schematic |\n",
        f"| {NOISE} | at most 10 | 7.1 | uVrms | cold | 7.1 | 7.1 | met on the schematic (stretch) |\n"])
    cells = collect(tmp_path, ["cold", "hot"], ["noise"], names)
    assert cells["noise"]["limit"] == "at most 15 uVrms"
    assert cells["noise_stretch"]["limit"] == "at most 10 uVrms"
    assert cells["noise"]["cold"] == "7.1"
    assert cells["noise"]["hot"].startswith("**16.2**")
    text = markdown(cells, ["cold", "hot"], "make crossings")
    assert "| noise | at most 15 uVrms | 7.1 | **16.2** (missed on the schematic) |" in text


def test_missing_run_is_marked(tmp_path):
    names = row_names(write_config(tmp_path))
    cells = collect(tmp_path, ["cold"], ["startup"], names)
    assert cells["startup"]["cold"] == "no run"


def test_unknown_row_fails(tmp_path):
    names = row_names(write_config(tmp_path))
    write_table(tmp_path, "stab", "cold", ["| phase margin | at least 60 | 88 | deg | cold | 88 | 88 | met on the schematic |\n"])
    with pytest.raises(MeasurementError, match="no row of the configuration"):
        collect(tmp_path, ["cold"], ["stab"], names)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Value |\n|---|---|\n| noise | 8 |\n")
    with pytest.raises(MeasurementError, match="header"):
        read_sim_table(path)
    path.write_text(HEADER + "| noise | at most 15 | 8 |\n")
    with pytest.raises(MeasurementError, match="3 cells"):
        read_sim_table(path)


def test_escaped_pipe_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| shift \\|I\\| / (fb Cc) | at most 60 | 5.86 | mV | tt | 5.86 | 5.86 | met on the schematic |\n")
    (row,) = read_sim_table(path)
    assert row["Row"] == "shift |I| / (fb Cc)" and row["Worst"] == "5.86"


def test_rows_bound_to_some_corners_are_named(tmp_path):
    (tmp_path / "config.toml").write_text(
        '[[spec]]\nname = "power"\nabout = "analog power"\ncorners = ["tt"]\n\n[[spec]]\nname = "gain"\nabout = "gain"\n')
    bound = bound_corners(tmp_path / "config.toml")
    assert bound == {"power": ["tt"]}
    text = markdown({"power": {"limit": "at most 5 uW", "tt": "3.3"}}, ["tt"], "make crossings", bound)
    assert "The row power binds at tt only" in text


def test_update_replaces_one_corner(tmp_path):
    names = row_names(write_config(tmp_path))
    for corner, value in (("cold", "7.1"), ("hot", "8.2")):
        write_table(tmp_path, "noise", corner, [
            f"| {NOISE} | at most 15 | {value} | uVrms | {corner} | {value} | {value} | met on the schematic |\n",
            f"| {NOISE} | at most 10 | {value} | uVrms | {corner} | {value} | {value} | met on the schematic (stretch) |\n"])
    text = markdown(collect(tmp_path, ["cold", "hot"], ["noise"], names), ["cold", "hot"], "make crossings")
    later = tmp_path / "later"
    write_table(later, "noise", "hot", [
        f"| {NOISE} | at most 15 | 16.2 | uVrms | hot | 16.2 | 16.2 | missed on the schematic |\n",
        f"| {NOISE} | at most 10 | 16.2 | uVrms | hot | 16.2 | 16.2 | missed on the schematic (stretch) |\n"])
    cells = collect(later, ["hot"], ["noise"], names)
    updated = update(text, cells, "hot", "rerun note")
    assert "| noise | at most 15 uVrms | 7.1 | **16.2** (missed on the schematic) |" in updated
    assert updated.count("rerun note") == 1
    assert update(updated, cells, "hot", "rerun note").count("rerun note") == 1
    with pytest.raises(MeasurementError, match="no column"):
        update(text, cells, "warm", "rerun note")
