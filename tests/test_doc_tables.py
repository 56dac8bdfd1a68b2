# ------------------------------------------------------------------------------------------------
# test_doc_tables.py: tests of the README's and the datasheet's figures of the rows with no limit
# ------------------------------------------------------------------------------------------------
# A run prints one figure for each of the six outputs; signoff's table cell of a row with no limit
# is the first output's. The figures below are typed from runs of the psrr and compliance benches
# (`signoff sim signoff/trobi.toml BENCH --corner C`): extracted at tt, ff_hot_rhigh and
# ss_cold_rlow, and the log line of the schematic run at ff_hot_rhigh.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_tables as dt  # noqa: E402
import results_table as rt  # noqa: E402

SPEC = dt.limits()
ABOUT = {name: SPEC[name]["about"] for name in ("psrr_10m", "output_resistance")}


def write_run(folder):
    """A table.md and values.csv as signoff leaves them, for two rows with no limit."""
    status = "measured on the schematic (stretch)"
    (folder / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        f"| {ABOUT['psrr_10m']} | no limit | -18.701 | dB | tt | -19.22 | -3.8219 | {status} |\n"
        f"| {ABOUT['output_resistance']} | no limit | 444.58 | MOhm | tt | 56.807 | 444.58 | {status} |\n")
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "psrr_10m,tt,-18.7006,dB,schematic\n"
        "psrr_10m,tt,-6.23257,dB,schematic\n"
        "psrr_10m,ff_hot_rhigh,-13.9053,dB,schematic\n"
        "psrr_10m,ff_hot_rhigh,-3.8219,dB,schematic\n"
        "output_resistance,tt,444.583,MOhm,schematic\n"
        "output_resistance,tt,85.4215,MOhm,schematic\n"
        "output_resistance,ss_cold_rlow,56.807,MOhm,schematic\n")
    return str(folder / "table.md")


def test_readme_extracted_cell_is_the_worst_output(tmp_path):
    found = rt.extracted(write_run(tmp_path), list(SPEC.values()))
    assert found[ABOUT["psrr_10m"]][:2] == ("-3.8219", "ff_hot_rhigh")
    assert found[ABOUT["output_resistance"]][:2] == ("56.807", "ss_cold_rlow")


def test_readme_schematic_cell_takes_the_worse_end_of_a_range(tmp_path):
    log = tmp_path / "ff_hot_rhigh_psrr.log"
    log.write_text("row psrr_10m, measured on the schematic: -16.4409 dB (no limit) at ff_hot_rhigh; "
                   "2 values from -16.441 to -10.31\n")
    found = rt.schematic(str(tmp_path), list(SPEC.values()), list(dt.CORNERS))
    assert found["psrr_10m"] == (-10.31, "ff_hot_rhigh")


def test_datasheet_typ_is_the_worst_output_at_tt():
    ext = {"psrr_10m": [("tt", -18.7006), ("tt", -6.23257), ("ff_hot_rhigh", -3.8219)]}
    line = dt.row_line("psrr_10m", "Supply rejection", "10 MHz", SPEC, ext, {})
    assert line.split(" | ")[2:5] == ["-18.7", "-6.233", "-3.822"]
