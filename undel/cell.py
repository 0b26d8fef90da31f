# ------------------------------------------------------------------------------
# cell.py
# Transistor-level cell description shared by every view
# ------------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEVICE_MODELS = {
    "nfet":     "sky130_fd_pr__nfet_01v8",
    "pfet":     "sky130_fd_pr__pfet_01v8",
    "pfet_hvt": "sky130_fd_pr__pfet_01v8_hvt",
}

SUPPLY_ORDER = ("VGND", "VNB", "VPB", "VPWR")

DIRECTIONS = ("input", "output", "inout")

USES = ("signal", "power", "ground")

# Drawn sizes sit on the kit's manufacturing grid, in um
GRID_UM = 0.005


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "signal"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise CellError(f"port {self.name}: unknown direction {self.direction!r}")
        if self.use not in USES:
            raise CellError(f"port {self.name}: unknown use {self.use!r}")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float | str
    length: float | str
    fingers: int = 1

    @property
    def model(self) -> str:
        return DEVICE_MODELS[self.kind]

    @property
    def is_pfet(self) -> bool:
        return self.kind.startswith("pfet")


# Layout columns, left to right
@dataclass(frozen=True)
class Diff:
    """Source/drain contact column: net in the nfet row and in the pfet row."""
    n: str | None
    p: str | None
    strap: bool = False          # met1 over the rail stubs, for a lower source resistance


@dataclass(frozen=True)
class Gate:
    """Poly gate crossing the rows: one finger of each named device."""
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Break:
    pass


@dataclass
class Cell:
    name: str
    ports: list[Port]
    devices: list[Device] = field(default_factory=list)
    columns: list = field(default_factory=list)
    function: dict[str, str] = field(default_factory=dict)
    size_names: tuple[str, ...] = ()
    role: str = "logic"
    lef_class: str = "CORE"
    settle_ns: float = 0.0       # characterisation waits this much longer after each edge
    flop: dict[str, str] = field(default_factory=dict)   # Liberty ff group: clocked_on, next_state, clear
    footprint: str = ""          # Liberty cell_footprint, none when empty

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise CellError(f"{self.name}: no port {name}")

    @property
    def port_names(self) -> list[str]:
        return [port.name for port in self.ports]

    @property
    def signal_ports(self) -> list[Port]:
        return [port for port in self.ports if port.use == "signal"]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.name}: no device {name}")

    def resolve(self, sizes: dict[str, float]) -> "Cell":
        """Return a copy whose named widths and lengths are numbers."""
        def value(item):
            if isinstance(item, str):
                if item not in sizes:
                    raise CellError(f"{self.name}: size {item!r} not given")
                return float(sizes[item])
            return float(item)

        # A size that no device takes means the description lost a device
        # that the sizes still name, so the cell is refused before any view
        used = {item for device in self.devices for item in (device.width, device.length) if isinstance(item, str)}
        unused = sorted(set(sizes) - used)
        if unused:
            raise CellError(f"{self.name}: size {unused[0]!r} is given but no device takes it")

        devices = []
        for device in self.devices:
            width, length = value(device.width), value(device.length)
            if length < 0.15 - 1e-9:
                raise CellError(f"{self.name}/{device.name}: L {length} um under 0.15 um")
            if width < 0.42 - 1e-9:
                raise CellError(f"{self.name}/{device.name}: W {width} um under 0.42 um")
            for what, number in (("W", width), ("L", length)):
                if abs(number / GRID_UM - round(number / GRID_UM)) > 1e-6:
                    raise CellError(f"{self.name}/{device.name}: {what} {number} um off the "
                                    f"{GRID_UM} um grid")
            devices.append(Device(device.name, device.kind, device.drain, device.gate,
                                  device.source, device.body, width, length, device.fingers))
        return Cell(self.name, list(self.ports), devices, list(self.columns),
                    dict(self.function), self.size_names, self.role, self.lef_class,
                    self.settle_ns, dict(self.flop), self.footprint)

    def check(self) -> None:
        """Consistency of ports, devices and columns."""
        names = self.port_names
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: repeated port")
        if self.role == "logic":
            supplies = [port.name for port in self.ports if port.use != "signal"]
            if tuple(supplies) != SUPPLY_ORDER:
                raise CellError(f"{self.name}: supplies must be {' '.join(SUPPLY_ORDER)} after the signal pins")
            if names[-4:] != list(SUPPLY_ORDER):
                raise CellError(f"{self.name}: supplies must follow the signal pins")
        for device in self.devices:
            if device.kind not in DEVICE_MODELS:
                raise CellError(f"{self.name}/{device.name}: unknown device kind {device.kind!r}")
            body = "VPB" if device.is_pfet else "VNB"
            if device.body != body:
                raise CellError(f"{self.name}/{device.name}: body must be {body}")
            if device.fingers < 1:
                raise CellError(f"{self.name}/{device.name}: fingers must be at least 1")
        used = {}
        for column in self.columns:
            if isinstance(column, Gate):
                for name in (column.n, column.p):
                    if name is not None:
                        self.device(name)
                        used[name] = used.get(name, 0) + 1
        for device in self.devices:
            if self.columns and used.get(device.name, 0) != device.fingers:
                raise CellError(f"{self.name}/{device.name}: {device.fingers} fingers but "
                                f"{used.get(device.name, 0)} gate columns")


def load_sizes(cell_name: str, path: str | Path = "spec/sizing.toml") -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    entry = table.get(cell_name)
    if entry is None:
        raise CellError(f"{path}: no entry for {cell_name}")
    sizes = entry.get("sizes", {})
    for key, value in sizes.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CellError(f"{path}: {cell_name}.sizes.{key} is not a number")
    return dict(sizes)


def backend_name(cell_name: str, path: str | Path = "spec/sizing.toml") -> str:
    table = tomllib.loads(Path(path).read_text())
    return table.get(cell_name, {}).get("backend", "gdstk")
