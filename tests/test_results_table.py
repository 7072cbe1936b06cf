# ============================================================================
# test_results_table.py -- README results table from a known sign-off run
# ============================================================================
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import results_table  # noqa: E402

CASE = os.path.join(HERE, "cases", "results")


def run_dir(tmp_path, table=None, values=None):
    """A copy of the case run, with spec/table.md or spec/values.csv replaced."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    for name, text in (("table.md", table), ("values.csv", values)):
        if text is None:
            shutil.copy(os.path.join(CASE, name), spec / name)
        else:
            (spec / name).write_text(text)
    return str(tmp_path / "run")


def render(run):
    return results_table.render(os.path.join(run, "spec", "table.md"), os.path.join(run, "spec", "values.csv"),
                                [os.path.join(CASE, "config.toml")])


def test_known_table(tmp_path):
    lines = render(run_dir(tmp_path)).splitlines()
    assert lines[2] == "| gain | at least 19.8, at most 20.2 |  | 19.9 to 20.1 | 19.5 | n/a | missed on the schematic |"
    assert lines[3] == "| logic_bench | at most 0 |  | 0 (no corner) | n/a | n/a | met |"
    assert lines[4] == "| unmeasured | at least -0.5, at most 0.5 | % | n/a | n/a | n/a | not measured |"
    assert len(lines) == 5


def test_range_is_low_to_high_in_either_order(tmp_path):
    values = "row,where,value\ngain,ss_cold a,19.9\ngain,ss_cold b,19.6\ngain,ff_hot a,19.6\ngain,ff_hot b,19.9\n"
    line = render(run_dir(tmp_path, values=values)).splitlines()[2]
    assert "| n/a | 19.6 to 19.9 | 19.6 to 19.9 |" in line


@pytest.mark.parametrize("values", [
    "row,where,value\ngain,tt,twenty\n",          # a figure that is not a number
    "row,where,value\ngain,nokit,20\n",           # a corner the table does not have
    "row,where,value\ngain,tt\n",                 # a short line
    "row,corner,figure\ngain,tt,20\n",            # the wrong columns
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(results_table.ResultsError):
        render(run_dir(tmp_path, values=values))


@pytest.mark.parametrize("table", [
    "",                                                                   # empty
    "| Row | Limit | Unit | Status |\n|---|---|---|---|\n",               # another header
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    "|---|---|---|---|---|---|---|---|\n| Differential gain | at most 1 | 1 |\n",   # a short row
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    "|---|---|---|---|---|---|---|---|\nDifferential gain was met\n",            # prose among the rows
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    "|---|---|---|---|---|---|---|---|\n| Unknown title | a | b | c | d | e | f | g |\n",  # no configuration names it
])
def test_garbled_table_fails(tmp_path, table):
    with pytest.raises(results_table.ResultsError):
        render(run_dir(tmp_path, table=table))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        results_table.main(["--run", str(tmp_path / "absent"), "--config", os.path.join(CASE, "config.toml")])
    assert raised.value.code != 0


def test_update_replaces_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results_table.BEGIN}\nold table\n{results_table.END}\ntail\n")
    results_table.main(["--run", run_dir(tmp_path), "--config", os.path.join(CASE, "config.toml"),
                        "--update", str(readme)])
    text = readme.read_text()
    assert "old table" not in text
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "| gain |" in text


def test_update_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    with pytest.raises(SystemExit) as raised:
        results_table.main(["--run", run_dir(tmp_path), "--config", os.path.join(CASE, "config.toml"),
                            "--update", str(readme)])
    assert raised.value.code != 0
    assert readme.read_text() == "no markers here\n"
