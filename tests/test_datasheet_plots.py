import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_table_rows_are_read_by_column(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| Droop over 20 us; transistors | at most 1 | 0.347 | mV | ff_hot "
                    "| 0.0339 | 0.347 | met on the schematic |\n")
    row = datasheet_plots.read_table(path)[0]
    assert row["Least"] == "0.0339" and row["Greatest"] == "0.347" and row["Where"] == "ff_hot"


@pytest.mark.parametrize("text", [HEADER, HEADER.replace("Worst", "Best"),
                                  HEADER + "| only | three | cells |\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet_plots.read_table(path)


@pytest.mark.parametrize("about, expected", [
    ("Conversion error; transistors, detector pair extracted, no trim", "transistors, pair extracted"),
    ("Comparator offset after auto-zero; schematic transistors", "schematic transistors"),
    ("Detection error, worst corner; model", "model"),
    ("Model code minus transistor code; model against transistors",
     "model and transistors, pair extracted"),
    ("Self-checking bench of the control RTL against the model, in Icarus", "RTL in Icarus"),
    ("Worst slack of the routed control at the slow corner", "routed control"),
])
def test_source_of_each_kind_of_row(about, expected):
    assert datasheet_plots.source(about) == expected


def test_row_without_a_source_fails():
    with pytest.raises(ValueError):
        datasheet_plots.source("A figure of unknown origin")


def test_missing_model_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.load(tmp_path)
