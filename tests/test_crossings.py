"""Crossing runs: configurations, signoff output and summary"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

SPARAM = crossings.Job("phovec", "sparam", "tt_wcs")
TRAN = crossings.Job("phovec", "tran", "ss_cold_bcs")
VMCODES = crossings.Job("vm", "vmcodes", "tt_bcs")

ROWS = [
    {"name": "phase_rms", "figure": "sparam.phase_rms_deg", "max": 4, "unit": "deg"},
    {"name": "il_mean", "figure": "sparam.il_mean_db", "min": -26, "unit": "dB"},
    {"name": "phase_rms_band", "figure": "sparam.phase_rms_band_deg", "max": 2.6, "unit": "deg", "stretch": True},
    {"name": "function_typical", "figure": "tran.phase_error_max_deg", "max": 4, "corners": ["tt"]},
    {"name": "function_corners", "figure": "tran.phase_error_max_deg", "max": 4, "unit": "deg"},
    {"name": "mismatch_phase", "figure": "mismatch.phase_rms_deg", "max": 4, "samples": 16},
    {"name": "vm_function", "figure": "vmcodes.order_errors", "max": 0},
]

SPARAM_MET = """\
sparam tt_wcs: phase_rms_deg=0.92696, il_mean_db=-15.752, phase_rms_band_deg=2.7133
row phase_rms, met on the schematic: 0.926958 deg (at most 4) at tt_wcs
row il_mean, met on the schematic: -15.7523 dB (at least -26) at tt_wcs
row phase_rms_band, missed on the schematic: 2.71333 deg (at most 2.6) at tt_wcs
Not a sign-off. Schematic of qhyb, vm, wcomb; runs in build/crossings/sparam_tt_wcs/spec
"""

TRAN_MISSED = """\
tran ss_cold_bcs: phase_error_max_deg=4.31
row function_typical, missed on the schematic: 4.31 deg (at most 4) at ss_cold_bcs
row function_corners, missed on the schematic: 4.31 deg (at most 4) at ss_cold_bcs
Not a sign-off. Schematic of qhyb, vm, wcomb, decoder; runs in build/crossings/tran_ss_cold_bcs/spec
"""

VMCODES_FAILED = """\
vmcodes tt_bcs: layout of vm: there is no file build/layout/vm.gds
row vm_function, not measured: 1 of 1 runs gave no value: at tt_bcs, layout of vm: there is no file build/layout/vm.gds
Not a sign-off. Extracted netlists; runs in build/crossings/vmcodes_tt_bcs/spec
"""


def test_parse_figures_and_rows():
    outcome = crossings.parse(SPARAM, SPARAM_MET)
    assert outcome.fault == ""
    assert outcome.figures == {"phase_rms_deg": "0.92696", "il_mean_db": "-15.752", "phase_rms_band_deg": "2.7133"}
    assert outcome.rows["phase_rms"][0] == "met on the schematic"
    assert outcome.rows["phase_rms_band"][0] == "missed on the schematic"
    assert outcome.netlist == "Schematic of qhyb, vm, wcomb"


def test_parse_failed_run():
    outcome = crossings.parse(VMCODES, VMCODES_FAILED)
    assert outcome.figures == {}
    assert "no file build/layout/vm.gds" in outcome.fault
    assert outcome.rows["vm_function"][0] == "not measured"


def test_parse_without_result_line():
    assert "no result line" in crossings.parse(SPARAM, "").fault
    assert "no result line" in crossings.parse(SPARAM, SPARAM_MET.replace("tt_wcs:", "tt:", 1)).fault
    shortened = SPARAM_MET.replace("phase_rms_band_deg=2.7133", "phase_rms_band_deg=2.7133 and 3 more")
    assert crossings.parse(SPARAM, shortened).fault


def test_stretch_and_tt_rows_do_not_gate():
    sparam = crossings.parse(SPARAM, SPARAM_MET)
    assert crossings.row_misses(sparam, ROWS) == []
    tran = crossings.parse(TRAN, TRAN_MISSED)
    assert crossings.row_misses(tran, ROWS) == ["function_corners missed on the schematic"]


def test_unjudged_row_is_a_miss():
    outcome = crossings.parse(SPARAM, SPARAM_MET.replace("row il_mean, met on the schematic", "row other, met"))
    assert crossings.row_misses(outcome, ROWS) == ["il_mean not judged"]


def test_summary_keeps_failures_and_misses():
    outcomes = [crossings.parse(SPARAM, SPARAM_MET), crossings.parse(TRAN, TRAN_MISSED), crossings.parse(VMCODES, VMCODES_FAILED)]
    outcomes[2].log = "build/crossings/vmcodes_tt_bcs.log"
    text, bad = crossings.summary(outcomes, ROWS, [], "abc1234")
    assert bad
    assert "| tt_bcs | vmcodes | layout of vm: there is no file build/layout/vm.gds | build/crossings/vmcodes_tt_bcs.log |" in text
    assert "- tran at ss_cold_bcs: function_corners missed on the schematic" in text
    assert "| tt_wcs | sparam | Schematic of qhyb, vm, wcomb | il_mean_db | -15.752 | il_mean | at least -26 dB | met on the schematic |" in text
    assert "missed on the schematic (stretch)" in text
    assert "function_typical" not in text
    assert text.rstrip().endswith("3 runs, 1 failed, 1 rows missed.")
    text, bad = crossings.summary(outcomes[:1], ROWS, [SPARAM], "abc1234")
    assert not bad
    assert "Only these runs were made: sparam:tt_wcs." in text


def test_select_runs():
    assert crossings.select("") == crossings.JOBS
    assert len(crossings.JOBS) == 9
    assert crossings.select("sparam:tt_wcs") == [SPARAM]
    assert crossings.select("tran") == [TRAN]
    assert crossings.select("vmcodes:tt_bcs, sparam:tt_wcs") == [VMCODES, SPARAM]
    for wrong in ("sparam:ss_cold", "tran:tt_wcs", "p1db"):
        with pytest.raises(crossings.CrossingsError, match="no such run"):
            crossings.select(wrong)


def test_configurations_add_the_crossings(tmp_path):
    phovec = tomllib.loads(crossings.write_config("phovec", tmp_path).read_text())
    assert phovec["include"] == "signoff/phovec.toml" and phovec["name"] == "phovec"
    corners = {corner["name"]: corner for corner in phovec["corner"]}
    assert set(corners) == set(crossings.CORNERS)
    assert corners["ss_cold_1v32_bcs"] == {"name": "ss_cold_1v32_bcs", "process": "ss", "vdd": 1.32, "temp": -40,
                                           "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert (corners["ff_hot_1v08_wcs"]["vdd"], corners["ff_hot_1v08_wcs"]["temp"], corners["ff_hot_1v08_wcs"]["cap"]) == (1.08, 85, "wcs")
    vm = tomllib.loads(crossings.write_config("vm", tmp_path).read_text())
    assert vm["include"] == "signoff/vm.toml" and vm["name"] == "vm"
    assert [corner["name"] for corner in vm["corner"]] == crossings.AC_CROSSINGS


def test_read_rows_follows_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert "vm_function" in [row["name"] for row in crossings.read_rows("signoff/vm.toml")]
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("include = [\n")
    with pytest.raises(crossings.CrossingsError, match="garbled.toml"):
        crossings.read_rows(garbled)
    with pytest.raises(crossings.CrossingsError, match="missing.toml"):
        crossings.read_rows(tmp_path / "missing.toml")


def test_unknown_run_stops_before_writing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="no such run"):
        crossings.main(["--only", "sparam:nowhere"])
    with pytest.raises(SystemExit, match="no such configuration"):
        crossings.main(["--only", "sparam:tt_wcs"])
    assert list(tmp_path.iterdir()) == []
