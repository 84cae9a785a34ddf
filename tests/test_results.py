"""Tests of doc/results.py, the README's results table, on a small table in tests/cases/."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

CASE = (ROOT / "tests/cases/results_table.md").read_text()


def specs():
    import tomllib
    return tomllib.loads((ROOT / "signoff/erdlo.limits.toml").read_text())["spec"]


def test_rows_copied_in_lock_order_and_missing_rows_pending():
    out = results.render(specs(), results.read_table(CASE), "a run").splitlines()
    lines = [line for line in out if line.startswith("| ") and not line.startswith("| Row")]
    assert [line.split("|")[1].strip() for line in lines] == [s["name"] for s in specs()]
    by_name = {line.split("|")[1].strip(): line for line in lines}
    assert "| 75.299 | dB | ss | met | schematic |" in by_name["ea_gain"]
    assert "missed, pending (signoff/pending)" in by_name["load_reg"]
    assert "missed, pending (signoff/pending); a stretch row, it gates nothing" in by_name["undershoot"]
    assert "| not run |" in by_name["function_tt"] and "pending" in by_name["function_tt"]


@pytest.mark.parametrize("bad", [
    CASE.replace("| Worst |", "| Best |"),                       # not signoff's header
    CASE.replace("| ss | 75.299 |", "| ss |"),                   # a cell missing
    CASE + "| A row of no locked limit | at most 1 | 1 | V | tt | 1 | 1 | met on the schematic |\n",
    "",                                                          # empty
])
def test_garbled_tables_fail(bad):
    with pytest.raises(results.ResultsError):
        results.render(specs(), results.read_table(bad), "a run")


OWN = {"name": "upstep_peak", "about": "Peak above the pre-step value on the up step",
       "unit": "mV", "max": 100, "own": True}
DIV = {"name": "div_vout", "about": "Output set by the divider ratio", "unit": "V",
       "min": 1.764, "max": 1.836}
DIV_TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| Output set by the divider ratio | within 1.764 to 1.836 | 1.7981 | V | ss | 1.7981 "
             "| 1.8017 | met on the schematic |\n")


def test_project_rows_and_drawn_blocks_follow_the_locked_rows():
    out = results.render(specs() + [OWN], results.read_table(CASE), "a run",
                         [("erdlo_div", [DIV], results.read_table(DIV_TABLE))]).splitlines()
    names = [line.split("|")[1].strip() for line in out
             if line.startswith("| ") and not line.startswith("| Row")]
    assert names[-2:] == ["upstep_peak (project row)", "erdlo_div: div_vout"]
    assert ("| 1.7981 | V | ss | met on the schematic, open until the block is drawn and extracted "
            "(signoff/pending) | schematic |") in out[-3]
    assert "| not run |" in out[-4]


def test_a_drawn_block_row_of_no_configuration_fails():
    with pytest.raises(results.ResultsError):
        results.render(specs(), results.read_table(CASE), "a run",
                       [("erdlo_div", [OWN], results.read_table(DIV_TABLE))])


def test_configurations_read_their_own_rows():
    names = [s["name"] for s in results.config_specs("erdlo_div", ROOT)]
    assert names == ["div_vout"]


DRAWN_TABLE = DIV_TABLE.replace("| met on the schematic |", "| met |")


def test_netlist_column_names_the_extracted_cells():
    out = results.render(specs(), results.read_table(CASE), "a run",
                         [("erdlo_div", [DIV], results.read_table(DRAWN_TABLE))],
                         ["erdlo_ea", "erdlo_div"]).splitlines()
    ea_gain = next(line for line in out if line.startswith("| ea_gain |"))
    assert ea_gain.endswith("| met | erdlo_ea and erdlo_div extracted, the rest schematic |")
    assert out[-3].endswith("| 1.7981 | V | ss | met | extracted |")


def test_drawn_cells_read_from_the_configurations():
    assert results.config_drawn("erdlo_div", ROOT) == ["erdlo_div"]
    assert set(results.config_drawn("erdlo", ROOT)) == {"erdlo_ea", "erdlo_div"}


def test_noise_rows_name_the_model():
    table = CASE + ("| Model against transistors: output noise density at 10 kHz | at most 1.5 | 0.0045 | dB "
                    "| ss | 0.0001 | 0.0045 | met on the schematic |\n"
                    "| Output noise 10 Hz to 100 kHz, from the model | at most 150 | 39.9 | uV | ss | 25.3 "
                    "| 39.9 | met on the schematic (stretch) |\n")
    out = results.render(specs(), results.read_table(table), "a run", [], ["erdlo_ea"]).splitlines()
    model = next(line for line in out if line.startswith("| noise_model |"))
    total = next(line for line in out if line.startswith("| noise_total |"))
    assert model.endswith("| met | model against the transistors (erdlo_ea extracted, the rest schematic) |")
    assert total.endswith("| met; a stretch row, it gates nothing | model |")
