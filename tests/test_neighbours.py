# ------------------------------------------------------------------------------
# test_neighbours.py
# hs neighbour search on stand-in edges
# ------------------------------------------------------------------------------

from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from undel import neighbours
from undel.layout.band import band_shapes
from undel.layout.gdstk_backend import Canvas, draw_template
from undel.tech import load_tech

TECH = load_tech()
ROOT = Path(__file__).resolve().parent.parent
HEIGHT = TECH.row_height
HS_WIDTH = 4.32


# ==============================================================================
# Stand-in layouts
# ==============================================================================

def undel_standin(folder: Path, width=2.88, name="undel__standin") -> Path:
    """A cell that holds the edge band on both sides and nothing else."""
    canvas = Canvas(name, TECH)
    draw_template(canvas, width, TECH)
    for x0, y0, x1, y1 in band_shapes(TECH)["npc"]:
        canvas.rect("npc", x0, y0, x1, y1)
        canvas.rect("npc", width - x1, y0, width - x0, y1)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def hs_standin(folder: Path, edges: dict[str, list[tuple]], plain=True) -> tuple[Path, Path]:
    """hs cells whose right side carries the given (layer, x0, y0, x1, y1),
    in um from that side, over the kit's usual wells and rails when plain."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    lef = []
    for name, extra in edges.items():
        canvas = Canvas(name, TECH)
        canvas.rect("areaid_sc", 0, 0, HS_WIDTH, HEIGHT)
        if plain:
            canvas.rect("nwell", -0.19, 1.66, HS_WIDTH + 0.19, 3.52)
            canvas.rect("nsdm", 0, -0.19, HS_WIDTH, 1.66)
            canvas.rect("psdm", 0, 1.66, HS_WIDTH, 3.52)
            canvas.rect("li1", 0, -0.085, HS_WIDTH, 0.085)
            canvas.rect("li1", 0, HEIGHT - 0.085, HS_WIDTH, HEIGHT + 0.085)
        for layer, x0, y0, x1, y1 in extra:
            canvas.rect(layer, HS_WIDTH + x0, y0, HS_WIDTH + x1, y1)
        library.add(canvas.cell)
        lef += [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {HS_WIDTH} BY {HEIGHT} ;", f"END {name}", ""]
    gds = folder / "hs.gds"
    library.write_gds(gds)
    cell_lef = folder / "hs.lef"
    cell_lef.write_text("\n".join(lef) + "\nEND LIBRARY\n")
    return gds, cell_lef


def run(folder: Path, edges, layouts=None, plain=True):
    gds, lef = hs_standin(folder, edges, plain)
    layouts = layouts or [undel_standin(folder)]
    out = folder / "abuts.toml"
    status = neighbours.main([str(path) for path in layouts] + ["--out", str(out), "--gds", str(gds),
                                                               "--lef", str(lef)])
    return status, out


def listed(out: Path) -> list[str]:
    text = out.read_text()
    body = text[text.index("abuts = ["):]
    return [line.strip().strip('",') for line in body.splitlines()[1:-1] if line.strip() != "]"]


# ==============================================================================
# Each rule, just inside and just past
# ==============================================================================

# (rule, shapes just inside, shapes just past), in um from the hs cell's right
# side; implant, npc and li1 cases carry only their own layer
RULE_CASES = [
    ("npc.1",   [("npc", -0.5, 1.66, 0, 2.40)],  [("npc", -0.5, 1.665, 0, 2.40)]),
    ("npc.2",   [("npc", -0.5, 0.30, 0, 0.67)],  [("npc", -0.5, 0.30, 0, 0.675)]),
    ("nsdm.2",  [("nsdm", -0.5, 1.28, 0, 2.00)], [("nsdm", -0.5, 1.285, 0, 2.00)]),
    ("nsdm.1",  [("nsdm", -0.5, 2.04, 0, 2.60)], [("nsdm", -0.5, 2.035, 0, 2.60)]),
    ("psdm.2",  [("psdm", -0.5, 1.00, 0, 2.04)], [("psdm", -0.5, 1.00, 0, 2.035)]),
    ("psdm.1",  [("psdm", -0.5, 0.70, 0, 1.28)], [("psdm", -0.5, 0.70, 0, 1.285)]),
    ("li.1",    [("li1", -0.5, -0.085, 0, 0.6)], [("li1", -0.5, -0.080, 0, 0.6)]),
    ("li.3",    [("li1", -0.5, 0.255, 0, 1.0)],  [("li1", -0.5, 0.250, 0, 1.0)]),
    # the hs n-well stops at its side and ours reaches 0.19 um past, so the
    # neck runs corner to corner: 0.19 across and 0.82 or 0.815 up
    ("nwell.1", [("nwell", -1.0, 2.70, 0, 4.2)], [("nwell", -1.0, 2.705, 0, 4.2)]),
    ("nwell.2a", [("nwell", -1.0, 0.0, 0, 0.39)], [("nwell", -1.0, 0.0, 0, 0.395)]),
]


@pytest.mark.parametrize("rule, inside, past", RULE_CASES, ids=[case[0] for case in RULE_CASES])
def test_rule_just_inside_and_just_past(tmp_path, capsys, rule, inside, past):
    (tmp_path / "inside").mkdir()
    status, out = run(tmp_path / "inside", {"sky130_fd_sc_hs__standin_1": inside}, plain=False)
    assert status == 0, capsys.readouterr().err
    lines = [line for line in out.read_text().splitlines() if line.startswith(f"#   {rule} ")]
    assert lines and "sky130_fd_sc_hs__standin_1" in lines[0]

    (tmp_path / "past").mkdir()
    status, out = run(tmp_path / "past", {"sky130_fd_sc_hs__standin_1": past}, plain=False)
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and not out.exists()
    assert len(error) == 1 and error[0].startswith(f"undel.neighbours: {rule}: sky130_fd_sc_hs__standin_1")


def test_hvtp_against_a_band_without_it(tmp_path, capsys):
    # The band holds no hvtp, so an hs hvtp at its side meets nothing
    status, out = run(tmp_path, {"sky130_fd_sc_hs__standin_1": [("hvtp", -0.5, 2.0, 0, 3.0)]})
    assert status == 0, capsys.readouterr().err
    assert "hvtp" not in out.read_text()


@pytest.mark.parametrize("kind, hs_y, expected", [
    ("width", (2.62, 3.5), 0.38), ("width", (2.625, 3.5), 0.375),
    ("space", (3.38, 3.6), 0.38), ("space", (3.375, 3.6), 0.375),
])
def test_measure_on_hvtp(kind, hs_y, expected):
    def box(x0, y0, x1, y1):
        return db.Region(db.Box(*(neighbours.units(value) for value in (x0, y0, x1, y1))))
    undel = box(0, 2.0, 0.38, 3.0)
    hs = box(-0.38, hs_y[0], 0, hs_y[1])
    rule = neighbours.Rule("hvtp", "hvtp", kind, 0.38)
    assert neighbours.measure(undel, hs, rule, 0.38) == pytest.approx(expected)


def test_plain_hs_edge_names_no_neighbour(tmp_path, capsys):
    status, out = run(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    assert status == 0, capsys.readouterr().err
    assert listed(out) == []


# ==============================================================================
# Worst edge, in both orders
# ==============================================================================

@pytest.mark.parametrize("first_gap, second_gap", [(0.30, 0.35), (0.35, 0.30)])
def test_least_gap_wins_in_either_order(tmp_path, capsys, first_gap, second_gap):
    top = TECH.rules["edge_npc_bottom"]
    edges = {
        "sky130_fd_sc_hs__first_1": [("npc", -0.5, 0.0, 0, round(top - first_gap, 3))],
        "sky130_fd_sc_hs__second_1": [("npc", -0.5, 0.0, 0, round(top - second_gap, 3))],
    }
    status, out = run(tmp_path, edges)
    assert status == 0, capsys.readouterr().err
    closer = "first" if first_gap < second_gap else "second"
    line = next(line for line in out.read_text().splitlines() if line.startswith("#   npc.2 "))
    assert f"sky130_fd_sc_hs__{closer}_1" in line
    assert f"{min(first_gap, second_gap):.3f} um" in line
    assert listed(out) == [f"sky130_fd_sc_hs__{closer}_1"]


def test_both_sides_of_each_hs_cell_are_read(tmp_path, capsys):
    # A feature on the hs cell's left side faces a flipped neighbour
    edges = {"sky130_fd_sc_hs__standin_1": [("npc", -HS_WIDTH, 0.0, -HS_WIDTH + 0.5, 0.60)]}
    status, out = run(tmp_path, edges)
    assert status == 0, capsys.readouterr().err
    line = next(line for line in out.read_text().splitlines() if line.startswith("#   npc.2 "))
    assert "left  side  0.340 um" in line


# ==============================================================================
# Junction count
# ==============================================================================

def test_junction_formula():
    assert neighbours.junctions(6, 17) == 486
    assert neighbours.junctions(6, 18) == 510
    assert neighbours.junctions(3, 0) == 21


def test_run_past_500_junctions_fails(tmp_path, capsys):
    edges = {
        "sky130_fd_sc_hs__first_1": [("npc", -0.5, 0.0, 0, 0.60)],
        "sky130_fd_sc_hs__second_1": [("li1", -0.5, 0.30, 0, 1.0)],
    }
    layout = undel_standin(tmp_path)
    status, out = run(tmp_path, edges, layouts=[layout] * 13)
    assert status == 0, capsys.readouterr().err
    assert "= 455 side-by-side" in out.read_text()
    out.unlink()

    status, out = run(tmp_path, edges, layouts=[layout] * 14)
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and not out.exists()
    assert error == ["undel.neighbours: 2 neighbours and 14 row cells give 518 junctions, "
                     "over the 500 a run lays"]


# ==============================================================================
# Bad input
# ==============================================================================

def refused(tmp_path, capsys, gds, lef) -> list[str]:
    """stderr of a run that must stop with nothing written."""
    out = tmp_path / "abuts.toml"
    status = neighbours.main([str(undel_standin(tmp_path)), "--out", str(out), "--gds", str(gds),
                              "--lef", str(lef)])
    assert status == 1 and not out.exists()
    return capsys.readouterr().err.strip().splitlines()


def test_unreadable_gds_fails_with_one_line(tmp_path, capsys):
    gds, lef = hs_standin(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    gds.write_bytes(b"this is not a stream file\n")
    error = refused(tmp_path, capsys, gds, lef)
    assert len(error) == 1 and error[0].startswith(f"undel.neighbours: {gds}: can't be read as GDS")


def test_missing_gds_fails_with_one_line(tmp_path, capsys):
    _, lef = hs_standin(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    error = refused(tmp_path, capsys, tmp_path / "absent.gds", lef)
    assert len(error) == 1 and "absent.gds: can't be read as GDS" in error[0]


def test_lef_without_hs_core_cell_fails(tmp_path, capsys):
    gds, lef = hs_standin(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    lef.write_text(lef.read_text().replace("CLASS CORE", "CLASS BLOCK"))
    assert refused(tmp_path, capsys, gds, lef) == [f"undel.neighbours: {lef}: no hs core cell"]


def test_gds_without_the_lef_cells_fails(tmp_path, capsys):
    gds, lef = hs_standin(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    lef.write_text(lef.read_text().replace("standin_1", "elsewhere_1"))
    assert refused(tmp_path, capsys, gds, lef) == [
        "undel.neighbours: sky130_fd_sc_hs__elsewhere_1 is in the hs LEF but not in the hs GDS"]


def test_missing_lef_fails(tmp_path, capsys):
    gds, _ = hs_standin(tmp_path, {"sky130_fd_sc_hs__standin_1": []})
    error = refused(tmp_path, capsys, gds, tmp_path / "absent.lef")
    assert len(error) == 1 and "absent.lef: can't be read" in error[0]


# ==============================================================================
# The committed list
# ==============================================================================

ROW_CELLS = ["undel__inv_2", "undel__clkbuf_4", "undel__dly2_1", "undel__dly4_1", "undel__div2_1",
             "undel__tap_1"]


def first_difference(committed: str, built: str) -> str | None:
    for number, (old, new) in enumerate(zip(committed.splitlines(), built.splitlines()), start=1):
        if old != new:
            return f"line {number}: committed {old!r}, built {new!r}"
    if len(committed.splitlines()) != len(built.splitlines()):
        return "the files differ in length"
    return None


def test_committed_list_is_current(tmp_path, capsys):
    from undel import cells
    from undel.cell import load_sizes
    from undel.layout import draw
    layouts = []
    for name in ROW_CELLS:
        library = draw(cells.get(name).resolve(load_sizes(name)), TECH)
        layouts.append(tmp_path / f"{name}.gds")
        library.write_gds(layouts[-1])
    out = tmp_path / "abuts.toml"
    assert neighbours.main([str(path) for path in layouts] + ["--out", str(out)]) == 0, capsys.readouterr().err
    difference = first_difference((ROOT / "signoff" / "abuts.toml").read_text(), out.read_text())
    assert difference is None, f"signoff/abuts.toml is not what undel.neighbours writes: {difference}"


def test_list_edited_by_hand_is_found():
    committed = (ROOT / "signoff" / "abuts.toml").read_text()
    edited = committed.replace("abuts = [\n", 'abuts = [\n    "sky130_fd_sc_hs__inv_2",\n')
    assert first_difference(edited, committed).startswith("line ")
    assert first_difference(committed, committed) is None
    assert first_difference(committed + "\n", committed) == "the files differ in length"
