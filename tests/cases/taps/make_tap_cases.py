#!/usr/bin/env python3
"""Generate the tap-ring test cases for scripts/tap_devices.py: a GDS, its CDL and cases.json.

Run with $PYTHON_EXE (klayout module):

    $PYTHON_EXE tests/cases/taps/make_tap_cases.py --out DIR
    $PYTHON_EXE tests/cases/taps/make_tap_cases.py --out DIR --from-gds LIB.gds --cdl LIB.cdl --cell CELL

Without --from-gds it draws INV_RING_OK, a 4-site inverter (sg13_lv_nmos W=0.74/L=0.13, sg13_lv_pmos
W=1.12/L=0.13) with the rails, pSD, NWell and both tap rings placed by tech/template.toml. With --from-gds it
takes CELL from a library instead. From that good cell (name less a trailing _OK) it derives
  *_BROKEN    a 0.20 um gap cut through the ptap1 ring's upper side, so the ring is not closed;
  *_TOUCHING  both rings grown out to the cell edges they run along (inset 0), so abutted rings merge;
each with a CDL whose tap A and P are those of the drawn ring, as a layout generator would write them.
Nothing here is committed as GDS: the tests run this into a temporary folder.
"""

import argparse
import importlib.util
import json
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[3]
_spec = importlib.util.spec_from_file_location("tap_devices", REPO / "scripts" / "tap_devices.py")
taps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(taps)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "Substrate": (40, 0), "TEXT": (63, 0),
          "prBoundary": (189, 4)}

# Kit rules the inverter needs beyond the template (um).
CONT = 0.16           # Cnt.a
CONT_SPACE = 0.18     # Cnt.b
CONT_IN_ACTIV = 0.07  # Cnt.c
CONT_IN_POLY = 0.07   # Cnt.d
CONT_TO_GATE = 0.11   # Cnt.f
GATE_ENDCAP = 0.18    # Gat.c
M1_OVER_CONT = 0.05   # M1.c1, on the two ends of a strap
DRAIN_TO_GATE = 0.23  # keeps the Y strap M1.b 0.18 from the gate strap
GAP = 0.20            # cut in the broken ring
NMOS_W, PMOS_W, GATE_L = 0.74, 1.12, 0.13
SITES = 4


def draw_good(layout, name, tpl):
    """The 4-site inverter with both tap rings, every number from the template; returns the cell."""
    cell = layout.create_cell(name)
    li = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(li[layer]).insert(db.DBox(x1, y1, x2, y2))

    def region(x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

    def label(layer, text, x, y):
        cell.shapes(li[layer]).insert(db.DText(text, db.DTrans(x, y)))

    h, w = tpl["cell"]["height"], SITES * tpl["cell"]["site"]
    ring, wells, rows = tpl["ring"], tpl["wells"], tpl["rows"]
    rail = tpl["rails"]["width"] / 2
    inset = ring["inset"]
    box("prBoundary", 0, 0, w, h)
    for net, y in (("VSS", 0.0), ("VDD", h)):
        box("Metal1", 0, y - rail, w, y + rail)
        box("Metal1.pin", 0, y - rail, w, y + rail)
        label("Metal1.text", net, w / 2, y)

    # Rings: contacted on the side under their rail only.
    ptap = (region(inset, ring["ptap_bottom"][0], w - inset, ring["ptap_top"][1])
            - region(inset + ring["ptap_side"], ring["ptap_bottom"][1], w - inset - ring["ptap_side"],
                     ring["ptap_top"][0]))
    ntap = (region(inset, ring["ntap_bottom"][0], w - inset, ring["ntap_top"][1])
            - region(inset + ring["ntap_side"], ring["ntap_bottom"][1], w - inset - ring["ntap_side"],
                     ring["ntap_top"][0]))
    cell.shapes(li["Activ"]).insert(ptap)
    cell.shapes(li["Activ"]).insert(ntap)
    cell.shapes(li["Substrate"]).insert(ptap)  # marker on the ring only: Substrate over a gate hides it
    x = inset + CONT_IN_ACTIV
    while x + CONT <= w - inset - CONT_IN_ACTIV + 1e-9:
        box("Cont", x, ring["cont_y_ptap"], x + CONT, ring["cont_y_ptap"] + CONT)
        box("Cont", x, ring["cont_y_ntap"], x + CONT, ring["cont_y_ntap"] + CONT)
        x += CONT + CONT_SPACE
    label("TEXT", "sub!", w / 2, sum(ring["ptap_bottom"]) / 2)
    label("TEXT", "well", w / 2, sum(ring["ntap_top"]) / 2)

    side = wells["psd_ptap_side"]
    box("pSD", 0, wells["psd_ptap_bottom"][0], w, wells["psd_ptap_bottom"][1])
    box("pSD", 0, wells["psd_ptap_top"][0], w, wells["psd_ptap_top"][1])
    box("pSD", 0, 0, side, wells["psd_ptap_top"][1])
    box("pSD", w - side, 0, w, wells["psd_ptap_top"][1])
    box("pSD", wells["psd_pmos_inset"], wells["psd_pmos"][0], w - wells["psd_pmos_inset"], wells["psd_pmos"][1])
    box("NWell", -wells["nwell_overhang"], wells["nwell"][0], w + wells["nwell_overhang"], wells["nwell"][1])

    # Inverter: source left, gate, drain right; gate pads in the pad rows next to the rings.
    x0 = rows["nmos_x0"]
    src = x0 + CONT_IN_ACTIV
    gate = src + CONT + CONT_TO_GATE
    drn = gate + GATE_L + DRAIN_TO_GATE
    x1 = drn + CONT + CONT_IN_ACTIV
    gc = gate + GATE_L / 2
    pad = CONT / 2 + CONT_IN_POLY
    gap, margin = rows["gate_pad_gap"], rows["diff_cont_margin"]

    n_bot, n_top = rows["nmos_top"] - NMOS_W, rows["nmos_top"]
    p_bot, p_top = rows["pmos_bottom"], rows["pmos_bottom"] + PMOS_W
    box("Activ", x0, n_bot, x1, n_top)
    box("Activ", x0, p_bot, x1, p_top)
    n_pad = n_top + gap
    p_pad = p_bot - gap - CONT
    box("GatPoly", gate, n_bot - GATE_ENDCAP, gate + GATE_L, n_pad - CONT_IN_POLY)
    box("GatPoly", gc - pad, n_pad - CONT_IN_POLY, gc + pad, n_pad + CONT + CONT_IN_POLY)
    box("GatPoly", gate, p_pad + CONT + CONT_IN_POLY, gate + GATE_L, p_top + GATE_ENDCAP)
    box("GatPoly", gc - pad, p_pad - CONT_IN_POLY, gc + pad, p_pad + CONT + CONT_IN_POLY)
    box("Cont", gc - CONT / 2, n_pad, gc + CONT / 2, n_pad + CONT)
    box("Cont", gc - CONT / 2, p_pad, gc + CONT / 2, p_pad + CONT)

    def column(bottom, top, from_top):
        """Contact rows in a diffusion column, starting margin away from the pad-row edge."""
        ys, step = [], CONT + CONT_SPACE
        if from_top:
            y = top - margin - CONT
            while y >= bottom + CONT_IN_ACTIV - 1e-9:
                ys.append(y)
                y -= step
        else:
            y = bottom + margin
            while y + CONT <= top - CONT_IN_ACTIV + 1e-9:
                ys.append(y)
                y += step
        return ys

    n_cont, p_cont = column(n_bot, n_top, True), column(p_bot, p_top, False)
    for xc in (src, drn):
        for y in n_cont + p_cont:
            box("Cont", xc, y, xc + CONT, y + CONT)
    straps = {
        "VSS": (src, 0.0, src + CONT, max(n_cont) + CONT + M1_OVER_CONT),
        "VDD": (src, min(p_cont) - M1_OVER_CONT, src + CONT, h),
        "Y": (drn, min(n_cont) - M1_OVER_CONT, drn + CONT, max(p_cont) + CONT + M1_OVER_CONT),
        "A": (gc - CONT / 2, n_pad - M1_OVER_CONT, gc + CONT / 2, p_pad + CONT + M1_OVER_CONT),
    }
    for net, (a, b, c, d) in straps.items():
        box("Metal1", a, b, c, d)
        if net in ("A", "Y"):
            box("Metal1.pin", a, b, c, d)
            label("Metal1.text", net, (a + c) / 2, (b + d) / 2)
    return cell


def good_cdl(name, ring_ap):
    (pa, pp), (na, np_) = ring_ap["ptap1"], ring_ap["ntap1"]
    return (f"* {name}: inverter with its ptap1 and ntap1 rings (made by make_tap_cases.py)\n"
            f".SUBCKT {name} A Y VDD VSS\n"
            f"MN0 Y A VSS sub! sg13_lv_nmos W={NMOS_W:g}u L={GATE_L:g}u\n"
            f"MP0 Y A VDD well sg13_lv_pmos W={PMOS_W:g}u L={GATE_L:g}u\n"
            f"RPTAP VSS sub! ptap1 A={pa:.6g}p P={pp:.6g}u\n"
            f"RNTAP VDD well ntap1 A={na:.6g}p P={np_:.6g}u\n"
            f".ENDS\n")


def ring_ap(layout, cell):
    """A (um2) and P (um) of each ring's tie, summed over its pieces."""
    dbu = layout.dbu
    return {kind: (sum(p.area() for p in tie.merged().each()) * dbu * dbu,
                   sum(p.perimeter() for p in tie.merged().each()) * dbu)
            for kind, (tie, _) in taps.tap_ties(layout, cell).items()}


def copy_flat(layout, cell, name):
    out = layout.create_cell(name)
    out.copy_tree(cell)
    out.flatten(True)
    return out


def edit_layer(layout, cell, spec, change):
    li = layout.layer(*spec)
    region = change(db.Region(cell.shapes(li)))
    cell.shapes(li).clear()
    cell.shapes(li).insert(region.merged())


def derive_broken(layout, good, name):
    cell = copy_flat(layout, good, name)
    tie = taps.tap_ties(layout, cell)["ptap1"][0].merged()
    ring = next(tie.each())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    cx = hole.center().x
    half = int(round(GAP / 2 / layout.dbu))
    cut = db.Region(db.Box(cx - half, hole.top, cx + half, ring.bbox().top))
    for spec in (LAYERS["Activ"], LAYERS["Substrate"]):
        edit_layer(layout, cell, spec, lambda r: r - cut)
    return cell


def derive_touching(layout, good, name):
    """Grow each ring out to the cell edges its sides run along (those nearer than a micron)."""
    cell = copy_flat(layout, good, name)
    box, _ = taps.cell_box(layout, cell)
    near = int(round(1.0 / layout.dbu))
    grow = {"ptap1": db.Region(), "ntap1": db.Region()}
    for kind, (tie, _) in taps.tap_ties(layout, cell).items():
        rb = tie.bbox()
        fill = db.Box(rb.left - (rb.left - box.left if rb.left - box.left < near else 0),
                      rb.bottom - (rb.bottom - box.bottom if rb.bottom - box.bottom < near else 0),
                      rb.right + (box.right - rb.right if box.right - rb.right < near else 0),
                      rb.top + (box.top - rb.top if box.top - rb.top < near else 0))
        grow[kind] = db.Region(fill) - db.Region(rb)
    edit_layer(layout, cell, LAYERS["Activ"], lambda r: r + grow["ptap1"] + grow["ntap1"])
    edit_layer(layout, cell, LAYERS["Substrate"], lambda r: r + grow["ptap1"])
    edit_layer(layout, cell, LAYERS["pSD"], lambda r: r + grow["ptap1"])
    edit_layer(layout, cell, LAYERS["pSD"], lambda r: r - grow["ntap1"])
    return cell


def subckt_block(cdl_text, cell):
    """The .SUBCKT ... .ENDS lines of one cell."""
    lines = cdl_text.splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if m and m.group(1).lower() == cell.lower():
            for j in range(i + 1, len(lines)):
                if re.match(r"\s*\.ends\b", lines[j], re.IGNORECASE):
                    return lines[i:j + 1]
    raise SystemExit(f"make_tap_cases: no .SUBCKT {cell} in the CDL")


def renamed_cdl(block, old, new, ring):
    """The block renamed, with each tap line's A and P set to the drawn ring's."""
    out = []
    for line in block:
        if re.match(r"\s*\.subckt\s", line, re.IGNORECASE):
            line = re.sub(rf"(?i)(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", line)
        tokens = line.split()
        if len(tokens) > 3 and tokens[0][:1].upper() == "R" and tokens[3].lower() in ring:
            a, p = ring[tokens[3].lower()]
            line = re.sub(r"(?i)\bA=\S+", f"A={a:.6g}p", line)
            line = re.sub(r"(?i)\bP=\S+", f"P={p:.6g}u", line)
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="folder for taps.gds, taps.cdl and cases.json")
    ap.add_argument("--from-gds", type=Path, help="take the good cell from this GDS instead of drawing it")
    ap.add_argument("--cdl", type=Path, help="CDL of --from-gds")
    ap.add_argument("--cell", help="cell of --from-gds")
    ap.add_argument("--template", type=Path, default=REPO / "tech" / "template.toml")
    args = ap.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    if args.from_gds:
        if not (args.cdl and args.cell):
            ap.error("--from-gds needs --cdl and --cell")
        src = db.Layout()
        src.read(str(args.from_gds))
        if src.cell(args.cell) is None:
            sys.exit(f"make_tap_cases: no cell {args.cell} in {args.from_gds}")
        layout.dbu = src.dbu
        good = layout.create_cell(args.cell)
        good.copy_tree(src.cell(args.cell))
        block = subckt_block(args.cdl.read_text(errors="replace"), args.cell)
        cdl = "\n".join(block) + "\n"
    else:
        with open(args.template, "rb") as f:
            good = draw_good(layout, "INV_RING_OK", tomllib.load(f))
        cdl = good_cdl(good.name, ring_ap(layout, good))
        block = cdl.strip().splitlines()[1:]

    base = good.name[:-3] if good.name.upper().endswith("_OK") else good.name
    broken = derive_broken(layout, good, base + "_BROKEN")
    touching = derive_touching(layout, good, base + "_TOUCHING")
    for cell in (broken, touching):
        cdl += renamed_cdl(block, good.name, cell.name, ring_ap(layout, cell))
    layout.write(str(args.out / "taps.gds"))
    (args.out / "taps.cdl").write_text(cdl)
    cases = {"gds": str(args.out / "taps.gds"), "cdl": str(args.out / "taps.cdl"),
             "good": good.name, "broken": broken.name, "touching": touching.name}
    (args.out / "cases.json").write_text(json.dumps(cases, indent=1) + "\n")
    print(json.dumps(cases))


if __name__ == "__main__":
    main()
