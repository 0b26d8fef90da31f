# ------------------------------------------------------------------------------
# test_build.py
# View writer command line
# ------------------------------------------------------------------------------

import gdstk

from undel.build import main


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
