# ------------------------------------------------------------------------------
# test_build.py
# View writer command line
# ------------------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from undel import cells
from undel.build import main
from undel.cell import Cell, Diff, Gate, Port
from undel.cells import div2_1
from undel.cells.stages import LOGIC_SUPPLIES, inverter
from undel.layout import gdstk_backend
from undel.layout.terminals import load_cell

CASES = Path(__file__).resolve().parent / "cases"


def test_writes_gds_with_one_top_cell(tmp_path):
    out = tmp_path / "gds" / "undel__inv_2.gds"
    assert main(["gds", "undel__inv_2", "--out", str(out)]) == 0
    library = gdstk.read_gds(out)
    assert [cell.name for cell in library.top_level()] == ["undel__inv_2"]
    assert not list(out.parent.glob("*.partial"))


def test_unknown_cell_writes_nothing(tmp_path, capsys):
    out = tmp_path / "nokit__inv_2.cdl"
    assert main(["cdl", "nokit__inv_2", "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nokit__inv_2" in error[0]
    assert not out.exists()


def test_missing_sizes_write_nothing(tmp_path, capsys):
    out = tmp_path / "undel__inv_2.v"
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[undel__inv_2]\nsizes = { wn = 0.84 }\n")
    assert main(["verilog", "undel__inv_2", "--out", str(out), "--sizing", str(sizing)]) == 1
    assert "'wp' not given" in capsys.readouterr().err
    assert not out.exists()


# ==============================================================================
# Size tables
# ==============================================================================

def build_with_tables(tmp_path, cell, *tables, view="cdl"):
    out = tmp_path / f"{cell}.{view}"
    argv = [view, cell, "--out", str(out), "--sizing", str(CASES / "build_sizes_sizing.toml")]
    for table in tables:
        argv += ["--sizes", str(CASES / table)]
    return main(argv), out


def one_error_line(capsys):
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    return error[0]


def test_sizes_accepted_at_every_corner_build(tmp_path):
    code, out = build_with_tables(tmp_path, "undel__inv_2", "build_sizes_tt.toml", "build_sizes_ss.toml")
    assert code == 0
    assert "sky130_fd_pr__pfet_01v8 w=1.2" in out.read_text()


def test_size_rejected_at_ss_writes_nothing(tmp_path, capsys):
    code, out = build_with_tables(tmp_path, "undel__inv_2", "build_sizes_tt.toml",
                                  "build_sizes_ss_rejected.toml", view="gds")
    assert code == 1
    assert one_error_line(capsys) == ("undel.build: undel__inv_2/MP0: sky130_fd_pr__pfet_01v8 W=1.2 "
                                      "L=0.15 rejected at ss: could not find a valid modelname")
    assert not out.exists()
    assert not list(tmp_path.iterdir())


def test_size_missing_from_a_table_writes_nothing(tmp_path, capsys):
    code, out = build_with_tables(tmp_path, "undel__inv_2", "build_sizes_tt_no_pfet.toml",
                                  "build_sizes_ss.toml")
    assert code == 1
    assert one_error_line(capsys) == ("undel.build: undel__inv_2/MP0: sky130_fd_pr__pfet_01v8 W=1.2 "
                                      "L=0.15 not in the size table of tt")
    assert not out.exists()


@pytest.mark.parametrize("table, message", [
    ("build_sizes_garbled.toml", "build_sizes_garbled.toml: not a size table"),
    ("nokit_sizes.toml", "nokit_sizes.toml: missing"),
    ("build_sizes_ss.toml", "build_sizes_ss.toml: a second size table of corner ss"),
])
def test_bad_table_writes_nothing(tmp_path, capsys, table, message):
    code, out = build_with_tables(tmp_path, "undel__tap_1", "build_sizes_ss.toml", table)
    assert code == 1
    assert message in one_error_line(capsys)
    assert not out.exists()


def test_tap_needs_no_table_entry(tmp_path):
    code, out = build_with_tables(tmp_path, "undel__tap_1", "build_sizes_empty.toml", view="verilog")
    assert code == 0 and out.exists()


# ==============================================================================
# Delay cells refused before any view
# ==============================================================================

def delay_sizing(tmp_path, **changes):
    sizes = {"wn_in": 0.42, "wp_in": 0.66, "wn_d1": 0.42, "wp_d1": 1.08, "wn_d2": 0.42,
             "wp_d2": 0.90, "l_d": 0.27, "wn_out": 0.60, "wp_out": 1.14}
    sizes.update(changes)
    text = ", ".join(f"{key} = {value}" for key, value in sizes.items())
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(f"[undel__dly2_1]\nsizes = {{ {text} }}\n")
    return sizing


@pytest.mark.parametrize("view", ["gds", "cdl", "verilog"])
@pytest.mark.parametrize("changes, words", [
    ({"l_d": 0.272}, "undel__dly2_1/MN1_0: L 0.272 um off the 0.005 um grid"),
    ({"wp_d1": 1.125}, "undel__dly2_1/MP1_0: pfet width 1.125 um exceeds the row"),
])
def test_delay_cell_refused_in_every_view(tmp_path, capsys, view, changes, words):
    out = tmp_path / f"undel__dly2_1.{view}"
    sizing = delay_sizing(tmp_path, **changes)
    assert main([view, "undel__dly2_1", "--out", str(out), "--sizing", str(sizing)]) == 1
    assert words in one_error_line(capsys)
    assert not out.exists()


def test_delay_cell_at_the_hvt_width_limit(tmp_path):
    out = tmp_path / "undel__dly2_1.cdl"
    sizing = delay_sizing(tmp_path, wp_d1=1.12)
    assert main(["cdl", "undel__dly2_1", "--out", str(out), "--sizing", str(sizing)]) == 0
    assert "w=1.12 l=0.27" in out.read_text()


# ==============================================================================
# Layouts the back end refuses
# ==============================================================================

@pytest.fixture
def probe_cell(monkeypatch, tmp_path):
    """Registers a cell under a probe name with an empty size entry."""
    sizing = tmp_path / "sizing.toml"

    def register(name, builder):
        monkeypatch.setitem(cells.BUILDERS, name, builder)
        sizing.write_text(f"[{name}]\nsizes = {{}}\n")
        return sizing
    return register


def refused_build(tmp_path, capsys, name, sizing):
    out = tmp_path / "gds" / f"{name}.gds"
    assert main(["gds", name, "--out", str(out), "--sizing", str(sizing)]) == 1
    assert not out.exists() and not list(out.parent.glob("*.partial"))
    return one_error_line(capsys)


def probe_inverter(columns=None, strap=False):
    devices, stage = inverter("0", "A", "Y", 2, 0.42, 0.84, strap=strap)
    return Cell("undel__probe", [Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
                devices, columns or stage, {"Y": "!A"}, ("wn", "wp"))


def test_column_plan_that_cannot_be_drawn(tmp_path, capsys, probe_cell):
    def builder():
        cell = probe_inverter()
        cell.columns = cell.columns[:1] + [Diff("Y", "Y")] + cell.columns[1:]
        return cell
    line = refused_build(tmp_path, capsys, "undel__probe", probe_cell("undel__probe", builder))
    assert "undel__probe" in line and "columns 0 and 1" in line


def test_net_the_router_cannot_place(tmp_path, capsys, probe_cell):
    sizing = probe_cell("undel__div2_1", lambda: load_cell(CASES / "div2_columns.py"))
    line = refused_build(tmp_path, capsys, "undel__div2_1", sizing)
    assert "undel__div2_1" in line and "net " in line


def test_strap_that_cuts_a_pin(tmp_path, capsys, probe_cell, monkeypatch):
    # a strap drawn the full height of the li1 track nearest the output
    # column leaves pin Y no crossing, and pin A's track clear
    real = gdstk_backend.strap_shapes

    def cutting(plan, tech):
        column = next(column for column in plan.columns if not column.is_gate and column.nets["n"] == "Y")
        steps = round((column.x - tech.li1_offset) / tech.li1_pitch)
        track = tech.li1_offset + steps * tech.li1_pitch
        return real(plan, tech) + [("met1", track - 0.05, 0.3, track + 0.05, 3.0)]
    monkeypatch.setattr(gdstk_backend, "strap_shapes", cutting)
    line = refused_build(tmp_path, capsys, "undel__probe",
                         probe_cell("undel__probe", lambda: probe_inverter(strap=True)))
    assert "undel__probe" in line and "net Y" in line and "crossing" in line


def test_reset_device_named_in_sizes_but_missing(tmp_path, capsys, monkeypatch):
    # the divider without its clear pfet, while the sizes still name it
    def builder():
        cell = div2_1.build()
        cell.devices = [device for device in cell.devices if device.name != "MPs"]
        cell.columns = [Gate("MNg3", None) if column == Gate("MNg3", "MPs") else column
                        for column in cell.columns]
        return cell
    monkeypatch.setitem(cells.BUILDERS, "undel__div2_1", builder)
    for view in ("gds", "cdl"):
        out = tmp_path / f"undel__div2_1.{view}"
        assert main([view, "undel__div2_1", "--out", str(out)]) == 1
        assert one_error_line(capsys) == "undel.build: undel__div2_1: size 'wp_clr' is given but no device takes it"
        assert not out.exists()


def test_every_divider_size_is_taken():
    assert cells.resolved("undel__div2_1").name == "undel__div2_1"
