# ------------------------------------------------------------------------------
# test_model_sections.py
# Skew direction of the kit's model sections
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from undel.char import CharError
from undel.char import sections
from undel.char.sections import drain_currents, main, measure, parse_currents, skew

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SECTIONS = ("tt", "ss", "ff", "sf", "fs")

# Section tt at 25 C, from Design review findings, DR-10
TT_NFET_UA = 185.0
TT_PFET_UA = 76.0
TT_MARGIN  = 0.05


# All five sessions, two at a time: each one loads the kit's models.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sections")
    return folder, measure(SECTIONS, folder)


@pytest.fixture(scope="module")
def currents(runs):
    return runs[1]


# ------------------------------------------------------------------------------
# Runs with the kit
# ------------------------------------------------------------------------------

def test_tt_currents(currents):
    nfet, pfet = currents["tt"]
    assert abs(nfet / TT_NFET_UA - 1) <= TT_MARGIN, f"tt nfet {nfet} uA"
    assert abs(pfet / TT_PFET_UA - 1) <= TT_MARGIN, f"tt pfet {pfet} uA"


# The kit's sf section is fast n and slow p, so it measures as fs, and fs the reverse.
@pytest.mark.parametrize("section, nfet_faster, pfet_faster, measured", [
    ("ss", False, False, "ss"),
    ("ff", True,  True,  "ff"),
    ("sf", True,  False, "fs"),
    ("fs", False, True,  "sf"),
])
def test_section_direction(currents, section, nfet_faster, pfet_faster, measured):
    nfet, pfet = currents[section]
    tt_nfet, tt_pfet = currents["tt"]
    assert (nfet > tt_nfet) == nfet_faster, f"{section} nfet {nfet} uA against tt {tt_nfet} uA"
    assert (pfet > tt_pfet) == pfet_faster, f"{section} pfet {pfet} uA against tt {tt_pfet} uA"
    assert skew(section, currents["tt"], currents[section]) == measured


def test_tt_measures_tt(currents):
    assert skew("tt", currents["tt"], currents["tt"]) == "tt"


@pytest.mark.parametrize("section", SECTIONS)
def test_run_folder_holds_deck_and_log(runs, section):
    folder = runs[0] / section
    text = (folder / "currents.sp").read_text()
    assert f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {section}\n' in text
    assert "set num_threads=1" in text
    assert "RESULT nfet_ua" in (folder / "ngspice.log").read_text()


# ------------------------------------------------------------------------------
# Sessions that fail
# ------------------------------------------------------------------------------

def test_nokit_section_fails(tmp_path):
    with pytest.raises(CharError, match="^section nokit: not in the kit's model library$"):
        drain_currents("nokit", tmp_path / "nokit")
    assert not (tmp_path / "nokit").exists()


def test_nokit_section_stops_every_session(tmp_path):
    with pytest.raises(CharError, match="section nokit"):
        measure(["tt", "nokit"], tmp_path)
    assert not list(tmp_path.iterdir())


def test_failing_ngspice_fails(tmp_path):
    with pytest.raises(CharError, match="^section ss: ngspice exited with 1"):
        drain_currents("ss", tmp_path, ngspice="false")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(CharError, match="^section ss: nokit-ngspice is not on PATH$"):
        drain_currents("ss", tmp_path, ngspice="nokit-ngspice")


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="^section tt: PDK_ROOT is not set$"):
        drain_currents("tt", tmp_path)


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def test_log_currents_are_read():
    assert parse_currents((CASES / "sections_log_good.txt").read_text(), "tt") == (185.374, 75.9045)


@pytest.mark.parametrize("case, message", [
    ("garbled",    "pfet drain current '75.9.045' is no number"),
    ("no_pfet",    "no pfet drain current in the log"),
    ("zero",       "nfet drain current '0' is not a positive number"),
    ("extra_word", "unparsed result line 'RESULT nfet_ua 185.374 uA'"),
    ("twice",      "unparsed result line 'RESULT pfet_ua 75.9045'"),
    ("error",      "ngspice: Error: no such vector vnsense#branch"),
])
def test_bad_log_fails(case, message):
    text = (CASES / f"sections_log_{case}.txt").read_text()
    with pytest.raises(CharError) as caught:
        parse_currents(text, "sf")
    assert str(caught.value) == f"section sf: {message}"


# ------------------------------------------------------------------------------
# Skew from made-up currents
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("currents, measured", [
    ((102.1, 100.0), "ft"),
    ((97.9, 100.0),  "st"),
    ((101.9, 98.1),  "tt"),
    ((100.0, 102.1), "tf"),
    ((100.0, 97.9),  "ts"),
    ((98.1, 101.9),  "tt"),
])
def test_skew_limit(currents, measured):
    assert skew("x", (100.0, 100.0), currents) == measured


def test_skew_keeps_n_first():
    assert skew("x", (100.0, 100.0), (110.0, 90.0)) == "fs"
    assert skew("x", (100.0, 100.0), (90.0, 110.0)) == "sf"


def test_skew_against_tt_in_both_orders():
    assert skew("x", (185.0, 76.0), (214.0, 57.0)) == "fs"
    assert skew("x", (214.0, 57.0), (185.0, 76.0)) == "sf"
    assert skew("x", (76.0, 185.0), (57.0, 214.0)) == "sf"
    assert skew("x", (57.0, 214.0), (76.0, 185.0)) == "fs"


def test_skew_limit_scales_with_tt():
    assert skew("x", (50.0, 200.0), (51.1, 203.9)) == "ft"
    assert skew("x", (50.0, 200.0), (50.9, 204.1)) == "tf"


@pytest.mark.parametrize("tt_currents, currents", [
    ((100.0, 100.0), ("abc", 100.0)),
    ((100.0, 100.0), (100.0,)),
    ((100.0, 100.0), None),
    ((100.0, 100.0), (float("nan"), 100.0)),
    ((100.0, 100.0), (100.0, 0.0)),
    ((100.0, 100.0), (-100.0, 100.0)),
    ((100.0, float("inf")), (100.0, 100.0)),
    ((100.0, 100.0, 100.0), (100.0, 100.0)),
])
def test_garbled_skew_fails(tt_currents, currents):
    with pytest.raises(CharError, match="^section x: "):
        skew("x", tt_currents, currents)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_one_line_a_section(monkeypatch, capsys, tmp_path):
    made_up = {"tt": (185.0, 76.0), "sf": (214.0, 57.0), "fs": (157.0, 95.0)}
    monkeypatch.setattr(sections, "measure", lambda names, root: {name: made_up[name] for name in names})
    assert main(["sf", "fs", "sf", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].split()[0] == "sf" and lines[0].split()[-1] == "fs"
    assert lines[1].split()[0] == "fs" and lines[1].split()[-1] == "sf"


def test_command_nokit_fails(capsys, tmp_path):
    assert main(["sf", "nokit", "--folder", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error == "undel.char.sections: section nokit: not in the kit's model library"
    assert not list(tmp_path.iterdir())
