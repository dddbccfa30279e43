# Current paths of the drawn core

import importlib.util
import os
import re

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "gilbert_core.py")
TECHLEF = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "techlef", "sky130_fd_sc_hd__nom.tlef")

# Currents a side that the core must carry (mA), from the netlist's sizing
DESIGN = {"I_PAIR": 1.15, "I_BLEED": 0.64, "I_QUAD": 0.5, "I_SUPPLY": 2.4}
FAST = 1.15

# Paths that must be drawn and checked
NAMED = ["pair sources to plate", "plate to degeneration", "degeneration 0 top head", "to the VSS bar",
         "VSS bar", "VDD bar", "bleed VDD plate", "to the pair drains", "cascode drains to", "cascode drain strip",
         "at its load, via2", "top to met3, via2", "to VDD", "vertical end", "pair drain track"]


def load(path=SCRIPT):
    """Run the layout script's build() in a fresh module."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"layout script {path} is missing")
    spec = importlib.util.spec_from_file_location("gilbert_core_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.build()
    return module


def lef_limits(path=TECHLEF):
    """Read each layer's DC current limit from the technology LEF."""
    with open(path) as handle:
        text = handle.read()
    limits = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1", text, re.M | re.S):
        found = re.search(r"DCCURRENTDENSITY AVERAGE ([0-9.]+)", body)
        if found:
            limits[name] = float(found.group(1))
    for name in ("mcon", "via", "via2", "via3", "met1", "met2", "met3"):
        if name not in limits:
            raise ValueError(f"{path} gives no DC current limit for {name}")
    return limits


def capacity(cell, layers, path, limits):
    """What one recorded path can carry: its cuts, or its metal across a line."""
    x0, y0, x1, y1 = path["box"]
    layer, datatype = layers[path["layer"]]
    shapes = [p for p in cell.polygons if p.layer == layer and p.datatype == datatype]
    if path["layer"].startswith("met"):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{path['name']}: a metal path needs a line, not a box")
        line = gdstk.rectangle((x0 - 0.001, y0 - 0.001), (x1 + 0.001, y1 + 0.001))
        pieces = gdstk.boolean(shapes, line, "and")
        along = 0 if x0 != x1 else 1
        width = sum(p.bounding_box()[1][along] - p.bounding_box()[0][along] for p in pieces)
        return width * limits[path["layer"]], f"{width:.2f} um"
    count = 0
    for p in shapes:
        (a, b), (c, d) = p.bounding_box()
        if x0 <= (a + c) / 2 <= x1 and y0 <= (b + d) / 2 <= y1:
            count += 1
    return count * limits[path["layer"]], f"{count} cuts"


def misses(cell, layers, paths, limits, margin=FAST):
    """Return every path whose cuts or width carry less than its current with margin."""
    found = []
    for path in paths:
        have, what = capacity(cell, layers, path, limits)
        need = path["ma"] * margin
        print(f"layout: {path['name']}: {what} carry {have:.2f} mA, need {need:.2f} mA")
        if have < need:
            found.append(path["name"])
    return found


@pytest.fixture(scope="module")
def core():
    return load()


def test_limits_are_the_kits(core):
    limits = lef_limits()
    for name, value in {**core.LIMIT_CUT, **core.LIMIT_WIDTH}.items():
        assert value == limits[name], f"{name}: the script has {value}, the kit's LEF {limits[name]}"


def test_currents_cover_the_design(core):
    for name, value in DESIGN.items():
        assert getattr(core, name) >= value, f"{name} below the design's {value} mA"
    assert core.FAST >= FAST


def test_every_path_is_recorded(core):
    names = [p["name"] for p in core.PATHS]
    for part in NAMED:
        assert any(part in name for name in names), f"no path named like '{part}'"


def test_cuts_and_straps_carry_their_currents(core):
    failed = misses(core.cell, core.LAYERS, core.PATHS, lef_limits())
    assert failed == [], f"paths short of the kit's limits: {failed}"


def test_half_the_cuts_fail(core):
    # Drop every other via2 cut of the sp landing on the pair's drains
    path = next(p for p in core.PATHS if p["name"] == "sp to the pair drains")
    x0, y0, x1, y1 = path["box"]
    lay, dt = core.LAYERS["via2"]
    cell = core.cell.copy("halved")
    inside = [p for p in cell.polygons if p.layer == lay and p.datatype == dt
              and x0 <= p.bounding_box()[0][0] <= x1 and y0 <= p.bounding_box()[0][1] <= y1]
    assert len(inside) >= 2
    cell.remove(*inside[::2])
    assert misses(cell, core.LAYERS, [path], lef_limits()) == ["sp to the pair drains"]


def test_twice_the_current_fails(core):
    doubled = [dict(p, ma=2 * p["ma"]) for p in core.PATHS]
    failed = misses(core.cell, core.LAYERS, doubled, lef_limits())
    assert "sp to the pair drains" in failed and "VSS bar" in failed


def test_empty_layout_fails(core):
    failed = misses(gdstk.Cell("empty"), core.LAYERS, core.PATHS, lef_limits())
    assert failed == [p["name"] for p in core.PATHS]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(str(tmp_path / "gilbert_core.py"))


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "gilbert_core.py"
    garbled.write_text(open(SCRIPT).read().replace("def build():", "def build(:"))
    with pytest.raises(SyntaxError):
        load(str(garbled))


def test_garbled_lef_fails(tmp_path):
    lef = tmp_path / "garbled.tlef"
    lef.write_text("LAYER via\n  TYPE CUT ;\nEND via\n")
    with pytest.raises(ValueError):
        lef_limits(str(lef))


def test_box_for_metal_fails(core):
    path = {"name": "boxed", "ma": 1.0, "layer": "met2", "box": (0, 0, 1, 1)}
    with pytest.raises(ValueError):
        capacity(core.cell, core.LAYERS, path, lef_limits())
