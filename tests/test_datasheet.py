# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet inputs, figures and failures
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from palna import datasheet

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "datasheet_values.csv"
CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture
def config():
    return datasheet.read_config(CASES / "datasheet.toml", root=CASES)


def values_with(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def data_lines():
    return VALUES.read_text().splitlines()


def test_known_minimum_typical_and_maximum(config):
    results = datasheet.read_values(VALUES, config)

    gain = datasheet.summary(results["gain"], CORNERS)
    assert (gain["min"], gain["typ"], gain["max"]) == (10.5, 12.0, 13.5)
    assert (gain["worst_where"], gain["worst"]) == ("ss_hot", 10.5)

    noise = datasheet.summary(results["noise"], CORNERS)
    assert (noise["min"], noise["typ"], noise["max"]) == (3.0, 4.0, 5.5)
    assert (noise["worst_where"], noise["worst"]) == ("ss_hot", 5.5)
    assert results["noise"].source == "extracted layout"

    assert datasheet.result_text(results["power"], CORNERS) == "met, tt only"

    mismatch = datasheet.summary(results["noise_mismatch"], CORNERS)
    assert mismatch["worst_where"] == "tt sample 2"
    assert mismatch["typ"] == pytest.approx(4.1333, abs=1e-4)
    assert datasheet.result_text(results["noise_mismatch"], CORNERS) == "met, 3 samples, sigma 0.25"


def test_swept_row_gives_its_worst_setting(config):
    stress = datasheet.read_values(VALUES, config)["stress"]
    figures = datasheet.summary(stress, CORNERS)
    assert (figures["min"], figures["typ"], figures["max"]) == (0.60, 0.80, 0.85)
    assert (figures["worst_where"], figures["worst"]) == ("ff_cold vswr_phase_deg=45", 0.85)
    assert datasheet.result_text(stress, CORNERS) == "met, at vswr_phase_deg 0, 45"


def test_corner_table_takes_the_worst_setting_at_each_corner(config):
    stress = datasheet.read_values(VALUES, config)["stress"]
    assert [datasheet.at_corner(stress, corner, CORNERS) for corner in CORNERS] == [0.80, 0.65, 0.85]
    reversed_values = datasheet.Result(stress.row, stress.run, stress.source,
                                       dict(reversed(list(stress.values.items()))))
    assert [datasheet.at_corner(reversed_values, corner, CORNERS) for corner in CORNERS] == [0.80, 0.65, 0.85]
    assert datasheet.at_corner(stress, "ff_hot", CORNERS) is None
    table = datasheet.corner_rows_table([stress], CORNERS)
    assert "not run" not in table and "0.85" in table


def test_missing_file_fails(config, tmp_path):
    with pytest.raises(datasheet.InputError, match="values.csv: missing"):
        datasheet.read_values(tmp_path / "values.csv", config)


@pytest.mark.parametrize("garbled, message", [
    ("gain,ss_hot,10.5.1,dB,layout", "does not parse"),
    ("gain,ss_hot,nan,dB,layout", "not a number"),
    ("gain,ss_hot,10.5,dB", "4 fields under 5 columns"),
    ("gain,ss_hot,10.5,mW,layout", "configuration says 'dB'"),
])
def test_garbled_line_fails(config, tmp_path, garbled, message):
    lines = [garbled if line.startswith("gain,ss_hot,") else line for line in data_lines()]
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.read_values(values_with(tmp_path, lines), config)


@pytest.mark.parametrize("dropped, message", [
    ("noise,", "no row noise at tt"),
    ("gain,ff_cold,", "no row gain at ff_cold"),
    ("noise_mismatch,tt sample 3,", "no row noise_mismatch at tt sample 3"),
    ("stress,ss_hot vswr_phase_deg=45,", "no row stress at ss_hot vswr_phase_deg=45"),
])
def test_missing_row_fails(config, tmp_path, dropped, message):
    lines = [line for line in data_lines() if not line.startswith(dropped)]
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.read_values(values_with(tmp_path, lines), config)


def test_missing_column_fails(config, tmp_path):
    lines = [line.rsplit(",", 1)[0] for line in data_lines()]
    with pytest.raises(datasheet.InputError, match="missing column netlist"):
        datasheet.read_values(values_with(tmp_path, lines), config)


@pytest.mark.parametrize("minimum, maximum, expected", [
    (10.0, None, ("ss_hot", 10.5)),
    (None, 6.0, ("ff_cold", 13.5)),
    (10.6, 13.0, ("ff_cold", 13.5)),
])
def test_worst_is_the_same_in_either_order(minimum, maximum, expected):
    values = {"tt": 12.0, "ss_hot": 10.5, "ff_cold": 13.5}
    reverse = dict(reversed(list(values.items())))
    assert datasheet.worst(values, minimum, maximum, CORNERS) == expected
    assert datasheet.worst(reverse, minimum, maximum, CORNERS) == expected


def test_worst_of_a_reversed_file_is_unchanged(config, tmp_path):
    lines = data_lines()
    reverse = values_with(tmp_path, lines[:1] + lines[:0:-1])
    for name in ("gain", "noise", "noise_mismatch", "stress"):
        forward = datasheet.summary(datasheet.read_values(VALUES, config)[name], CORNERS)
        backward = datasheet.summary(datasheet.read_values(reverse, config)[name], CORNERS)
        assert forward == backward


def test_model_file_without_its_comment_or_a_column_fails(tmp_path):
    path = tmp_path / "agreement.csv"
    path.write_text("corner,model_nf_db,transistor_nf_db,error_db\ntt,4.3,4.2,0.1\n")
    with pytest.raises(datasheet.InputError, match="comment naming the generator"):
        datasheet.read_model_file(path, datasheet.MODEL_COLUMNS["agreement"])
    path.write_text("# model\ncorner,model_nf_db,transistor_nf_db\ntt,4.3,4.2\n")
    with pytest.raises(datasheet.InputError, match="missing column error_db"):
        datasheet.read_model_file(path, datasheet.MODEL_COLUMNS["agreement"])
