# ------------------------------------------------------------------------------------------------
# test_lef_antenna.py: antenna areas and filler class in the LEF
# ------------------------------------------------------------------------------------------------

import subprocess

import klayout.db as kdb
import pytest

from conftest import REPO

CELLS = ["INV_X1", "CE2_X1", "CECG2_X1", "HLRFF_X1", "FILL_X1", "FILL_X2", "FILL_X4"]
FILLERS = ["FILL_X1", "FILL_X2", "FILL_X4"]
CASES = REPO / "tests" / "cases" / "lef"
EBRET = REPO / "target" / "release" / "ebret"
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
AREA_KEYS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
HEADER_KEYS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
MACRO_KEYS = ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE")
PIN_KEYS = ("DIRECTION", "USE", "SHAPE")


# ------------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------------
def read_lef(path):
    """The macros of a cell LEF as ebret writes it: class, and each pin's statements in order.

    Every line must parse; anything else, or a file that stops inside a block, is an error.
    """
    macros, macro, pin, block, done = {}, None, None, None, False
    lines = path.read_text().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("#"):
            continue
        words = line.split()
        key = words[0]
        if done:
            raise ValueError(f"{where}: text after END LIBRARY")

        # rectangles of a PORT or OBS
        if block is not None:
            if line == "END":
                block = None
            elif key == "LAYER" and len(words) == 3 and words[2] == ";":
                block["layer"] = words[1]
            elif key == "RECT" and len(words) == 6 and words[5] == ";":
                box = kdb.DBox(*(float(w) for w in words[1:5]))
                block["rects"].append((block["layer"], box))
            else:
                raise ValueError(f"{where}: unparsed line in a PORT or OBS: {line}")

        # statements of a PIN
        elif pin is not None:
            if key in PIN_KEYS and words[-1] == ";":
                pin[key.lower()] = " ".join(words[1:-1])
            elif key in AREA_KEYS:
                if len(words) != 3 or words[2] != ";":
                    raise ValueError(f"{where}: unparsed {key}: {line}")
                try:
                    value = float(words[1])
                except ValueError:
                    raise ValueError(f"{where}: {key} {words[1]} is no number") from None
                if key in pin["areas"]:
                    raise ValueError(f"{where}: {key} twice in PIN {pin['name']}")
                pin["areas"][key] = value
                pin["order"].append(key)
            elif line == "PORT":
                pin["order"].append("PORT")
                block = {"layer": None, "rects": pin["rects"]}
            elif line == f"END {pin['name']}":
                pin = None
            else:
                raise ValueError(f"{where}: unparsed line in PIN {pin['name']}: {line}")

        # statements of a MACRO
        elif macro is not None:
            if key in MACRO_KEYS and words[-1] == ";":
                macro[key.lower()] = " ".join(words[1:-1])
            elif key == "PIN" and len(words) == 2:
                pin = {"name": words[1], "areas": {}, "order": [], "rects": []}
                macro["pins"][words[1]] = pin
            elif line == "OBS":
                block = {"layer": None, "rects": []}
            elif line == f"END {macro['name']}":
                macro = None
            else:
                raise ValueError(f"{where}: unparsed line in MACRO {macro['name']}: {line}")

        # the file's header
        elif key in HEADER_KEYS and words[-1] == ";":
            pass
        elif key == "MACRO" and len(words) == 2:
            macro = {"name": words[1], "pins": {}}
            macros[words[1]] = macro
        elif line == "END LIBRARY":
            done = True
        else:
            raise ValueError(f"{where}: unparsed line: {line}")
    if not done:
        raise ValueError(f"{path}: ends without END LIBRARY")
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    return macros


# ------------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------------
def antenna_problems(path):
    """Pins whose antenna area is missing, not above zero, misplaced, or on a power pin."""
    problems = []
    for name, macro in read_lef(path).items():
        for pin in macro["pins"].values():
            where = f"{name} {pin['name']}"
            direction, use = pin.get("direction"), pin.get("use")
            if use in ("POWER", "GROUND"):
                if pin["areas"]:
                    problems.append(f"{where}: {use} pin carries {', '.join(pin['areas'])}")
                continue
            if direction == "INPUT":
                want = "ANTENNAGATEAREA"
            elif direction in ("OUTPUT", "OUTPUT TRISTATE"):
                want = "ANTENNADIFFAREA"
            else:
                continue
            if want not in pin["areas"]:
                problems.append(f"{where}: {direction} pin has no {want}")
            elif not pin["areas"][want] > 0:
                problems.append(f"{where}: {want} {pin['areas'][want]} is not above zero")
            # LEF 5.8 order in a PIN: after DIRECTION and USE, before the PORT
            if "PORT" in pin["order"] and pin["order"].index("PORT") < len(pin["order"]) - 1:
                problems.append(f"{where}: an antenna area follows the PORT")
    return problems


def check_antenna(path):
    """Raises ValueError naming every pin that antenna_problems finds."""
    problems = antenna_problems(path)
    if problems:
        raise ValueError(f"{path}: " + "; ".join(problems))


# ------------------------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------------------------
def schematic_devices(cdl):
    """(name, drain, gate, source, W um, L um) of each MOS in a CDL, continuations joined."""
    text = cdl.read_text().replace("\n+", " ")
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        size = {}
        for key in ("W", "L"):
            value = params.get(key, "")
            if not value.endswith("u"):
                raise ValueError(f"{cdl}: {words[0]} {key}={value} is not in um")
            size[key] = float(value[:-1])
        devices.append((words[0], words[1], words[2], words[3], size["W"], size["L"]))
    if not devices:
        raise ValueError(f"{cdl}: no MOS device")
    return devices


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise ValueError(f"no layer {layer[0]}/{layer[1]} in the GDS")
    return kdb.Region(top.begin_shapes_rec(index))


def drain_pieces(gds, cell, metal1):
    """Source and drain Activ of the devices, as drawn, under a net's Metal1 contact strips.

    Device Activ is the Activ that GatPoly crosses (the tap rings carry none); less the
    GatPoly, it falls apart into one piece a terminal side. A piece is the net's when one of
    its Cont has its centre inside one of the net's Metal1 rectangles.
    Returns each piece's (area um2, height um).
    """
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = layout.dbu
    poly = region(layout, top, GATPOLY)
    devices = region(layout, top, ACTIV).merged().interacting(poly)
    contacts = list(region(layout, top, CONT).each())
    pieces = []
    for piece in (devices - poly).each():
        centres = [c.bbox().center().to_dtype(dbu) for c in contacts if c.bbox().inside(piece.bbox())]
        if any(box.contains(p) for p in centres for box in metal1):
            pieces.append((piece.area() * dbu * dbu, piece.bbox().height() * dbu))
    return pieces


# ------------------------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------------------------
def built_lef(cell):
    path = REPO / "build" / "lef" / f"{cell}.lef"
    assert path.is_file(), f"build/lef/{cell}.lef is missing: run make"
    return path


def test_the_case_with_every_area_passes():
    assert antenna_problems(CASES / "good.lef") == []


def test_the_least_printed_area_passes_and_zero_fails():
    assert antenna_problems(CASES / "gate_area_least.lef") == []
    with pytest.raises(ValueError, match="INV_T A: ANTENNAGATEAREA 0.0 is not above zero"):
        check_antenna(CASES / "gate_area_zero.lef")


@pytest.mark.parametrize("case, words", [
    ("gate_area_missing", "INV_T A: INPUT pin has no ANTENNAGATEAREA"),
    ("diff_area_missing", "INV_T Y: OUTPUT TRISTATE pin has no ANTENNADIFFAREA"),
    ("gate_area_after_port", "INV_T A: an antenna area follows the PORT"),
    ("power_with_area", "INV_T VDD: POWER pin carries ANTENNADIFFAREA"),
])
def test_a_pin_without_its_area_fails(case, words):
    with pytest.raises(ValueError, match=words):
        check_antenna(CASES / f"{case}.lef")


@pytest.mark.parametrize("case, words", [
    ("gate_area_garbled", "ANTENNAGATEAREA wide is no number"),
    ("truncated", "ends without END LIBRARY"),
])
def test_a_garbled_lef_cannot_be_checked(case, words):
    with pytest.raises(ValueError, match=words):
        check_antenna(CASES / f"{case}.lef")


def test_a_missing_lef_cannot_be_checked(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_antenna(tmp_path / "none.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_of_a_built_lef_has_its_area(cell):
    path = built_lef(cell)
    check_antenna(path)
    pins = read_lef(path)[cell]["pins"].values()
    signal = [p for p in pins if p.get("use") == "SIGNAL"]
    assert all(p["areas"] for p in signal)
    if cell not in FILLERS:
        assert signal, f"{cell}: no signal pin"


@pytest.mark.parametrize("cell", CELLS)
def test_fillers_are_core_spacers_and_the_rest_core(cell):
    want = "CORE SPACER" if cell in FILLERS else "CORE"
    assert read_lef(built_lef(cell))[cell]["class"] == want


def test_inv_x1_gate_area_of_a_is_w_by_l_from_the_schematic():
    # hand figure: W x L summed over the devices of cells/INV_X1.cdl whose gate is A
    hand = sum(w * l for _, _, gate, _, w, l in schematic_devices(REPO / "cells" / "INV_X1.cdl") if gate == "A")
    lef = read_lef(built_lef("INV_X1"))["INV_X1"]["pins"]["A"]["areas"]["ANTENNAGATEAREA"]
    print(f"INV_X1 A: ANTENNAGATEAREA {lef} um2, W x L from the schematic {hand:.6f} um2")
    assert lef == pytest.approx(hand, abs=1e-4)


def test_inv_x1_diffusion_area_of_y_by_hand_from_the_gds():
    # hand figure: the drain sides of MN and MP as drawn in build/gds/INV_X1.gds, each the Activ
    # between the gate and the island's end (that is AD = length x W), summed; the drain side
    # is the piece whose Cont sits under Y's Metal1 in the LEF
    pins = read_lef(built_lef("INV_X1"))["INV_X1"]["pins"]
    metal1 = [box for layer, box in pins["Y"]["rects"] if layer == "Metal1"]
    gds = REPO / "build" / "gds" / "INV_X1.gds"
    assert gds.is_file(), "build/gds/INV_X1.gds is missing: run make"
    pieces = drain_pieces(gds, "INV_X1", metal1)
    widths = sorted(w for _, drain, _, source, w, _ in schematic_devices(REPO / "cells" / "INV_X1.cdl")
                    if "Y" in (drain, source))
    assert sorted(round(h, 3) for _, h in pieces) == widths
    hand = sum(a for a, _ in pieces)
    lef = pins["Y"]["areas"]["ANTENNADIFFAREA"]
    print(f"INV_X1 Y: ANTENNADIFFAREA {lef} um2, drawn drain sides {hand:.6f} um2")
    assert lef == pytest.approx(hand, abs=1e-4)


def test_ebret_build_stops_on_an_input_without_a_gate(tmp_path):
    assert EBRET.is_file(), "target/release/ebret is missing: run make"
    done = subprocess.run([str(EBRET), "build", str(CASES / "input_on_diffusion_only.sym"), "-o", str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0, done.stdout
    assert "INPUT_ON_DIFFUSION_T: input pin B has no gate on its net" in done.stderr, done.stderr
    assert not any(tmp_path.rglob("*")), "a failing build left files"
