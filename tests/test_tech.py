# ------------------------------------------------------------------------------
# test_tech.py
# Technology table reader and platform cross-check tests
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

from undel.tech import TechError, check_platform, load_tech, platform_dir

REPO  = pathlib.Path(__file__).resolve().parents[1]
TABLE = REPO / "tech" / "sky130hs.toml"

TLEF   = "lef/sky130_fd_sc_hs.tlef"
CELLS  = "lef/sky130_fd_sc_hs_merged.lef"
GDS    = "gds/sky130_fd_sc_hs.gds"
TRACKS = "make_tracks.tcl"
FILES  = (TLEF, CELLS, GDS, TRACKS)

INV = "sky130_fd_sc_hs__inv_2"
TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"

# Well and implant boxes of the two well cells, in um
WELLS = {
    INV: {
        "areaid_sc": [(0.0, 0.0, 1.44, 3.33)],
        "nwell":     [(-0.19, 1.66, 1.63, 3.52)],
        "nsdm":      [(0.0, -0.19, 1.44, 1.66)],
        "psdm":      [(0.0, 1.66, 1.44, 3.52)],
    },
    TAP: {
        "areaid_sc": [(0.0, 0.0, 0.48, 3.33)],
        "nwell":     [(-0.19, 1.66, 0.67, 3.52)],
        "nsdm":      [(0.0, 2.04, 0.48, 3.14), (0.0, -0.19, 0.48, 0.19)],
        "psdm":      [(0.0, 3.14, 0.48, 3.52), (0.0, 0.19, 0.48, 1.275)],
    },
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def edited_table(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "sky130hs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def in_inv_macro(old, new):
    def edit(text):
        head, _, rest = text.partition(f"MACRO {INV}\n")
        body, _, tail = rest.partition(f"END {INV}\n")
        assert old in body
        return f"{head}MACRO {INV}\n{body.replace(old, new, 1)}END {INV}\n{tail}"
    return edit


def replaced(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def fake_platform(tmp_path, edits=None, omit=None, wells=None):
    real = platform_dir()
    root = tmp_path / "flow" / "platforms" / "sky130hs"
    for name in FILES:
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if name == omit:
            continue
        if edits and name in edits:
            target.write_text(edits[name]((real / name).read_text(errors="replace")))
        elif name == GDS and wells is not None:
            write_wells(target, wells)
        else:
            target.symlink_to(real / name)
    return root


def write_wells(path, wells):
    layers = load_tech(TABLE).layers
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, shapes in wells.items():
        cell = library.new_cell(name)
        for layer, boxes in shapes.items():
            number, datatype = layers[layer]
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                         layer=number, datatype=datatype))
    library.write_gds(str(path))


def damaged_wells(cell, layer, boxes):
    wells = {name: dict(shapes) for name, shapes in WELLS.items()}
    if boxes is None:
        del wells[cell]
    else:
        wells[cell][layer] = boxes
    return wells


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "undel.tech", *map(str, arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True,
                          timeout=120)


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_committed_table_matches_platform():
    tech  = load_tech(TABLE)
    lines = check_platform(tech)

    fields = {line.split()[0] for line in lines}
    assert fields >= {"site_width", "row_height", "li1_direction", "li1_pitch",
                      "li1_offset", "met1_direction", "met1_pitch", "met1_offset",
                      "rail_width_met1", "rail_width_li1", "nwell_bottom",
                      "nwell_top", "nwell_overhang", "implant_split"}
    assert any(TAP in line and "skipped" in line for line in lines)
    assert tech.layers["nwell"] == (64, 20)
    assert tech.platform["rail_cell"] == INV


@pytest.mark.parametrize("value, agrees", [
    ("1.6606", False),
    ("1.6594", False),
    ("1.6605", True),
    ("1.6604", True),
    ("1.6596", True),
])
def test_tolerance_limit(tmp_path, value, agrees):
    tech = load_tech(edited_table(tmp_path, "nwell_bottom_um  = 1.66",
                                  f"nwell_bottom_um  = {value}"))
    if agrees:
        check_platform(tech)
    else:
        with pytest.raises(TechError, match=re.escape(f"nwell_bottom_um = {value}")):
            check_platform(tech)


# ------------------------------------------------------------------------------
# Platform folder and files
# ------------------------------------------------------------------------------

def test_flow_home_unset(monkeypatch):
    tech = load_tech(TABLE)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(TechError, match="FLOW_HOME"):
        platform_dir()
    with pytest.raises(TechError, match="FLOW_HOME"):
        check_platform(tech)


def test_platform_folder_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(TechError, match="platform folder not found"):
        platform_dir()
    with pytest.raises(TechError, match="platform folder not found"):
        check_platform(load_tech(TABLE), tmp_path / "sky130hs")


@pytest.mark.parametrize("name", FILES)
def test_platform_file_missing(tmp_path, name):
    root = fake_platform(tmp_path, omit=name)
    with pytest.raises(TechError, match=re.escape(name) + ": platform file not found"):
        check_platform(load_tech(TABLE), root)


@pytest.mark.parametrize("name, edit, message", [
    (TLEF,   replaced("SIZE 0.48 BY 3.33 ;", ""),               "SITE unit has 0 SIZE"),
    (TLEF,   replaced("SIZE 0.48 BY 3.33 ;", "SIZE 0.48 3.33 ;"), "SIZE does not parse"),
    (TLEF,   replaced("SIZE 0.48 BY 3.33 ;", "SIZE 0.48 BY 3.3306 ;"), "height_um"),
    (TLEF,   replaced("SITE unit\n", "SITE hs\n"),              "no SITE unit"),
    (TLEF,   replaced("LAYER li1\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;",
                      "LAYER li1\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;"),
                                                                 "li1_direction"),
    (TLEF,   replaced("PITCH 0.37 ;", "PITCH 0.38 ;"),          "met1_pitch_um"),
    (CELLS,  in_inv_macro("RECT 0.000000 -0.245000 1.440000 0.245000 ;",
                          "RECT 0.000000 -0.245000 1.440000 ;"),  "RECT does not parse"),
    (CELLS,  in_inv_macro("RECT 0.000000 -0.245000 1.440000 0.245000 ;",
                          "RECT 0.000000 -0.245000 1.440000 0.2x ;"), "not a number"),
    (CELLS,  in_inv_macro("RECT 0.000000 3.085000 1.440000 3.575000 ;",
                          "RECT 0.000000 3.084700 1.440000 3.575300 ;"), "met1_width_um"),
    (CELLS,  in_inv_macro("RECT 0.000000  3.245000 1.440000 3.415000 ;", ""),
                                                                 "0 li1 rects"),
    (CELLS,  in_inv_macro("  PIN VGND\n", "  PIN GND\n"),        "no PIN VGND"),
    (CELLS,  replaced(f"MACRO {INV}\n", "MACRO inv\n"),          f"no MACRO {INV}"),
    (TRACKS, replaced("0.37\nmake_tracks met2", "0.38\nmake_tracks met2"), "met1_pitch_um"),
    (TRACKS, replaced("-x_offset 0.24", "-x_offset 0.24x"),     "not a number"),
    (TRACKS, replaced("make_tracks met2", "set met2"),           "line does not parse"),
    (TRACKS, replaced("make_tracks li1 ", "make_tracks li2 "),   "no make_tracks for li1"),
])
def test_damaged_platform_file(tmp_path, name, edit, message):
    root = fake_platform(tmp_path, edits={name: edit})
    with pytest.raises(TechError, match=re.escape(message)):
        check_platform(load_tech(TABLE), root)


# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

def test_written_wells_agree(tmp_path):
    lines = check_platform(load_tech(TABLE), fake_platform(tmp_path, wells=WELLS))
    assert sum(line.startswith("nwell_overhang") for line in lines) == 4


@pytest.mark.parametrize("cell, layer, boxes, message", [
    (TAP, "nwell", [(-0.19, 1.66, 0.6706, 3.52)],    f"{TAP} nwell right overhang"),
    (TAP, "nwell", [(-0.1906, 1.66, 0.67, 3.52)],    f"{TAP} nwell left overhang"),
    (INV, "nsdm",  [(0.0, -0.19, 1.44, 1.6606)],     f"{INV} nsdm top"),
    (INV, "psdm",  [(0.0, 1.6594, 1.44, 3.52)],      f"{INV} psdm bottom"),
    (INV, "nwell", WELLS[INV]["nwell"] * 2,          "2 nwell shapes"),
    (INV, "psdm",  [(0.0, 1.66, 0.72, 3.52), (0.72, 1.66, 1.44, 3.52)],
                                                     "implant_split_um is not compared"),
    (TAP, None,    None,                             f"no cell {TAP}"),
])
def test_damaged_wells(tmp_path, cell, layer, boxes, message):
    root = fake_platform(tmp_path, wells=damaged_wells(cell, layer, boxes))
    with pytest.raises(TechError, match=re.escape(message)):
        check_platform(load_tech(TABLE), root)


def test_garbled_gds(tmp_path):
    root = fake_platform(tmp_path, edits={GDS: lambda text: "not a GDS stream\n"})
    with pytest.raises(TechError, match="GDS does not parse"):
        check_platform(load_tech(TABLE), root)


# ------------------------------------------------------------------------------
# Table contents
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("section, key", [
    ("row",    "site_um"),
    ("tracks", "met1_offset_um"),
    ("rails",  "li1_width_um"),
    ("wells",  "implant_split_um"),
])
def test_section_keys(tmp_path, section, key):
    line = next(line for line in TABLE.read_text().splitlines()
                if line.startswith(f"{key} "))
    with pytest.raises(TechError, match=re.escape(f"[{section}] is missing {key}")):
        load_tech(edited_table(tmp_path, line + "\n", ""))
    with pytest.raises(TechError, match=re.escape(f"[{section}] has unknown key extra_um")):
        load_tech(edited_table(tmp_path, f"[{section}]\n", f"[{section}]\nextra_um = 1.0\n"))


@pytest.mark.parametrize("old, new, message", [
    ("height_um        = 3.33", 'height_um        = "3.33"', "not a number"),
    ("site_um          = 0.48", "site_um          = true", "not a number"),
    ("height_um        = 3.33", "height_um        = 0.0", "must be positive"),
    ("li1_offset_um    = 0.24", "li1_offset_um    = -0.001", "must not be negative"),
    ('li1_direction    = "vertical"', 'li1_direction    = "horizontal"', "must be 'vertical'"),
    ('site_name        = "unit"', 'site_name        = "a b"', "is not a name"),
    ("height_um        = 3.33", "height_um        3.33", "sky130hs.toml"),
    ("tolerance_um     = 0.0005", "tolerance_um     = 0.0025", "below half"),
    ("nwell            = [64, 20]", "nwell            = [64]", "[layers] nwell"),
    ("nwell            = [64, 20]", "nwell            = [64, 20.0]", "[layers] nwell"),
    ("nwell            = [64, 20]", 'nwell            = [64, "20"]', "[layers] nwell"),
    ("nwell            = [64, 20]", "nwell            = [-1, 20]", "[layers] nwell"),
    ("nwell            = [64, 20]", "nwell            = [64, 65536]", "[layers] nwell"),
    ("nsdm             = [93, 44]\n", "", "[layers] is missing nsdm"),
    ("diff_width           = 0.15", "diff_width           = -0.15", "[rules] diff_width"),
    ("diff_width           = 0.15", 'diff_width           = "0.15"', "[rules] diff_width"),
    ('gds              = "gds/', 'gds              = "/gds/', "[platform] gds"),
    ('gds              = "gds/', 'gds              = "../gds/', "[platform] gds"),
    ('well_cells       = ["sky130_fd_sc_hs__inv_2", "sky130_fd_sc_hs__tapvpwrvgnd_1"]',
     "well_cells       = []", "[platform] well_cells"),
    ('rail_cell        = "sky130_fd_sc_hs__inv_2"\n', "", "[platform] is missing rail_cell"),
    ("[compare]\n", "[extra]\nvalue = 1\n[compare]\n", "unknown table extra"),
])
def test_garbled_table(tmp_path, old, new, message):
    with pytest.raises(TechError, match=re.escape(message)):
        load_tech(edited_table(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("tolerance_um     = 0.0005", "tolerance_um     = 0.0024"),
    ("li1_offset_um    = 0.24", "li1_offset_um    = 0.0"),
    ("nwell            = [64, 20]", "nwell            = [64, 65535]"),
    ("diff_width           = 0.15", "diff_width           = 0"),
])
def test_table_limits_inside(tmp_path, old, new):
    load_tech(edited_table(tmp_path, old, new))


def test_table_missing(tmp_path):
    with pytest.raises(TechError, match="cannot read"):
        load_tech(tmp_path / "nokit.toml")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_passes():
    result = run_cli()
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert "nwell_bottom" in result.stdout


def test_cli_fails_on_table(tmp_path):
    result = run_cli(edited_table(tmp_path, "nwell_bottom_um  = 1.66",
                                  "nwell_bottom_um  = 1.67"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("undel.tech: ")
    assert "nwell_bottom_um" in result.stderr


def test_cli_fails_on_garbled_gds(tmp_path):
    root = fake_platform(tmp_path, edits={GDS: lambda text: "not a GDS stream\n"})
    env  = dict(os.environ, FLOW_HOME=str(root.parents[1]))
    result = run_cli(TABLE, env=env)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "GDS does not parse" in result.stderr
