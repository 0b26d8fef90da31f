# ------------------------------------------------------------------------------
# tech.py
# Technology table reader and platform cross-check
# ------------------------------------------------------------------------------

from __future__ import annotations

import contextlib
import math
import os
import pathlib
import sys
import tomllib
from dataclasses import dataclass

import gdstk

DEFAULT_PATH = "tech/sky130hs.toml"
PLATFORM     = "sky130hs"

# The tolerance must stay below half the 0.005 um manufacturing grid, so a
# shape moved by one grid step can never pass the comparison.
GRID         = 0.005


# ------------------------------------------------------------------------------
# Table schema
# ------------------------------------------------------------------------------

# table -> key -> (Tech field, kind)
SCHEMA = {
    "row": {
        "height_um":         ("row_height",      "length"),
        "site_um":           ("site_width",      "length"),
        "site_name":         ("site_name",       "name"),
    },
    "tracks": {
        "li1_direction":     (None,              "vertical"),
        "li1_pitch_um":      ("li1_pitch",       "length"),
        "li1_offset_um":     ("li1_offset",      "offset"),
        "met1_direction":    (None,              "horizontal"),
        "met1_pitch_um":     ("met1_pitch",      "length"),
        "met1_offset_um":    ("met1_offset",     "offset"),
    },
    "rails": {
        "met1_width_um":     ("rail_width_met1", "length"),
        "li1_width_um":      ("rail_width_li1",  "length"),
    },
    "wells": {
        "nwell_bottom_um":   ("nwell_bottom",    "length"),
        "nwell_top_um":      ("nwell_top",       "length"),
        "nwell_overhang_um": ("nwell_overhang",  "length"),
        "implant_split_um":  ("implant_split",   "length"),
    },
    "compare": {
        "tolerance_um":      ("tolerance",       "length"),
    },
}

PLATFORM_KEYS = {
    "technology_lef":  "file",
    "cell_lef":        "file",
    "gds":             "file",
    "tracks":          "file",
    "rail_cell":       "name",
    "well_cells":      "names",
}

TABLES      = set(SCHEMA) | {"platform", "layers", "rules"}
WELL_LAYERS = ("nwell", "nsdm", "psdm", "areaid_sc")
LAYER_MAX   = 65535

FIELD_KEYS = {
    field: f"[{table}] {key}"
    for table, keys in SCHEMA.items()
    for key, (field, _) in keys.items()
    if field
}


# ------------------------------------------------------------------------------
# Table record
# ------------------------------------------------------------------------------

class TechError(Exception):

    def __init__(self, message):
        super().__init__(" ".join(str(message).split()))


@dataclass(frozen=True)
class Tech:
    row_height:      float
    site_width:      float
    site_name:       str
    li1_pitch:       float
    li1_offset:      float
    met1_pitch:      float
    met1_offset:     float
    rail_width_met1: float
    rail_width_li1:  float
    nwell_bottom:    float
    nwell_top:       float
    nwell_overhang:  float
    implant_split:   float
    tolerance:       float
    layers:          dict[str, tuple[int, int]]
    rules:           dict[str, float]
    platform:        dict
    path:            pathlib.Path


# ------------------------------------------------------------------------------
# Table loading
# ------------------------------------------------------------------------------

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def _is_name(value):
    return isinstance(value, str) and value != "" and value.split() == [value]


def _table(data, name, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise TechError(f"{path}: [{name}] is missing or is not a table")
    return table


def _exact_keys(table, expected, name, path):
    missing = sorted(set(expected) - set(table))
    unknown = sorted(set(table) - set(expected))
    if missing:
        raise TechError(f"{path}: [{name}] is missing {', '.join(missing)}")
    if unknown:
        raise TechError(f"{path}: [{name}] has unknown key {', '.join(unknown)}")


def _value(value, kind, where, path):
    if kind in ("length", "offset"):
        if not _is_number(value):
            raise TechError(f"{path}: {where} = {value!r} is not a number")
        if kind == "length" and value <= 0:
            raise TechError(f"{path}: {where} = {value!r} must be positive")
        if kind == "offset" and value < 0:
            raise TechError(f"{path}: {where} = {value!r} must not be negative")
        return float(value)

    if kind == "name":
        if not _is_name(value):
            raise TechError(f"{path}: {where} = {value!r} is not a name")
        return value

    # a fixed direction, because the track columns read below depend on it
    if value != kind:
        raise TechError(f"{path}: {where} = {value!r} must be {kind!r}")
    return value


def _platform(table, path):
    _exact_keys(table, PLATFORM_KEYS, "platform", path)
    for key, kind in PLATFORM_KEYS.items():
        value = table[key]
        where = f"[platform] {key} = {value!r}"
        if kind == "file":
            if not isinstance(value, str) or value == "" \
                    or pathlib.PurePosixPath(value).is_absolute() \
                    or ".." in pathlib.PurePosixPath(value).parts:
                raise TechError(f"{path}: {where} is not a path inside the platform")
        elif kind == "name":
            if not _is_name(value):
                raise TechError(f"{path}: {where} is not a cell name")
        elif not isinstance(value, list) or not value \
                or not all(_is_name(item) for item in value):
            raise TechError(f"{path}: {where} is not a list of cell names")
    return dict(table)


def _layers(table, path):
    layers = {}
    for name, value in table.items():
        if not isinstance(value, list) or len(value) != 2 or not all(
                isinstance(item, int) and not isinstance(item, bool)
                and 0 <= item <= LAYER_MAX for item in value):
            raise TechError(f"{path}: [layers] {name} = {value!r} is not "
                            f"two integers from 0 to {LAYER_MAX}")
        layers[name] = (value[0], value[1])
    missing = [name for name in WELL_LAYERS if name not in layers]
    if missing:
        raise TechError(f"{path}: [layers] is missing {', '.join(missing)}")
    return layers


def _rules(table, path):
    if not table:
        raise TechError(f"{path}: [rules] is empty")
    rules = {}
    for name, value in table.items():
        if not _is_number(value) or value < 0:
            raise TechError(f"{path}: [rules] {name} = {value!r} is not a "
                            f"non-negative number")
        rules[name] = float(value)
    return rules


def load_tech(path=DEFAULT_PATH):
    path = pathlib.Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise TechError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}: {error}") from error

    unknown = sorted(set(data) - TABLES)
    if unknown:
        raise TechError(f"{path}: unknown table {', '.join(unknown)}")

    fields = {}
    for name, keys in SCHEMA.items():
        table = _table(data, name, path)
        _exact_keys(table, keys, name, path)
        for key, (field, kind) in keys.items():
            value = _value(table[key], kind, f"[{name}] {key}", path)
            if field:
                fields[field] = value

    if fields["tolerance"] >= GRID / 2:
        raise TechError(f"{path}: [compare] tolerance_um = {fields['tolerance']:g} "
                        f"must be below half the {GRID:g} um grid")

    return Tech(**fields,
                layers=_layers(_table(data, "layers", path), path),
                rules=_rules(_table(data, "rules", path), path),
                platform=_platform(_table(data, "platform", path), path),
                path=path)


# ------------------------------------------------------------------------------
# Platform files
# ------------------------------------------------------------------------------

def platform_dir():
    flow = os.environ.get("FLOW_HOME", "").strip()
    if not flow:
        raise TechError("FLOW_HOME is not set, so the sky130hs platform "
                        "cannot be found")
    root = pathlib.Path(flow) / "platforms" / PLATFORM
    if not root.is_dir():
        raise TechError(f"{root}: platform folder not found")
    return root


def _platform_file(tech, root, key):
    name = tech.platform[key]
    file = root / name
    if not file.is_file():
        raise TechError(f"{file}: platform file not found ([platform] {key})")
    return name, file


def _read_text(tech, root, key):
    name, file = _platform_file(tech, root, key)
    try:
        return name, file, file.read_text(errors="replace")
    except OSError as error:
        raise TechError(f"{file}: cannot read ({error.strerror})") from error


def _number(text, file, line, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TechError(f"{file}:{line}: {what} {text!r} is not a number")
    return value


# ------------------------------------------------------------------------------
# LEF reading
# ------------------------------------------------------------------------------

def _lef_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            lines.append((number, words))
    return lines


def _lef_block(lines, kind, name, file):
    # Headers without a semicolon only, so "LAYER li1 ;" inside a VIA or
    # MACRO never opens a block.
    body = None
    for number, words in lines:
        if body is None:
            if words == [kind, name]:
                body = []
        elif words == ["END", name]:
            return body
        else:
            body.append((number, words))
    if body is None:
        raise TechError(f"{file}: no {kind} {name}")
    raise TechError(f"{file}: {kind} {name} has no END {name}")


def _lef_statement(body, keyword, file, where):
    found = [(number, words) for number, words in body if words[0] == keyword]
    if len(found) != 1:
        raise TechError(f"{file}: {where} has {len(found)} {keyword} "
                        f"statements, expected one")
    number, words = found[0]
    if words[-1] != ";":
        raise TechError(f"{file}:{number}: {keyword} statement does not parse")
    return number, words[1:-1]


def _lef_size(body, file, where):
    number, words = _lef_statement(body, "SIZE", file, where)
    if len(words) != 3 or words[1] != "BY":
        raise TechError(f"{file}:{number}: {where} SIZE does not parse")
    return (_number(words[0], file, number, "SIZE width"),
            _number(words[2], file, number, "SIZE height"))


def _lef_rect(words, file, number):
    values = words[1:-1] if words[-1] == ";" else None
    if values and values[0] == "MASK":
        values = values[2:]
    if not values or len(values) != 4:
        raise TechError(f"{file}:{number}: RECT does not parse")
    x0, y0, x1, y1 = (_number(value, file, number, "RECT coordinate")
                      for value in values)
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def _macro_shapes(body, file, cell):
    pins = {}
    obs  = {}
    pin = layer = None
    in_port = in_obs = False

    for number, words in body:
        keyword = words[0]
        if keyword == "PIN" and len(words) == 2:
            pin = words[1]
            pins.setdefault(pin, {})
            layer = None
        elif keyword == "PORT":
            in_port = True
        elif keyword == "OBS":
            in_obs = True
            layer = None
        elif keyword == "END":
            if len(words) == 2 and words[1] == pin:
                pin = None
            elif in_port:
                in_port = False
            elif in_obs:
                in_obs = False
            layer = None
        elif keyword == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise TechError(f"{file}:{number}: LAYER statement does not parse")
            layer = words[1]
        elif keyword == "RECT":
            rect = _lef_rect(words, file, number)
            if layer is None:
                raise TechError(f"{file}:{number}: RECT outside a LAYER in {cell}")
            if in_obs:
                obs.setdefault(layer, []).append(rect)
            elif pin is not None and in_port:
                pins[pin].setdefault(layer, []).append(rect)

    return pins, obs


# ------------------------------------------------------------------------------
# GDS reading
# ------------------------------------------------------------------------------

@contextlib.contextmanager
def _quiet_stderr():
    # gdstk reports read errors on file descriptor 2 itself. Mute it while
    # reading, because the TechError raised afterwards is the one line the
    # build log should carry.
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 2)
        yield
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def _read_gds(file):
    try:
        with _quiet_stderr():
            library = gdstk.read_gds(str(file), unit=1e-6)
    except OSError as error:
        raise TechError(f"{file}: GDS does not parse") from error
    return {cell.name: cell for cell in library.cells}


def _boxes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


# ------------------------------------------------------------------------------
# Platform comparison
# ------------------------------------------------------------------------------

class _Ledger:

    def __init__(self, tech):
        self.tech  = tech
        self.lines = []

    def agree(self, field, found, source):
        expected = getattr(self.tech, field)
        # Round off float noise so a value exactly at the tolerance agrees.
        if round(abs(expected - found), 9) > self.tech.tolerance:
            raise TechError(f"{self.tech.path}: {FIELD_KEYS[field]} = {expected:g} "
                            f"disagrees with {source} = {found:g} "
                            f"(tolerance {self.tech.tolerance:g} um)")
        self.lines.append(f"{field:<16}{expected:>11.4f}{found:>11.4f}  {source}")

    def same(self, what, expected, found, source):
        if found != expected:
            raise TechError(f"{self.tech.path}: {what} {expected} disagrees "
                            f"with {source} {found}")
        self.lines.append(f"{what:<16}{expected:>11}{found:>11}  {source}")

    def note(self, text):
        self.lines.append(text)

    def near(self, a, b):
        return abs(a - b) <= self.tech.tolerance


def _check_site(tech, root, ledger):
    name, file, text = _read_text(tech, root, "technology_lef")
    lines = _lef_lines(text)

    where = f"SITE {tech.site_name}"
    width, height = _lef_size(_lef_block(lines, "SITE", tech.site_name, file),
                              file, where)
    ledger.agree("site_width", width,  f"{name} {where} width")
    ledger.agree("row_height", height, f"{name} {where} height")

    # routing layers
    for layer, direction, field in (("li1",  "VERTICAL",   "li1_pitch"),
                                    ("met1", "HORIZONTAL", "met1_pitch")):
        where = f"LAYER {layer}"
        body  = _lef_block(lines, "LAYER", layer, file)

        number, words = _lef_statement(body, "DIRECTION", file, where)
        if len(words) != 1:
            raise TechError(f"{file}:{number}: {where} DIRECTION does not parse")
        ledger.same(f"{layer}_direction", direction, words[0],
                    f"{name} {where}")

        # A two-value PITCH is x then y, and the track pitch is the one
        # across the preferred direction.
        number, words = _lef_statement(body, "PITCH", file, where)
        if len(words) not in (1, 2):
            raise TechError(f"{file}:{number}: {where} PITCH does not parse")
        pitch = words[0] if direction == "VERTICAL" else words[-1]
        ledger.agree(field, _number(pitch, file, number, "PITCH"),
                     f"{name} {where} PITCH")


def _check_tracks(tech, root, ledger):
    name, file, text = _read_text(tech, root, "tracks")

    tracks = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        options = words[2:]
        if words[0] != "make_tracks" or len(words) < 2 or len(options) % 2:
            raise TechError(f"{file}:{number}: line does not parse")
        values = {}
        for option, value in zip(options[0::2], options[1::2]):
            if option not in ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch") \
                    or option in values:
                raise TechError(f"{file}:{number}: option {option} does not parse")
            values[option] = _number(value, file, number, option)
        if words[1] in tracks:
            raise TechError(f"{file}:{number}: second make_tracks for {words[1]}")
        tracks[words[1]] = (number, values)

    for layer, axis in (("li1", "x"), ("met1", "y")):
        if layer not in tracks:
            raise TechError(f"{file}: no make_tracks for {layer}")
        number, values = tracks[layer]
        for kind in ("offset", "pitch"):
            option = f"-{axis}_{kind}"
            if option not in values:
                raise TechError(f"{file}:{number}: make_tracks {layer} has no {option}")
            ledger.agree(f"{layer}_{kind}", values[option],
                         f"{name} {layer} {option}")


def _check_rails(tech, root, ledger):
    name, file, text = _read_text(tech, root, "cell_lef")
    cell  = tech.platform["rail_cell"]
    body  = _lef_block(_lef_lines(text), "MACRO", cell, file)
    width, _ = _lef_size(body, file, f"MACRO {cell}")
    pins, obs = _macro_shapes(body, file, cell)

    rails = (("VGND", 0.0), ("VPWR", tech.row_height))

    # met1 pins
    for pin, y in rails:
        if pin not in pins:
            raise TechError(f"{file}: MACRO {cell} has no PIN {pin}")
        centred = [rect for rect in pins[pin].get("met1", [])
                   if ledger.near((rect[1] + rect[3]) / 2, y)]
        if len(centred) != 1:
            raise TechError(f"{file}: MACRO {cell} PIN {pin} has {len(centred)} "
                            f"met1 rects centred on y = {y:g}, expected one")
        rect = centred[0]
        ledger.agree("rail_width_met1", rect[3] - rect[1],
                     f"{name} {cell} {pin} met1 height")

    # li1 obstructions
    spanning = [rect for rect in obs.get("li1", [])
                if ledger.near(rect[0], 0.0) and ledger.near(rect[2], width)]
    for pin, y in rails:
        centred = [rect for rect in spanning
                   if ledger.near((rect[1] + rect[3]) / 2, y)]
        if len(centred) != 1:
            raise TechError(f"{file}: MACRO {cell} OBS has {len(centred)} li1 "
                            f"rects across the cell centred on y = {y:g}, "
                            f"expected one")
        rect = centred[0]
        ledger.agree("rail_width_li1", rect[3] - rect[1],
                     f"{name} {cell} OBS li1 at y = {y:g} height")


def _check_wells(tech, root, ledger):
    name, file = _platform_file(tech, root, "gds")
    cells = _read_gds(file)

    split_cells = 0
    for cell_name in tech.platform["well_cells"]:
        if cell_name not in cells:
            raise TechError(f"{file}: no cell {cell_name}")
        cell   = cells[cell_name]
        source = f"{name} {cell_name}"

        shapes = {}
        for layer in WELL_LAYERS:
            shapes[layer] = _boxes(cell, tech.layers[layer])
        for layer in ("areaid_sc", "nwell"):
            if len(shapes[layer]) != 1:
                raise TechError(f"{file}: cell {cell_name} has "
                                f"{len(shapes[layer])} {layer} shapes, expected one")

        x0, y0, x1, y1 = shapes["areaid_sc"][0]
        if not (ledger.near(x0, 0.0) and ledger.near(y0, 0.0)):
            raise TechError(f"{file}: cell {cell_name} areaid_sc does not "
                            f"start at the origin")

        ledger.agree("row_height", y1 - y0, f"{source} areaid_sc height")

        # nwell edges
        left, bottom, right, top = shapes["nwell"][0]
        ledger.agree("nwell_bottom",   bottom,    f"{source} nwell bottom")
        ledger.agree("nwell_top",      top,       f"{source} nwell top")
        ledger.agree("nwell_overhang", x0 - left, f"{source} nwell left overhang")
        ledger.agree("nwell_overhang", right - x1,
                     f"{source} nwell right overhang")

        # Tap cells carry nsdm and psdm as islands around their taps, with
        # no common edge, so the split is compared only where one nsdm and
        # one psdm shape meet.
        nsdm, psdm = shapes["nsdm"], shapes["psdm"]
        if len(nsdm) != 1 or len(psdm) != 1:
            ledger.note(f"{'implant_split':<16}{'skipped':>22}  {source} has "
                        f"{len(nsdm)} nsdm and {len(psdm)} psdm islands")
            continue
        ledger.agree("implant_split", nsdm[0][3], f"{source} nsdm top")
        ledger.agree("implant_split", psdm[0][1], f"{source} psdm bottom")
        split_cells += 1

    if split_cells == 0:
        raise TechError(f"{file}: no cell of [platform] well_cells has one nsdm "
                        f"and one psdm shape, so implant_split_um is not compared")


def check_platform(tech, root=None):
    root = platform_dir() if root is None else pathlib.Path(root)
    if not root.is_dir():
        raise TechError(f"{root}: platform folder not found")

    ledger = _Ledger(tech)
    _check_site(tech, root, ledger)
    _check_tracks(tech, root, ledger)
    _check_rails(tech, root, ledger)
    _check_wells(tech, root, ledger)
    return ledger.lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) > 1:
        print("undel.tech: usage: python -m undel.tech [table]", file=sys.stderr)
        return 2

    try:
        tech  = load_tech(*arguments)
        lines = check_platform(tech)
    except TechError as error:
        print(f"undel.tech: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
