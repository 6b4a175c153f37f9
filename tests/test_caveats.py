from pathlib import Path

import pytest

from msc import datasheet
from msc.caveats import CAVEATS, CaveatError, read_caveats
from msc.datasheet import Row, load_limits, read_values

CASES = Path(__file__).parent / "cases"
CAVEAT_CASES = CASES / "caveats"
CONFIG = CASES / "datasheet" / "config.toml"


@pytest.fixture(scope="module")
def rows():
    _, found = load_limits(CONFIG)
    read_values(CASES / "datasheet" / "values.csv", found)
    caveats = read_caveats(CAVEAT_CASES / "caveats.txt", {row.name for row in found})
    for row in found:
        row.caveat = caveats.get(row.name)
    return {row.name: row for row in found}


def test_caveat_stands_in_for_met(rows):
    assert datasheet.status(rows["noise_met"]) == "understated, a test caveat"
    assert datasheet.status(rows["gain_met"]) == "met"


def test_caveat_never_hides_a_miss(rows):
    assert datasheet.status(rows["noise_high_first"]) == "missed at tt"


def test_caveat_keeps_corners_not_measured(rows):
    assert datasheet.status(rows["phase"]) == "not shown to be met, not measured at ss_hot"


def test_caveat_of_a_stretch_row():
    row = Row("gain", "amp.gain_db", "Gain", "dB", 20.0, None, ["tt"], True, {"tt": 25.0}, {"schematic"},
              "not shown to be met")
    assert datasheet.status(row) == "not shown to be met (stretch)"


def test_generated_table_shows_the_caveat(tmp_path):
    output = tmp_path / "figures.rst"
    assert datasheet.main(["--values", str(CASES / "datasheet" / "values.csv"), "--run", "test run",
                           "--limits", str(CONFIG), "--caveats", str(CAVEAT_CASES / "caveats.txt"),
                           "--output", str(output)]) == 0
    line = next(line for line in output.read_text().splitlines() if line.startswith("``noise_met``"))
    cells = [cell.strip() for cell in line.split("  ") if cell.strip()]
    assert cells[-2:] == ["understated, a", "schematic"]


@pytest.mark.parametrize("name, message", [
    ("twice.txt", "line 2: a second status for noise_met"),
    ("no_status.txt", "line 2: row 'phase' has no status"),
    ("unknown.txt", "line 2: row 'nokit_gain' is not in the limits"),
    ("absent.txt", "no such file"),
])
def test_bad_caveats_fail(rows, name, message):
    with pytest.raises(CaveatError, match=message):
        read_caveats(CAVEAT_CASES / name, set(rows))


def test_project_caveats_name_project_rows():
    _, found = load_limits(Path(datasheet.ROOT) / "signoff" / "msc.toml")
    caveats = read_caveats(CAVEATS, {row.name for row in found})
    assert set(caveats) == {"jitter", "jitter_stretch"}
