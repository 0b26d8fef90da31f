# ------------------------------------------------------------------------------
# test_models.py
# Kit model library, corner sections, cards and bins
# ------------------------------------------------------------------------------

import ast
import subprocess
import sys
from pathlib import Path

import pytest

from undel.models import (LIBRARY, Bin, ModelError, bin_card, corner_lines, load_kit, model_bins,
                          model_cards, model_library, spice_lines, spice_number)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
NOKIT  = CASES / "nokit.lib.spice"
BINS   = CASES / "sizes_bins.lib.spice"
NOBINS = CASES / "sizes_nobins.lib.spice"
FAULTS = CASES / "models_faults.lib.spice"

OXIDE = ("toxe", "epsrox")
GATE  = ("toxe", "epsrox", "cgso", "cgdo")


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("7",       7.0),
    (".5",      0.5),
    ("-1.5E-7", -1.5e-7),
    ("2.5u",    2.5e-6),
    ("3fF",     3e-15),
    ("1m",      1e-3),
    ("1MEG",    1e6),
    ("'4n'",    4e-9),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1.2.3", "u1", "{w}", "1 u"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError, match="not a number"):
        spice_number(text)


def test_spice_lines_join_continuations_and_drop_comments():
    text = "* title\n.model a nmos\n+ lmin = 1 ; note\n\n  + lmax = 2\nm1 d g s b a\n"
    assert [(number, line.split()) for number, line in spice_lines(text)] == [
        (2, [".model", "a", "nmos", "lmin", "=", "1", "lmax", "=", "2"]),
        (6, ["m1", "d", "g", "s", "b", "a"]),
    ]


# ------------------------------------------------------------------------------
# Model library and corner sections
# ------------------------------------------------------------------------------

def test_default_library_under_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model_library() == library
    assert model_library(NOKIT) == NOKIT


@pytest.mark.parametrize("root", [None, ""])
def test_unset_pdk_root_fails(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(ModelError, match="^PDK_ROOT is not set$"):
        model_library()


def test_missing_library_fails(tmp_path, monkeypatch):
    with pytest.raises(ModelError, match="model library missing: .*nokit.lib.spice"):
        model_library(tmp_path / "nokit.lib.spice")
    with pytest.raises(ModelError, match="model library missing"):
        model_library(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="model library missing"):
        model_library()


def test_corner_lines():
    assert corner_lines(NOKIT, "tt") == [".param ratio=1", ".include nokit_models.spice"]
    assert corner_lines(NOKIT, "ss") == [".param ratio=2", ".include nokit_models.spice"]


@pytest.mark.parametrize("corner", ["nokit", "t", "TT", "tt ss"])
def test_unknown_corner_fails(corner):
    with pytest.raises(ModelError, match=f"^nokit.lib.spice: no corner {corner!r}$"):
        corner_lines(NOKIT, corner)


def test_section_without_end_fails():
    with pytest.raises(ModelError, match="section open has no .endl"):
        corner_lines(FAULTS, "open")


# ------------------------------------------------------------------------------
# Cards of one corner
# ------------------------------------------------------------------------------

def test_cards_with_file_and_line():
    called, family = model_cards(load_kit(NOKIT, "tt"), "nokit_nfet")
    assert called == "nokit_model"
    assert [(card.name, card.file, card.line) for card in family] == [
        ("nokit_model.1", "nokit_models.spice", 11),
        ("nokit_model.2", "nokit_models.spice", 15),
        ("nokit_model.3", "nokit_models.spice", 19),
    ]
    assert family[0].values["lmax"] == "5E-7"


def test_corner_parameters_reach_the_values():
    tt, ss = load_kit(NOKIT, "tt"), load_kit(NOKIT, "ss")
    assert tt.value("{2E-10/oxide_ratio}") == pytest.approx(2e-10)
    assert ss.value("{2E-10/oxide_ratio}") == pytest.approx(1e-10)
    assert ss.value("'sqrt(4) * ratio ^ 2'") == pytest.approx(8.0)
    assert ss.value("max(ratio, 3)") == pytest.approx(3.0)
    assert ss.value(" 1.5u ") == pytest.approx(1.5e-6)


def test_card_outside_a_subcircuit():
    called, family = model_cards(load_kit(FAULTS, "tt"), "nokit_plain")
    assert called == "nokit_plain"
    assert [card.name for card in family] == ["nokit_plain"]


@pytest.mark.parametrize("text, message", [
    ("{loop_a}",      "parameter loop_a depends on itself"),
    ("{nokit_param}", "parameter nokit_param is not defined"),
    ("{garbled}",     "cannot evaluate '2 \\*'"),
    ("{1 / zero}",    "'1 / zero': float division by zero"),
    ("{open(1)}",     "cannot evaluate 'open\\(1\\)'"),
    ("wide",          "parameter wide is not defined"),
])
def test_garbled_value_fails(text, message):
    with pytest.raises(ModelError, match=f"^corner tt: {message}$"):
        load_kit(FAULTS, "tt").value(text)


def test_missing_include_fails():
    with pytest.raises(ModelError, match="section absent includes a missing file models_faults_absent.spice"):
        load_kit(FAULTS, "absent")


def test_section_calling_another_fails():
    with pytest.raises(ModelError, match="section nested calls another section, not handled"):
        load_kit(FAULTS, "nested")


def test_nokit_corner_fails():
    with pytest.raises(ModelError, match="no corner 'nokit'"):
        load_kit(NOKIT, "nokit")


def test_subcircuit_without_mosfet_fails():
    with pytest.raises(ModelError, match="^corner tt: subcircuit nokit_open calls no MOSFET$"):
        model_cards(load_kit(FAULTS, "tt"), "nokit_open")


def test_model_without_cards_fails():
    with pytest.raises(ModelError, match="^corner tt: no model cards for nokit_pfet$"):
        model_cards(load_kit(NOKIT, "tt"), "nokit_pfet")


# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

def test_bins_in_metres():
    bins = model_bins(load_kit(BINS, "tt"), "nokit_nfet")
    assert [item.card for item in bins] == ["nokit_model.1", "nokit_model.2", "nokit_model.4",
                                            "nokit_model.3"]
    assert bins[0] == Bin("nokit_model.1", 1.5e-7, 5e-7, 4.2e-7, 5.5e-7)
    assert bins[1].wmin == pytest.approx(5.5e-7)


def test_bins_without_limits_fail():
    with pytest.raises(ModelError, match="^sizes_nobins_models.spice line 9: card nokit_model.1 "
                                         "of nokit_nfet has no bin limit wmin, wmax$"):
        model_bins(load_kit(NOBINS, "tt"), "nokit_nfet")
    with pytest.raises(ModelError, match="no bin limit lmin, lmax, wmin, wmax$"):
        model_bins(load_kit(FAULTS, "tt"), "nokit_plain")


@pytest.mark.parametrize("width, length, card", [
    (1,            0.2,           "nokit_model.1"),
    (1,            0.1 - 0.5e-9,  "nokit_model.1"),
    (0.4 - 0.5e-9, 0.2,           "nokit_model.1"),
    (10 + 0.5e-9,  0.2,           "nokit_model.1"),
    (1,            0.5 + 2e-9,    "nokit_model.2"),
    (1,            10 + 0.5e-9,   "nokit_model.3"),
])
def test_card_holding_a_size(width, length, card):
    held, edge = bin_card(load_kit(NOKIT, "tt"), "nokit_nfet", width, length, GATE)
    assert (held.name, edge) == (card, [])


@pytest.mark.parametrize("width, length", [
    (1,           0.1 - 2e-9),
    (0.4 - 2e-9,  0.2),
    (10 + 2e-9,   0.2),
    (1,           10 + 2e-9),
])
def test_size_past_every_bin_fails(width, length):
    with pytest.raises(ModelError, match="^corner tt: no bin of nokit_nfet holds W="):
        bin_card(load_kit(NOKIT, "tt"), "nokit_nfet", width, length, GATE)


def test_edge_of_agreeing_cards_is_held_by_both():
    held, edge = bin_card(load_kit(NOKIT, "tt"), "nokit_nfet", 1, 0.5 + 0.5e-9, OXIDE)
    assert (held.name, edge) == ("nokit_model.1", ["nokit_model.2"])


def test_edge_of_differing_cards_fails():
    with pytest.raises(ModelError, match="^corner tt: nokit_nfet W=1 L=0.5 sits on the edge of "
                                         "nokit_model.1 and nokit_model.2, which differ in cgso$"):
        bin_card(load_kit(NOKIT, "tt"), "nokit_nfet", 1, 0.5, GATE)
    with pytest.raises(ModelError, match="nokit_model.2 and nokit_model.3, which differ in cgdo$"):
        bin_card(load_kit(NOKIT, "tt"), "nokit_nfet", 1, 1.0, GATE)


def test_card_without_limits_holds_its_model():
    held, edge = bin_card(load_kit(FAULTS, "tt"), "nokit_plain", 100, 100, OXIDE)
    assert (held.name, edge) == ("nokit_plain", [])


# ------------------------------------------------------------------------------
# Import order
# ------------------------------------------------------------------------------

def imported(module: str) -> set[str]:
    """Every module that a source file imports, at the top or inside a function."""
    tree = ast.parse((ROOT / "undel" / f"{module}.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def test_sizes_and_handcalc_read_the_kit_through_models():
    assert "undel.models" in imported("sizes")
    assert "undel.models" in imported("handcalc")
    assert "undel.handcalc" not in imported("sizes")
    assert "undel.sizes" not in imported("handcalc")
    assert not {"undel.sizes", "undel.handcalc"} & imported("models")


@pytest.mark.parametrize("module, other", [("sizes", "handcalc"), ("handcalc", "sizes")])
def test_import_loads_not_the_other(module, other):
    script = f"import sys, undel.{module}; print('undel.{other}' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"
