import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "crossings"))
import crossings  # noqa: E402


def case_text():
    with open(os.path.join(HERE, "cases", "crossings_table.md")) as handle:
        return handle.read()


def test_parse_table_rows():
    rows = crossings.parse_table(case_text())
    assert len(rows) == 3
    assert rows[0] == ("VREF at the reset code", "599.41", "mV", "ss_cold_3v6 temp=27 vdd=3.3",
                       "met on the schematic")
    assert rows[1][1] == "38.2" and rows[1][4] == "missed on the schematic"


def test_summary_names_each_miss():
    text = crossings.summary(crossings.parse_table(case_text()))
    assert text.startswith("1 met, 2 missed: ")
    assert "phase margin of the loop: 38.2 deg at ff_hot_2v2 tsel=3" in text
    assert "(stretch)" in text


def test_summary_all_met():
    rows = crossings.parse_table(case_text())[:1]
    assert crossings.summary(rows) == "1 met"


NOT_MEASURED = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
                "| phase margin of the loop | at least 45 | 52.1 | deg | tt tsel=0 | 52.1 | 60.0 "
                "| met on the schematic |\n"
                "| gain margin of the loop | at least 10 |  | dB |  |  |  | not measured |\n")


def test_summary_lists_rows_left_without_a_figure():
    rows = crossings.parse_table(NOT_MEASURED)
    assert rows[1][4] == "not measured"
    assert crossings.summary(rows) == "1 met, 1 not measured: not measured: gain margin of the loop"


def test_summary_counts_misses_and_unmeasured_apart():
    rows = crossings.parse_table(case_text()) + crossings.parse_table(NOT_MEASURED)[1:]
    text = crossings.summary(rows)
    assert text.startswith("1 met, 2 missed, 1 not measured: ")
    assert text.endswith("not measured: gain margin of the loop")


@pytest.mark.parametrize("text", [
    "",
    "no table here\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| a | b | c |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
    "| a | b | 1 | mV | tt | 1 | 1 | passed somehow |\n",
])
def test_parse_table_garbled_fails(text):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_table(text)


def test_corners_of_the_configuration():
    root = os.path.join(HERE, "..")
    names = crossings.corners(os.path.join(root, crossings.CONFIG))
    assert "ss_cold_3v6" in names and "ff_passives_high" in names
    assert "tt" not in names
