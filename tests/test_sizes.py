# ------------------------------------------------------------------------------
# test_sizes.py
# Size table against the kit's bins at tt and ss
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from undel.sizes import (Size, SizeError, bin_edges, main, offenders, read_table,
                         size_table, sizes_in_use, write_table)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
BINS   = CASES / "sizes_bins.lib.spice"
NOBINS = CASES / "sizes_nobins.lib.spice"

HVT_SHORT   = Size("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.55)
HVT_WIDER   = Size("sky130_fd_pr__pfet_01v8_hvt", 0.48, 0.55)
NFET_NARROW = Size("sky130_fd_pr__nfet_01v8", 0.36, 0.15)
CANDIDATES  = [HVT_SHORT, HVT_WIDER, NFET_NARROW]

# 0.55 um is wmax of one nfet bin and wmin of the next, 0.5 um likewise in L
HVT_EDGE   = Size("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5)
NFET_EDGE  = Size("sky130_fd_pr__nfet_01v8", 0.55, 0.15)
NFET_BELOW = Size("sky130_fd_pr__nfet_01v8", 0.54, 0.15)
NFET_ABOVE = Size("sky130_fd_pr__nfet_01v8", 0.56, 0.15)
EDGE_CASES = [HVT_EDGE, NFET_EDGE, NFET_BELOW, NFET_ABOVE]


# One table a corner, both corners at once: each session costs a model load.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizes")
    used = sizes_in_use(ROOT / "spec" / "sizing.toml")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(size_table, used + CANDIDATES + EDGE_CASES, corner,
                                       folder / corner)
                   for corner in ("tt", "ss")}
        return folder, used, {corner: future.result() for corner, future in futures.items()}


@pytest.fixture(scope="module")
def tables(runs):
    return runs[2]


# ------------------------------------------------------------------------------
# Runs with the kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_sizes_run(runs, corner):
    _, used, tables = runs
    table = tables[corner]
    rejected = [f"{size}: {table[size]}" for size in used if table[size] != "ok"]
    assert not rejected, f"{corner} rejects sizes in use: " + "; ".join(rejected)


def test_known_bad_sizes(tables):
    assert tables["tt"][HVT_SHORT] == "ok"
    reason = tables["ss"][HVT_SHORT]
    assert "Pclm" in reason and "not positive" in reason and "phighvt_model.45" in reason
    assert tables["ss"][HVT_WIDER] == "ok"
    for corner in ("tt", "ss"):
        assert tables[corner][NFET_NARROW] == "could not find a valid modelname"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bin_edges_rejected(tables, corner):
    table = tables[corner]
    assert table[NFET_EDGE] == "on the edge of bins nshort_model.48 and nshort_model.40 (W = 0.55 um)"
    assert table[HVT_EDGE] == "on the edge of bins phighvt_model.46 and phighvt_model.45 (L = 0.5 um)"
    assert table[NFET_BELOW] == "ok"
    assert table[NFET_ABOVE] == "ok"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_edge_sizes_left_out_of_sessions(runs, corner):
    folder, _, _ = runs
    decks = "".join(deck.read_text() for deck in (folder / corner).glob("session*.cir"))
    assert "w=0.54 l=0.15" in decks
    assert "w=0.55 l=0.15" not in decks and "w=0.42 l=0.5\n" not in decks


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_sizes_off_bin_edges(corner):
    assert bin_edges(sizes_in_use(ROOT / "spec" / "sizing.toml"), corner) == {}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sessions_stay_within_count(runs, corner):
    folder, _, tables = runs
    assert len(list((folder / corner).glob("session*.cir"))) <= len(tables[corner]) + 1


# ------------------------------------------------------------------------------
# Refusals before any session
# ------------------------------------------------------------------------------

def test_nokit_corner_fails(tmp_path):
    with pytest.raises(SizeError, match="no corner 'nokit'"):
        size_table(CANDIDATES, "nokit", tmp_path)
    assert not list(tmp_path.glob("session*"))


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(SizeError, match="model library missing"):
        size_table(CANDIDATES, "tt", tmp_path, library=tmp_path / "nokit.lib.spice")


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizeError, match="PDK_ROOT"):
        size_table(CANDIDATES, "tt", tmp_path)


def test_garbled_candidates_fail(tmp_path):
    with pytest.raises(SizeError, match="not a size"):
        size_table([("sky130_fd_pr__nfet_01v8", 0.42)], "tt", tmp_path)
    with pytest.raises(SizeError, match="positive"):
        size_table([("sky130_fd_pr__nfet_01v8", -0.42, 0.15)], "tt", tmp_path)
    with pytest.raises(SizeError, match="no sizes"):
        size_table([], "tt", tmp_path)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SizeError, match="ngspice did not start"):
        size_table(CANDIDATES, "tt", tmp_path, ngspice=str(tmp_path / "ngspice"))


def test_sizes_in_use_of_the_cells():
    assert sizes_in_use(CASES / "sizes_sizing.toml") == [
        Size("sky130_fd_pr__nfet_01v8", 0.42, 0.3),
        Size("sky130_fd_pr__nfet_01v8", 0.42, 0.6),
        Size("sky130_fd_pr__nfet_01v8", 0.64, 0.15),
        Size("sky130_fd_pr__nfet_01v8", 0.84, 0.15),
        Size("sky130_fd_pr__pfet_01v8", 1.2, 0.15),
        Size("sky130_fd_pr__pfet_01v8_hvt", 0.84, 0.3),
        Size("sky130_fd_pr__pfet_01v8_hvt", 0.84, 0.6),
    ]


def test_garbled_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text('[undel__inv_2]\nsizes = { wn = "wide", wp = 1.2 }\n')
    with pytest.raises(SizeError, match="not a number"):
        sizes_in_use(sizing)


# ------------------------------------------------------------------------------
# Bin edges of a made-up library
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, length, reason", [
    (0.55,   0.3,    "nokit_model.1 and nokit_model.2 (W = 0.55 um)"),
    (0.55,   0.7,    "nokit_model.3 and nokit_model.4 (W = 0.55 um)"),
    (0.45,   0.5,    "nokit_model.1 and nokit_model.3 (L = 0.5 um)"),
    (0.8,    0.5,    "nokit_model.2 and nokit_model.4 (L = 0.5 um)"),
    (0.5491, 0.3,    "nokit_model.1 and nokit_model.2 (W = 0.5491 um)"),
    (0.5509, 0.3,    "nokit_model.1 and nokit_model.2 (W = 0.5509 um)"),
    (0.55,   1.0009, "nokit_model.3 and nokit_model.4 (W = 0.55 um)"),
])
def test_made_up_edges(width, length, reason):
    size = Size("nokit_nfet", width, length)
    assert bin_edges([size], "tt", BINS) == {size: "on the edge of bins " + reason}


@pytest.mark.parametrize("width, length", [
    (0.5489, 0.3), (0.5511, 0.3), (0.55, 1.0011), (0.42, 0.3), (0.8, 0.3), (0.8, 0.7),
])
def test_made_up_sizes_off_edges(width, length):
    assert bin_edges([Size("nokit_nfet", width, length)], "tt", BINS) == {}


def test_made_up_corner_names_four_pairs():
    size = Size("nokit_nfet", 0.55, 0.5)
    reasons = bin_edges([size], "tt", BINS)[size].split("; ")
    assert sorted(reasons) == sorted("on the edge of bins " + pair for pair in (
        "nokit_model.1 and nokit_model.2 (W = 0.55 um)",
        "nokit_model.3 and nokit_model.4 (W = 0.55 um)",
        "nokit_model.1 and nokit_model.3 (L = 0.5 um)",
        "nokit_model.2 and nokit_model.4 (L = 0.5 um)"))


def test_edges_alone_need_no_session(tmp_path):
    sizes = [Size("nokit_nfet", 0.55, 0.3), Size("nokit_nfet", 0.45, 0.5)]
    table = size_table(sizes, "tt", tmp_path / "run", library=BINS,
                       ngspice=str(tmp_path / "ngspice"))
    assert all(reason.startswith("on the edge of bins") for reason in table.values())
    assert set(table) == set(sizes)
    assert not list((tmp_path / "run").glob("session*"))


def test_edges_add_no_session(tmp_path):
    inside, edge = Size("nokit_nfet", 0.8, 0.3), Size("nokit_nfet", 0.55, 0.3)
    ngspice = stand_in(tmp_path, "vdsize0#branch = 2.0e-04", 0)
    table = size_table([edge, inside], "tt", tmp_path / "run", library=BINS, ngspice=ngspice)
    assert table[inside] == "ok"
    assert table[edge].startswith("on the edge of bins nokit_model.1 and nokit_model.2")
    decks = list((tmp_path / "run").glob("session*.cir"))
    assert len(decks) == 1
    assert "xsize0 " in decks[0].read_text() and "xsize1 " not in decks[0].read_text()


def test_cards_without_bin_limits_fail(tmp_path):
    with pytest.raises(SizeError) as error:
        size_table([Size("nokit_nfet", 0.55, 0.3)], "tt", tmp_path, library=NOBINS,
                   ngspice=str(tmp_path / "ngspice"))
    message = str(error.value)
    assert "\n" not in message
    assert "card nokit_model.1 of nokit_nfet has no bin limit wmin, wmax" in message
    assert not list(tmp_path.glob("session*"))


def test_model_without_cards_fails():
    with pytest.raises(SizeError, match="no model cards for nokit_pfet"):
        bin_edges([Size("nokit_pfet", 0.8, 0.3)], "tt", BINS)


def test_missing_model_file_fails(tmp_path):
    library = tmp_path / "nokit.lib.spice"
    library.write_text(".lib tt\n.include nokit_models.spice\n.endl tt\n")
    with pytest.raises(SizeError, match="missing file nokit_models.spice"):
        bin_edges([Size("nokit_nfet", 0.8, 0.3)], "tt", library)


# ------------------------------------------------------------------------------
# Session logs
# ------------------------------------------------------------------------------

def test_offender_from_missing_bin():
    log = (CASES / "sizes_session_modelname.txt").read_text()
    assert offenders(log) == {0: "could not find a valid modelname"}


def test_offender_from_parameter_check():
    log = (CASES / "sizes_session_fatal.txt").read_text()
    assert offenders(log) == {3: "Dsub = -0.0586198 is negative; Pclm = -0.145303 is not positive "
                                 "(phighvt_model.45)"}


@pytest.mark.parametrize("case", ["sizes_session_warning_first.txt", "sizes_session_warning_last.txt"])
def test_warnings_blame_nobody(case):
    blamed = offenders((CASES / case).read_text())
    assert list(blamed) == [3]


def test_clean_log_blames_nobody():
    assert offenders("vdsize0#branch = 1e-4\nvhigh#branch = -1e-4\n") == {}


# ------------------------------------------------------------------------------
# Session count with a stand-in ngspice that always fails
# ------------------------------------------------------------------------------

def stand_in(tmp_path, output, code):
    script = tmp_path / "stand_in_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    return str(script)


def test_unblamed_failure_halves_within_count(tmp_path):
    ngspice = stand_in(tmp_path, "Error: circuit not parsed.", 1)
    table = size_table(CANDIDATES[:2], "tt", tmp_path / "two", ngspice=ngspice)
    assert set(table.values()) == {"Error: circuit not parsed."}
    assert len(list((tmp_path / "two").glob("session*.cir"))) == 3


def test_unblamed_failure_past_count_fails(tmp_path):
    ngspice = stand_in(tmp_path, "Error: circuit not parsed.", 1)
    with pytest.raises(SizeError, match="4 sessions used, still open"):
        size_table(CANDIDATES, "tt", tmp_path / "three", ngspice=ngspice)


def test_models_not_loading_fail(tmp_path):
    ngspice = stand_in(tmp_path, "Error: Could not find library file nokit.lib.spice", 1)
    with pytest.raises(SizeError, match="models did not load"):
        size_table(CANDIDATES, "tt", tmp_path / "run", ngspice=ngspice)
    assert len(list((tmp_path / "run").glob("session*.cir"))) == 1


def test_zero_drain_current_is_rejected(tmp_path):
    ngspice = stand_in(tmp_path, "vdsize0#branch = 2.0e-04\nvdsize1#branch = 0.0e+00", 0)
    table = size_table(CANDIDATES[:2], "tt", tmp_path / "run", ngspice=ngspice)
    first, second = sorted(CANDIDATES[:2])
    assert table[first] == "ok"
    assert table[second].startswith("no drain current")


# ------------------------------------------------------------------------------
# Table file and command line
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    table = {HVT_SHORT: 'Dsub = -0.0586 is "negative"', HVT_WIDER: "ok"}
    write_table(tmp_path / "ss.toml", table, "ss")
    assert read_table(tmp_path / "ss.toml") == ("ss", table)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(SizeError, match="missing"):
        read_table(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text('corner = "tt"\n[[size]]\nmodel = "x"\n')
    with pytest.raises(SizeError, match="not a size table"):
        read_table(tmp_path / "bad.toml")


def test_command_line_nokit_corner(tmp_path, capsys):
    out = tmp_path / "nokit.toml"
    assert main(["--corner", "nokit", "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nokit" in error[0]
    assert not out.exists()


def stand_in_run(monkeypatch, result):
    monkeypatch.setattr("undel.sizes.sizes_in_use", lambda sizing: [HVT_SHORT])
    monkeypatch.setattr("undel.sizes.size_table", lambda sizes, corner, folder: {HVT_SHORT: result})


def test_rejected_size_in_use_fails_by_default(tmp_path, monkeypatch, capsys):
    stand_in_run(monkeypatch, "Pclm = -0.145303 is not positive (phighvt_model.45)")
    out = tmp_path / "ss.toml"
    assert main(["--corner", "ss", "--out", str(out)]) == 1
    assert "in use but rejected" in capsys.readouterr().err
    assert read_table(out)[1][HVT_SHORT].startswith("Pclm")


def test_report_only_writes_the_table_and_passes(tmp_path, monkeypatch, capsys):
    stand_in_run(monkeypatch, "Pclm = -0.145303 is not positive (phighvt_model.45)")
    out = tmp_path / "ss.toml"
    assert main(["--corner", "ss", "--out", str(out), "--report-only"]) == 0
    assert capsys.readouterr().err.count("in use but rejected") == 1
    assert read_table(out) == ("ss", {HVT_SHORT: "Pclm = -0.145303 is not positive (phighvt_model.45)"})


def test_report_only_still_fails_without_a_table(tmp_path, capsys):
    out = tmp_path / "nokit.toml"
    assert main(["--corner", "nokit", "--out", str(out), "--report-only"]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ('[[size]]\nmodel = "x"\nwidth = 1.0\nlength = 0.15\nresult = "ok"\n', "corner"),
    ('corner = 3\n', "not a name"),
    ('corner = "tt"\n[[size]]\nmodel = "x"\nwidth = 1.0\nlength = 0.15\nresult = 0\n', "not a text"),
    ('corner = "tt"\n' + 2 * '[[size]]\nmodel = "x"\nwidth = 1.0\nlength = 0.15\nresult = "ok"\n',
     "twice"),
    ('corner = "tt"\n[[size]]\nmodel = "x"\nwidth = -1.0\nlength = 0.15\nresult = "ok"\n', "positive"),
])
def test_incomplete_table_fails(tmp_path, text, message):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match=message):
        read_table(path)
