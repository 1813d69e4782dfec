import pytest

from glotch.datasheet import DatasheetError, corners_text, read_model, read_table, read_values, typical, worst

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
VALUES_HEADER = "row,where,value,unit,netlist\n"
AT_MOST = {"name": "loss", "max": 1.5}
AT_LEAST = {"name": "rejection", "min": 15}
WITHIN = {"name": "bandwidth", "min": 9.5, "max": 10.5}


def write(path, content):
    path.write_text(content)
    return path


# SIGN-OFF TABLE

def test_table_row_is_read_by_its_about_text(tmp_path):
    path = write(tmp_path / "table.md", TABLE_HEADER
                 + "| IM3 at 0 and 24 dB gain, stretch goal | at most -60 | -107.47 | dBc | ss_cold gain=24 | -127.67 | -107.47 "
                   "| met on the schematic (stretch) |\n"
                 + "| Clock period that the flow closes | at most 20 |  | ns |  |  |  | not measured |\n")
    rows = read_table(path)
    row = rows["IM3 at 0 and 24 dB gain, stretch goal"]
    assert row["Worst"] == "-107.47"
    assert row["Where"] == "ss_cold gain=24"
    assert row["Status"] == "met on the schematic (stretch)"
    assert rows["Clock period that the flow closes"]["Worst"] == ""


def test_table_with_other_columns_fails(tmp_path):
    path = write(tmp_path / "table.md", "| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n")
    with pytest.raises(DatasheetError):
        read_table(path)


def test_table_row_with_a_missing_cell_fails(tmp_path):
    path = write(tmp_path / "table.md", TABLE_HEADER + "| Supply current | at most 9 | 5.3 | mA | tt |\n")
    with pytest.raises(DatasheetError):
        read_table(path)


# WORST AND TYPICAL

@pytest.mark.parametrize("lines", [["loss,tt,0.5,dB,schematic", "loss,ss_hot,1.2,dB,schematic"],
                                   ["loss,ss_hot,1.2,dB,schematic", "loss,tt,0.5,dB,schematic"]])
def test_worst_takes_the_largest_value_of_a_max_row_and_the_smallest_of_a_min_row(tmp_path, lines):
    entries = read_values(write(tmp_path / "values.csv", VALUES_HEADER + "\n".join(lines) + "\n"))["loss"]
    assert worst(AT_MOST, entries) == ("ss_hot", 1.2)
    assert worst(AT_LEAST, entries) == ("tt", 0.5)
    assert typical(AT_MOST, entries) == ("tt", 0.5)


@pytest.mark.parametrize("lines", [["bandwidth,ss_hot,9.7", "bandwidth,ff_cold,10.4"],
                                   ["bandwidth,ff_cold,10.4", "bandwidth,ss_hot,9.7"]])
def test_worst_of_a_range_row_is_the_one_nearest_its_edge(tmp_path, lines):
    content = VALUES_HEADER + "".join(f"{line},MHz,schematic\n" for line in lines)
    entries = read_values(write(tmp_path / "values.csv", content))["bandwidth"]
    assert worst(WITHIN, entries) == ("ff_cold", 10.4)


def test_typical_of_a_mismatch_row_is_its_worst_sample():
    entries = [("tt sample 1", 22.5), ("tt sample 2", 20.9), ("tt sample 3", 26.4)]
    assert typical(AT_LEAST, entries) == ("tt sample 2", 20.9)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "values.csv", VALUES_HEADER + "loss,tt,n/a,dB,schematic\n")
    with pytest.raises(DatasheetError):
        read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


# CORNERS A ROW NAMES

CONFIG = {"corner": [{"name": name} for name in ("tt", "ss_hot", "ss_cold", "ff_cold")],
          "bench": [{"name": "gain_steps"}, {"name": "sequencer", "no_corners": "RTL in Icarus"}]}


def test_row_at_fewer_corners_names_them():
    spec = {"figure": "gain_steps.bandwidth_mhz_gain0", "corners": ["tt"]}
    assert corners_text(spec, CONFIG) == ", at tt only"
    assert corners_text(dict(spec, corners=["tt", "ff_cold"]), CONFIG) == ", at tt and ff_cold only"


def test_row_at_every_corner_or_on_a_bench_without_corners_names_none():
    assert corners_text({"figure": "gain_steps.step_error_db"}, CONFIG) == ""
    assert corners_text({"figure": "gain_steps.step_error_db", "corners": ["tt", "ss_hot", "ss_cold", "ff_cold"]},
                        CONFIG) == ""
    assert corners_text({"figure": "sequencer.failures", "corners": ["tt"]}, CONFIG) == ""


# MODEL FILES

def test_model_file_skips_its_comments(tmp_path):
    path = write(tmp_path / "im3.csv", "# Written by make model.\n# run: commit abc1234\ncorner,gain,level_mvpp,im3_dbc\n"
                 "tt,24,200,-61.5\nss_hot,24,200,-58.25\n")
    comments, columns = read_model(path)
    assert comments == ["Written by make model.", "run: commit abc1234"]
    assert columns["corner"] == ["tt", "ss_hot"]
    assert columns["im3_dbc"] == [-61.5, -58.25]


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="noise.csv"):
        read_model(tmp_path / "noise.csv")


@pytest.mark.parametrize("content", ["# run: x\nfrequency_hz,total\n1e6,30\n",
                                     "# run: x\nfrequency_hz,total_nv_rthz\n1e6,thirty\n",
                                     "frequency_hz,total_nv_rthz\n1e6,30\n",
                                     "# run: x\nfrequency_hz,total_nv_rthz\n"])
def test_garbled_model_file_fails(tmp_path, content):
    with pytest.raises(DatasheetError):
        read_model(write(tmp_path / "noise.csv", content))


def test_swept_columns_are_required(tmp_path):
    path = write(tmp_path / "gain_response.csv", "# run: x\nfrequency_hz,gain\n1e6,0\n")
    with pytest.raises(DatasheetError):
        read_model(path)
