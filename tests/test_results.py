from pathlib import Path

import pytest

from novum import results
from novum.results import ResultsError

FIXTURE = Path(__file__).parent / "fixtures" / "signoff_spec"


def test_page_from_a_signoff_run():
    text = results.page(FIXTURE, "signoff run on commit 0000000")
    assert "commit 0000000" in text
    assert "|mean| + 3 sigma of the input offset" in text
    table = results.read_table(FIXTURE / "table.md")
    sample = next(row for row in table if row["Row"].startswith("held value minus input"))
    assert (sample["Status"], sample["Where"]) == ("met", "ss")
    corners = {where for row, where, *_ in results.spread(results.read_values(FIXTURE / "values.csv"))}
    assert corners == {"tt", "ss", "ff", "sf", "fs"}


@pytest.mark.parametrize("values", [["1.0", "-2.0"], ["-2.0", "1.0"]])
def test_least_and_greatest_in_either_order(tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\n" + "".join(f"sample_error,tt,{v},mV\n" for v in values))
    assert results.spread(results.read_values(path)) == [("sample_error", "tt", 2, -2.0, 1.0)]


@pytest.mark.parametrize("text", [
    "row,where,value\nsample_error,tt,0.2x\n",
    "row,where,value\nsample_error,tt,nan\n",
    "row,where,value\nsample_error,,0.2\n",
    "row,corner,value\nsample_error,tt,0.2\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultsError):
        results.read_values(path)


@pytest.mark.parametrize("cut", [
    lambda text: "",
    lambda text: text.replace("| Status |", "| State |"),
    lambda text: text.replace("|---|---|", "|xxx|---|", 1),
    lambda text: text.replace("| met |", "| met | extra |"),
    lambda text: text + "a line that is no row\n",
])
def test_garbled_table_fails(tmp_path, cut):
    path = tmp_path / "table.md"
    path.write_text(cut((FIXTURE / "table.md").read_text()))
    with pytest.raises(ResultsError):
        results.read_table(path)


def test_missing_files_and_unnamed_run_fail(tmp_path):
    with pytest.raises(ResultsError):
        results.page(tmp_path, "signoff run on commit 0000000")
    with pytest.raises(ResultsError):
        results.page(FIXTURE, " ")
