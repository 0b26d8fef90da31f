# ------------------------------------------------------------------------------
# test_cell.py
# Cell description, sizes and registry
# ------------------------------------------------------------------------------

import pytest

from undel import cells
from undel.cell import Cell, CellError, Device, Port, load_sizes
from undel.cells.stages import LOGIC_SUPPLIES


def one_inverter(width=0.42, length=0.15):
    return Cell(
        name="undel__probe",
        ports=[Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
        devices=[Device("MN", "nfet", "Y", "A", "VGND", "VNB", width, length),
                 Device("MP", "pfet", "Y", "A", "VPWR", "VPB", "wp", length)],
    )


def test_every_cell_builds_and_resolves():
    for name in cells.CELLS:
        cell = cells.get(name)
        resolved = cell.resolve(load_sizes(name))
        for device in resolved.devices:
            assert isinstance(device.width, float)


def test_width_limit():
    one_inverter(0.42).resolve({"wp": 0.42})
    with pytest.raises(CellError, match="under 0.42"):
        one_inverter(0.415).resolve({"wp": 0.42})
    with pytest.raises(CellError, match="under 0.42"):
        one_inverter(0.42).resolve({"wp": 0.415})


def test_length_limit():
    one_inverter(length=0.15).resolve({"wp": 1.0})
    with pytest.raises(CellError, match="under 0.15"):
        one_inverter(length=0.145).resolve({"wp": 1.0})


def test_missing_size():
    with pytest.raises(CellError, match="'wp' not given"):
        one_inverter().resolve({})


def test_supply_order():
    cell = one_inverter()
    cell.check()
    cell.ports = [Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES[::-1]
    with pytest.raises(CellError, match="supplies"):
        cell.check()


def test_body_and_kind():
    cell = one_inverter()
    cell.devices[0] = Device("MN", "nfet", "Y", "A", "VGND", "VPB", 0.42, 0.15)
    with pytest.raises(CellError, match="body"):
        cell.check()
    cell.devices[0] = Device("MN", "nokit_fet", "Y", "A", "VGND", "VNB", 0.42, 0.15)
    with pytest.raises(CellError, match="kind"):
        cell.check()


def test_fingers_must_match_columns():
    cell = cells.get("undel__inv_2")
    device = cell.devices[0]
    cell.devices[0] = Device(device.name, device.kind, device.drain, device.gate,
                             device.source, device.body, device.width, device.length, 4)
    with pytest.raises(CellError, match="4 fingers but 3"):
        cell.check()


def test_unknown_cell():
    with pytest.raises(CellError):
        cells.get("nokit__inv_2")


def test_sizes_file_errors(tmp_path):
    with pytest.raises(CellError, match="missing"):
        load_sizes("undel__inv_2", tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[undel__inv_2\nsizes = {")
    with pytest.raises(CellError):
        load_sizes("undel__inv_2", garbled)
    text = tmp_path / "text.toml"
    text.write_text('[undel__inv_2]\nsizes = { wn = "wide" }\n')
    with pytest.raises(CellError, match="not a number"):
        load_sizes("undel__inv_2", text)
    with pytest.raises(CellError, match="no entry"):
        load_sizes("undel__clkbuf_4", text)
