//! Placement: the sticks' device rows become kit-layer rectangles on the row template.
//! NMOS Activ hangs from the NMOS pad row, PMOS Activ stands on the PMOS pad row; each gate
//! has its own GatPoly contact pad (gates never cross the tap rings); each diffusion that
//! meets more than its two neighbouring gates gets a column of Cont under a Metal1 strip.
//! Rails, rings, wells, pSD, Substrate and tap labels come from the template.
use crate::cdl::{Mos, Schematic};
use crate::error::{at, err, Result};
use crate::geom::{Label, Rect, Shape};
use crate::sym::{Dir, PinShape, RowItem, Sym};
use crate::tech::Tech;
use std::collections::BTreeMap;

/// A piece of metal a net must be routed to.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
    pub what: String,
    /// For a gate: its GatPoly pad and its row (0 NMOS, 1 PMOS), so that the router can join
    /// same-net gates of a row on GatPoly in the pad row.
    pub gate: Option<(Rect, u8)>,
}

#[derive(Clone, Debug)]
pub struct PinOut {
    pub net: String,
    pub dir: Dir,
    pub layer: String,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Placed {
    pub cell: String,
    pub width: i64,
    pub height: i64,
    pub sites: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub terminals: Vec<Terminal>,
    pub pins: Vec<PinOut>,
    pub supply: (String, String),
    pub schematic: Schematic,
    /// Gate area (nm2) on each net, W x L summed over its GatPoly stems
    pub gate_area: BTreeMap<String, i64>,
    /// Drawn source and drain Activ (nm2) on each net, each segment once
    pub diff_area: BTreeMap<String, i64>,
}

#[derive(Clone, Copy, PartialEq)]
enum Kind {
    N,
    P,
}

/// One device in a row, turned so that it shares diffusion with its left neighbour.
struct Turned<'a> {
    mos: &'a Mos,
    left: String,
    right: String,
}

struct Island<'a> {
    devs: Vec<Turned<'a>>,
}

struct Row {
    shapes: Vec<Shape>,
    terminals: Vec<Terminal>,
    end: i64, // x of the last Activ edge
    gate_area: BTreeMap<String, i64>,
    diff_area: BTreeMap<String, i64>,
}

struct Ctx<'a> {
    tech: &'a Tech,
    sch: &'a Schematic,
    sym: &'a Sym,
    counts: BTreeMap<String, usize>,
    labelled: Vec<String>,
}

impl<'a> Ctx<'a> {
    fn r(&self, name: &str) -> Result<i64> {
        self.tech.rule(name)
    }

    /// A diffusion between two gates needs contacts unless its net meets exactly those two
    /// terminals, is no port and carries no label.
    fn contacted(&self, net: &str) -> bool {
        self.counts.get(net).copied().unwrap_or(0) != 2
            || self.sch.ports.iter().any(|p| p == net)
            || self.labelled.iter().any(|l| l == net)
    }

    fn islands(&self, items: &'a [RowItem], kind: Kind) -> Result<Vec<Island<'a>>> {
        let mut out: Vec<Island> = vec![];
        let mut cur: Vec<Turned> = vec![];
        let list: Vec<Option<(&Mos, usize)>> = items
            .iter()
            .map(|it| match it {
                RowItem::Break => Ok(None),
                RowItem::Device { name, line } => {
                    let m = self.sch.mos(name).ok_or_else(|| {
                        at(
                            &self.sym.file,
                            *line,
                            format!("device {name} is not in the schematic {}", self.sch.file),
                        )
                    })?;
                    let ok = match kind {
                        Kind::N => m.is_nmos(),
                        Kind::P => m.is_pmos(),
                    };
                    if !ok {
                        let row = if kind == Kind::N { "nmos" } else { "pmos" };
                        return Err(at(
                            &self.sym.file,
                            *line,
                            format!("{name} is {}, not for the {row} row", m.model),
                        ));
                    }
                    Ok(Some((m, *line)))
                }
            })
            .collect::<Result<_>>()?;
        for (i, it) in list.iter().enumerate() {
            let Some((m, line)) = it else {
                if !cur.is_empty() {
                    out.push(Island {
                        devs: std::mem::take(&mut cur),
                    });
                }
                continue;
            };
            if let Some(prev) = cur.last() {
                if m.w != prev.mos.w {
                    return Err(at(
                        &self.sym.file,
                        *line,
                        format!("{} (W={}n) and {} (W={}n) share diffusion but differ in width: break it with '|'", prev.mos.name, prev.mos.w, m.name, m.w),
                    ));
                }
                let left = prev.right.clone();
                if m.s == left {
                    cur.push(Turned {
                        mos: m,
                        left,
                        right: m.d.clone(),
                    });
                    continue;
                } else if m.d == left {
                    cur.push(Turned {
                        mos: m,
                        left,
                        right: m.s.clone(),
                    });
                    continue;
                }
                out.push(Island {
                    devs: std::mem::take(&mut cur),
                });
            }
            // first device of an island: turn it towards the next device where they share a net
            let next = list.get(i + 1).and_then(|x| *x);
            let (l, r) = match next {
                Some((nm, _)) if m.s == nm.s || m.s == nm.d => (m.d.clone(), m.s.clone()),
                _ => (m.s.clone(), m.d.clone()),
            };
            cur.push(Turned {
                mos: m,
                left: l,
                right: r,
            });
        }
        if !cur.is_empty() {
            out.push(Island { devs: cur });
        }
        Ok(out)
    }

    fn row(&self, islands: &[Island], kind: Kind) -> Result<Row> {
        let t = self.tech;
        let cont = self.r("Cnt.a")?;
        let cnt_c = self.r("Cnt.c")?;
        let cnt_f = self.r("Cnt.f")?;
        let cnt_b = self.r("Cnt.b")?;
        let cnt_d = self.r("Cnt.d")?;
        let cnt_e = self.r("Cnt.e")?;
        let gat_c = self.r("Gat.c")?;
        let gat_d = self.r("Gat.d")?;
        let gat_b = self.r("Gat.b")?;
        let act_b = self.r("Act.b")?;
        let m1_end = self.r("M1.c1")?;
        let pad = cont + 2 * cnt_d; // GatPoly pad around the gate contact
        let m1_pad_w = cont + 2 * m1_end; // end caps along x
        let end_slot = cnt_c + cont + cnt_f; // contacted diffusion at an island's end
        let mid_slot = cnt_f + cont + cnt_f; // contacted diffusion between two gates
        let margin = t.t("rows.diff_cont_margin")?;
        let pad_gap = t.t("rows.gate_pad_gap")?;
        let (edge, far_limit, x0) = match kind {
            Kind::N => (
                t.t("rows.nmos_top")?,
                t.t("rows.nmos_lowest")?,
                t.t("rows.nmos_x0")?,
            ),
            Kind::P => (
                t.t("rows.pmos_bottom")?,
                t.t("rows.pmos_highest")?,
                t.t("rows.pmos_x0")?,
            ),
        };
        // direction away from the pad row, towards the rail
        let s: i64 = if kind == Kind::N { -1 } else { 1 };
        let mut shapes = vec![];
        let mut terms = vec![];
        let mut gate_area: BTreeMap<String, i64> = BTreeMap::new();
        let mut diff_area: BTreeMap<String, i64> = BTreeMap::new();
        let mut x = x0;
        let mut end = x0;
        for (k, isl) in islands.iter().enumerate() {
            if k > 0 {
                x += act_b;
            }
            let w = isl.devs[0].mos.w;
            let far = edge + s * w;
            if (s < 0 && far < far_limit) || (s > 0 && far > far_limit) {
                let m = isl.devs[0].mos;
                return Err(at(
                    &self.sch.file,
                    m.line,
                    format!("{}: W={}n is wider than the row allows", m.name, m.w),
                ));
            }
            let (a_lo, a_hi) = if s < 0 { (far, edge) } else { (edge, far) };
            let act_x0 = x;
            // a contact column on diffusion at x centre cx
            let diff = |cx: i64,
                        net: &str,
                        what: String,
                        shapes: &mut Vec<Shape>,
                        terms: &mut Vec<Terminal>|
             -> Result<()> {
                // contacts start at the rail side and stop `margin` short of the pad row
                let (lo, hi) = if s < 0 {
                    (a_lo + cnt_c, a_hi - margin)
                } else {
                    (a_lo + margin, a_hi - cnt_c)
                };
                let n = (hi - lo - cont) / (cont + cnt_b) + 1;
                if hi - lo < cont {
                    return Err(err(format!(
                        "{}: {what} is too narrow for a contact",
                        self.sch.file
                    )));
                }
                let mut ys = vec![];
                for i in 0..n {
                    let y = if s < 0 {
                        lo + i * (cont + cnt_b)
                    } else {
                        hi - cont - i * (cont + cnt_b)
                    };
                    ys.push(y);
                    shapes.push(Shape::new(
                        "Cont",
                        Rect::new(cx - cont / 2, y, cx + cont / 2, y + cont),
                        Some(net),
                    ));
                }
                let ymin = *ys.iter().min().unwrap();
                let ymax = *ys.iter().max().unwrap() + cont;
                let strip = Rect::new(cx - cont / 2, ymin - m1_end, cx + cont / 2, ymax + m1_end);
                shapes.push(Shape::new("Metal1", strip, Some(net)));
                terms.push(Terminal {
                    net: net.to_string(),
                    layer: "Metal1".into(),
                    rect: strip,
                    what,
                    gate: None,
                });
                Ok(())
            };
            // left end diffusion
            let first = &isl.devs[0];
            diff(
                x + cnt_c + cont / 2,
                &first.left,
                format!("{} diffusion", first.mos.name),
                &mut shapes,
                &mut terms,
            )?;
            *diff_area.entry(first.left.clone()).or_default() += end_slot * w;
            x += end_slot;
            for (i, d) in isl.devs.iter().enumerate() {
                let l = d.mos.l;
                let gx = x + l / 2;
                // gate: from the far end cap to its pad beyond the pad row
                let (pad_lo, pad_hi) = if s < 0 {
                    (edge + gat_d, edge + gat_d + pad)
                } else {
                    (edge - gat_d - pad, edge - gat_d)
                };
                let stem = if s < 0 {
                    Rect::new(x, far - gat_c, x + l, pad_lo)
                } else {
                    Rect::new(x, pad_hi, x + l, far + gat_c)
                };
                shapes.push(Shape::new("GatPoly", stem, Some(&d.mos.g)));
                *gate_area.entry(d.mos.g.clone()).or_default() += l * w;
                let pw = pad.max(l);
                let poly_pad = Rect::new(gx - pw / 2, pad_lo, gx - pw / 2 + pw, pad_hi);
                shapes.push(Shape::new("GatPoly", poly_pad, Some(&d.mos.g)));
                let (c_lo, c_hi) = if s < 0 {
                    (edge + pad_gap, edge + pad_gap + cont)
                } else {
                    (edge - pad_gap - cont, edge - pad_gap)
                };
                if c_lo - gat_d < pad_lo - gat_d
                    || (c_lo - pad_lo) < cnt_d
                    || (pad_hi - c_hi) < cnt_d
                    || pad_gap < cnt_e
                {
                    return Err(err(
                        "tech/template.toml: gate pad row breaks Cnt.d or Cnt.e",
                    ));
                }
                shapes.push(Shape::new(
                    "Cont",
                    Rect::new(gx - cont / 2, c_lo, gx + cont / 2, c_hi),
                    Some(&d.mos.g),
                ));
                let m1 = Rect::new(gx - m1_pad_w / 2, c_lo, gx + m1_pad_w / 2, c_hi);
                shapes.push(Shape::new("Metal1", m1, Some(&d.mos.g)));
                terms.push(Terminal {
                    net: d.mos.g.clone(),
                    layer: "Metal1".into(),
                    rect: m1,
                    what: format!("{} gate", d.mos.name),
                    gate: Some((poly_pad, if kind == Kind::N { 0 } else { 1 })),
                });
                x += l;
                if i + 1 < isl.devs.len() {
                    let next_l = isl.devs[i + 1].mos.l;
                    if self.contacted(&d.right) {
                        diff(
                            x + mid_slot / 2,
                            &d.right,
                            format!("{}/{} diffusion", d.mos.name, isl.devs[i + 1].mos.name),
                            &mut shapes,
                            &mut terms,
                        )?;
                        *diff_area.entry(d.right.clone()).or_default() += mid_slot * w;
                        x += mid_slot;
                    } else {
                        // uncontacted: gate pads at least one pad and Gat.b apart
                        let pitch = (pw + gat_b).max(pad + gat_b);
                        let slot = (pitch - l / 2 - next_l / 2).max(gat_b);
                        *diff_area.entry(d.right.clone()).or_default() += slot * w;
                        x += slot;
                    }
                }
            }
            let last = isl.devs.last().unwrap();
            diff(
                x + cnt_f + cont / 2,
                &last.right,
                format!("{} diffusion", last.mos.name),
                &mut shapes,
                &mut terms,
            )?;
            *diff_area.entry(last.right.clone()).or_default() += end_slot * w;
            x += end_slot;
            shapes.push(Shape::new("Activ", Rect::new(act_x0, a_lo, x, a_hi), None));
            end = x;
        }
        Ok(Row {
            shapes,
            terminals: terms,
            end,
            gate_area,
            diff_area,
        })
    }
}

/// A closed tap ring of the template: sides `side` wide from x0 to x1, a lower and an upper side
/// as the template gives them; solid where the sides meet (a one-site filler).
pub struct Ring {
    pub x0: i64,
    pub x1: i64,
    pub bottom: (i64, i64),
    pub top: (i64, i64),
    pub side: i64,
}

impl Ring {
    /// The template's "ptap" or "ntap" ring in a cell `w` wide.
    pub fn of(tech: &Tech, which: &str, w: i64) -> Result<Ring> {
        let inset = tech.t("ring.inset")?;
        Ok(Ring {
            x0: inset,
            x1: w - inset,
            bottom: tech.tpair(&format!("ring.{which}_bottom"))?,
            top: tech.tpair(&format!("ring.{which}_top"))?,
            side: tech.t(&format!("ring.{which}_side"))?,
        })
    }

    fn solid(&self) -> bool {
        self.x1 - self.x0 <= 2 * self.side
    }

    pub fn shapes(&self, layer: &str, net: Option<&str>) -> Vec<Shape> {
        let (x0, x1, b, t, side) = (self.x0, self.x1, self.bottom, self.top, self.side);
        if self.solid() {
            return vec![Shape::new(layer, Rect::new(x0, b.0, x1, t.1), net)];
        }
        vec![
            Shape::new(layer, Rect::new(x0, b.0, x1, b.1), net),
            Shape::new(layer, Rect::new(x0, t.0, x1, t.1), net),
            Shape::new(layer, Rect::new(x0, b.0, x0 + side, t.1), net),
            Shape::new(layer, Rect::new(x1 - side, b.0, x1, t.1), net),
        ]
    }

    /// Area (nm2) and perimeter (nm, outer plus hole), as the kit's deck measures a tap.
    pub fn area_perimeter(&self) -> (i64, i64) {
        let (w, h) = (self.x1 - self.x0, self.top.1 - self.bottom.0);
        if self.solid() {
            return (w * h, 2 * (w + h));
        }
        let (hw, hh) = (w - 2 * self.side, self.top.0 - self.bottom.1);
        (w * h - hw * hh, 2 * (w + h) + 2 * (hw + hh))
    }
}

/// The pSD frame over the ptap1 ring: the ring's shape from edge to edge of the cell.
fn psd_frame(tech: &Tech, w: i64) -> Result<Ring> {
    Ok(Ring {
        x0: 0,
        x1: w,
        bottom: tech.tpair("wells.psd_ptap_bottom")?,
        top: tech.tpair("wells.psd_ptap_top")?,
        side: tech.t("wells.psd_ptap_side")?,
    })
}

pub fn place(sym: &Sym, sch: &Schematic, tech: &Tech) -> Result<Placed> {
    // the sticks and the schematic must name the same devices
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    for (d, line) in sym.devices() {
        if let Some(first) = seen.insert(d, line) {
            return Err(at(
                &sym.file,
                line,
                format!("device {d} is in the sticks twice (first on line {first})"),
            ));
        }
        if sch.mos(d).is_none() {
            return Err(at(
                &sym.file,
                line,
                format!("device {d} is not in the schematic {}", sch.file),
            ));
        }
    }
    for m in &sch.mos {
        if !seen.contains_key(m.name.as_str()) {
            return Err(at(
                &sch.file,
                m.line,
                format!(
                    "schematic device {} is in no row of the sticks {}",
                    m.name, sym.file
                ),
            ));
        }
    }
    if sch.name != sym.cell {
        return Err(at(
            &sym.file,
            sym.schematic_line,
            format!(
                "the schematic's .SUBCKT is {}, the sticks' cell {}",
                sch.name, sym.cell
            ),
        ));
    }
    let (vdd, vss) = (&sym.supply.0, &sym.supply.1);
    for s in [vdd, vss] {
        if !sch.ports.contains(s) {
            return Err(at(
                &sym.file,
                sym.schematic_line,
                format!("supply {s} is not a port of {}", sch.name),
            ));
        }
    }
    // the ring taps: ptap1 ties VSS to the NMOS bulk, ntap1 ties VDD to the NWell (PMOS bulk)
    let tap = |model: &str, tie: &String| -> Result<String> {
        let t = sch.taps.iter().find(|t| t.model == model).ok_or_else(|| {
            err(format!(
                "{}: the ring's {model} is not in the schematic",
                sch.file
            ))
        })?;
        if t.nets.len() != 2 || &t.nets[0] != tie {
            return Err(at(
                &sch.file,
                t.line,
                format!(
                    "{}: a {model} is written '{} {tie} BULK {model} A=.. P=..'",
                    t.name, t.name
                ),
            ));
        }
        Ok(t.nets[1].clone())
    };
    let nbulk = tap("ptap1", vss)?;
    let pbulk = tap("ntap1", vdd)?;
    for m in &sch.mos {
        let want = if m.is_nmos() { &nbulk } else { &pbulk };
        if &m.b != want {
            return Err(at(
                &sch.file,
                m.line,
                format!("{}: bulk {} is not its ring's net {want}", m.name, m.b),
            ));
        }
    }
    for p in &sym.pins {
        if !sch.ports.contains(&p.net) {
            return Err(at(
                &sym.file,
                p.line,
                format!("pin {} is not a port of the schematic {}", p.net, sch.file),
            ));
        }
        if &p.net == vdd || &p.net == vss {
            return Err(at(
                &sym.file,
                p.line,
                format!("{} is a rail; rails are pins already", p.net),
            ));
        }
    }
    for port in &sch.ports {
        if port != vdd && port != vss && !sym.pins.iter().any(|p| &p.net == port) {
            return Err(at(
                &sym.file,
                1,
                format!("port {port} of the schematic has no pin in the sticks"),
            ));
        }
    }
    let nets = sch.nets();
    for (l, line) in &sym.labels {
        if !nets.contains(l) {
            return Err(at(
                &sym.file,
                *line,
                format!("label {l}: no such net in the schematic {}", sch.file),
            ));
        }
        if sch.ports.contains(l) {
            return Err(at(
                &sym.file,
                *line,
                format!("label {l}: ports carry pins, not labels"),
            ));
        }
    }
    let ctx = Ctx {
        tech,
        sch,
        sym,
        counts: sch.terminal_counts(),
        labelled: sym.labels.iter().map(|l| l.0.clone()).collect(),
    };
    let nisl = ctx.islands(&sym.nmos, Kind::N)?;
    let pisl = ctx.islands(&sym.pmos, Kind::P)?;
    let nrow = ctx.row(&nisl, Kind::N)?;
    let prow = ctx.row(&pisl, Kind::P)?;

    let site = tech.t("cell.site")?;
    let height = tech.t("cell.height")?;
    let track = tech.t("cell.m1_track")?;
    let mut need = 0;
    if !nisl.is_empty() {
        need = need.max(nrow.end + tech.t("rows.nmos_x_margin")?);
    }
    if !pisl.is_empty() {
        need = need.max(prow.end + tech.t("rows.pmos_x_margin")?);
    }
    let fit = ((need + site - 1) / site).max(1);
    let sites = match sym.sites {
        Some(s) if s < fit => {
            return Err(at(
                &sym.file,
                sym.sites_line,
                format!("sites {s}: the devices need {fit}"),
            ));
        }
        Some(s) => s,
        None => fit,
    };
    let w = sites * site;

    let mut shapes = vec![];
    let mut labels = vec![];
    let mut terminals = vec![];
    // rails
    let rail = tech.t("rails.width")?;
    let vss_rail = Rect::new(0, -rail / 2, w, rail / 2);
    let vdd_rail = Rect::new(0, height - rail / 2, w, height + rail / 2);
    shapes.push(Shape::new("Metal1", vss_rail, Some(vss)));
    shapes.push(Shape::new("Metal1", vdd_rail, Some(vdd)));
    terminals.push(Terminal {
        net: vss.clone(),
        layer: "Metal1".into(),
        rect: vss_rail,
        what: "VSS rail".into(),
        gate: None,
    });
    terminals.push(Terminal {
        net: vdd.clone(),
        layer: "Metal1".into(),
        rect: vdd_rail,
        what: "VDD rail".into(),
        gate: None,
    });
    // rings
    let ptap = Ring::of(tech, "ptap", w)?;
    let ntap = Ring::of(tech, "ntap", w)?;
    let (x0, x1) = (ptap.x0, ptap.x1);
    shapes.extend(ptap.shapes("Activ", Some(vss)));
    shapes.extend(ntap.shapes("Activ", Some(vdd)));
    let cont = tech.rule("Cnt.a")?;
    let cnt_b = tech.rule("Cnt.b")?;
    let cnt_c = tech.rule("Cnt.c")?;
    let ncont = ((x1 - x0 - 2 * cnt_c - cont) / (cont + cnt_b) + 1).max(1);
    // spread the ring contacts evenly along the rail, on the 5 nm grid
    let span = x1 - x0 - 2 * cnt_c - cont;
    if ncont == 1 && (x1 - x0 - cont) / 2 < tech.rule("DigiBnd:Cnt.c")? {
        return Err(err(format!(
            "{}: a {} um ring cannot hold a contact (Cnt.c in DigiBnd)",
            sym.file,
            crate::geom::um(x1 - x0)
        )));
    }
    for (net, y) in [
        (vss, tech.t("ring.cont_y_ptap")?),
        (vdd, tech.t("ring.cont_y_ntap")?),
    ] {
        for i in 0..ncont {
            let cx = if ncont == 1 {
                x0 + (x1 - x0 - cont) / 2
            } else {
                x0 + cnt_c + (span * i / (ncont - 1)) / 5 * 5
            };
            shapes.push(Shape::new(
                "Cont",
                Rect::new(cx, y, cx + cont, y + cont),
                Some(net),
            ));
        }
    }
    // NWell over the PMOS group and its ring, past the side edges
    let (nw0, nw1) = tech.tpair("wells.nwell")?;
    let ov = tech.t("wells.nwell_overhang")?;
    shapes.push(Shape::new(
        "NWell",
        Rect::new(-ov, nw0, w + ov, nw1),
        Some(vdd),
    ));
    // pSD frame over the ptap1 ring, to the cell edges
    shapes.extend(psd_frame(tech, w)?.shapes("pSD", None));
    // pSD over the PMOS devices
    if !pisl.is_empty() {
        let pi = tech.t("wells.psd_pmos_inset")?;
        let (p0, p1) = tech.tpair("wells.psd_pmos")?;
        shapes.push(Shape::new("pSD", Rect::new(pi, p0, w - pi, p1), None));
    }
    // Substrate marks the ptap1 ring for the kit's LVS; TEXT names both tap devices
    // (drawn as the ptap1 ring itself: Substrate over a gate would hide the NMOS from the deck)
    shapes.extend(ptap.shapes("Substrate", None));
    // the schematic states each ring's area and perimeter; the drawn ring must agree exactly
    for (model, r) in [("ptap1", &ptap), ("ntap1", &ntap)] {
        let (a, p) = r.area_perimeter();
        let t = sch.taps.iter().find(|t| t.model == model).unwrap();
        let (sa, sp) = (sch.tap_param(t, "a"), sch.tap_param(t, "p"));
        let drawn = format!("A={:.5}p P={:.3}u", a as f64 / 1e6, p as f64 / 1e3);
        match (sa, sp) {
            (Some(sa), Some(sp))
                if ((sa * 1e18).round() as i64 - a).abs() <= 1
                    && ((sp * 1e9).round() as i64 - p).abs() <= 1 => {}
            _ => {
                return Err(at(
                    &sch.file,
                    t.line,
                    format!("{}: the drawn {model} ring has {drawn}", t.name),
                ))
            }
        }
    }
    let (rb0, rb1) = ptap.bottom;
    let (nt0, nt1) = ntap.top;
    labels.push(Label {
        layer: "TEXT".into(),
        x: w / 2,
        y: (rb0 + rb1) / 2,
        text: "sub!".into(),
    });
    labels.push(Label {
        layer: "TEXT".into(),
        x: w / 2,
        y: (nt0 + nt1) / 2,
        text: "well".into(),
    });
    // outline; DigiBnd marks the cell as digital (section 8.1 relaxes Cnt.c inside it)
    shapes.push(Shape::new("prBoundary", Rect::new(0, 0, w, height), None));
    shapes.push(Shape::new("DigiBnd", Rect::new(0, 0, w, height), None));

    shapes.extend(nrow.shapes);
    shapes.extend(prow.shapes);
    terminals.extend(nrow.terminals);
    terminals.extend(prow.terminals);

    // antenna areas of both rows, summed by net
    let mut gate_area = nrow.gate_area;
    let mut diff_area = nrow.diff_area;
    for (net, a) in prow.gate_area {
        *gate_area.entry(net).or_default() += a;
    }
    for (net, a) in prow.diff_area {
        *diff_area.entry(net).or_default() += a;
    }

    // pins: bars on the template's tracks and site centres
    let m1w = tech.rule("M1.a")?;
    let m2w = tech.rule("Mn.a")?;
    let mut pins = vec![];
    for p in &sym.pins {
        let sc = |k: i64| site / 2 + k * site;
        let (layer, rect) = match p.shape {
            PinShape::M1 {
                track: tr,
                site_a,
                site_b,
            } => {
                if site_b >= sites {
                    return Err(at(
                        &sym.file,
                        p.line,
                        format!("site {site_b} is outside the cell's {sites} sites"),
                    ));
                }
                (
                    "Metal1",
                    Rect::new(
                        sc(site_a) - m1w / 2,
                        tr * track - m1w / 2,
                        sc(site_b) + m1w / 2,
                        tr * track + m1w / 2,
                    ),
                )
            }
            PinShape::M2 {
                site: st,
                track_a,
                track_b,
            } => {
                if st >= sites {
                    return Err(at(
                        &sym.file,
                        p.line,
                        format!("site {st} is outside the cell's {sites} sites"),
                    ));
                }
                let v1 = tech.rule("V1.a")?;
                let end = tech.rule("Mn.c1")?;
                // long enough to hold a Via1 with its end cap at either end
                let ext = v1 / 2 + end;
                (
                    "Metal2",
                    Rect::new(
                        sc(st) - m2w / 2,
                        track_a * track - ext,
                        sc(st) + m2w / 2,
                        track_b * track + ext,
                    ),
                )
            }
        };
        shapes.push(Shape::new(layer, rect, Some(&p.net)));
        terminals.push(Terminal {
            net: p.net.clone(),
            layer: layer.into(),
            rect,
            what: format!("pin {}", p.net),
            gate: None,
        });
        pins.push(PinOut {
            net: p.net.clone(),
            dir: p.dir,
            layer: layer.into(),
            rect,
        });
    }
    // inner-net labels on a Metal1 strip or pad of the net
    for (l, line) in &sym.labels {
        let t = terminals
            .iter()
            .find(|t| &t.net == l && t.layer == "Metal1")
            .ok_or_else(|| {
                at(
                    &sym.file,
                    *line,
                    format!("label {l}: the net has no Metal1 (an uncontacted stack node)"),
                )
            })?;
        let (cx, cy) = t.rect.centre();
        labels.push(Label {
            layer: "Metal1.text".into(),
            x: cx,
            y: cy,
            text: l.clone(),
        });
    }
    Ok(Placed {
        cell: sym.cell.clone(),
        width: w,
        height,
        sites,
        shapes,
        labels,
        terminals,
        pins,
        supply: sym.supply.clone(),
        schematic: sch.clone(),
        gate_area,
        diff_area,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn placed(sym: &str) -> Placed {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let tech = Tech::load(&root.join("tech")).unwrap();
        let sym = Sym::parse(&root.join(sym)).unwrap();
        let sch = Schematic::parse(&sym.schematic).unwrap();
        place(&sym, &sch, &tech).unwrap()
    }

    #[test]
    fn an_inverters_gate_area_is_w_by_l_of_both_devices() {
        // INV_T's NMOS is 0.74 by 0.13 um, its PMOS 1.12 by 0.13 um
        let p = placed("tests/cases/sym/good.sym");
        assert_eq!(p.gate_area.get("A"), Some(&(96_200 + 145_600)));
        assert_eq!(p.gate_area.len(), 1);
    }

    #[test]
    fn a_diffusion_shared_by_two_devices_counts_once() {
        // INV2F_T lays out both rows as Y, gate, rail, gate, Y. An end slot is Cnt.c + Cnt.a +
        // Cnt.f long (0.34 um), a contacted mid slot Cnt.f + Cnt.a + Cnt.f (0.38 um).
        let p = placed("tests/cases/sym/fingers.sym");
        let y = 2 * 340 * 740 + 2 * 340 * 1120; // 1.2648 um2
        assert_eq!(p.diff_area.get("Y"), Some(&y));
        assert_eq!(p.diff_area.get("VSS"), Some(&(380 * 740))); // 0.2812 um2, not 0.5624
        assert_eq!(p.diff_area.get("VDD"), Some(&(380 * 1120))); // 0.4256 um2
        assert_eq!(p.gate_area.get("A"), Some(&(2 * 130 * (740 + 1120))));
    }

    #[test]
    fn an_uncontacted_stack_node_counts_once() {
        // NOR2_T's PMOS row runs VDD, MP1, NP, MP2, Y. NP spans the gate pad pitch (a 0.30 um
        // pad plus Gat.b) less two half gates, 0.35 um. The NMOS row is two islands.
        let p = placed("tests/cases/sym/nmos_longer.sym");
        assert_eq!(p.diff_area.get("NP"), Some(&(350 * 1120))); // 0.392 um2
        assert_eq!(p.diff_area.get("Y"), Some(&(2 * 340 * 740 + 340 * 1120))); // 0.884 um2
        assert_eq!(p.diff_area.get("VSS"), Some(&(2 * 340 * 740)));
        assert_eq!(p.diff_area.get("VDD"), Some(&(340 * 1120)));
    }

    #[test]
    fn every_cells_gate_and_diffusion_areas_tile_its_device_activ() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let mut cells = 0;
        for e in std::fs::read_dir(root.join("cells")).unwrap().flatten() {
            let path = e.path();
            if path.extension().and_then(|x| x.to_str()) != Some("sym") {
                continue;
            }
            let p = placed(path.strip_prefix(&root).unwrap().to_str().unwrap());
            // device Activ carries no net; the rings' Activ carries its rail
            let activ: i64 = p
                .shapes
                .iter()
                .filter(|s| s.layer == "Activ" && s.net.is_none())
                .map(|s| s.rect.area())
                .sum();
            let drawn: i64 = p.gate_area.values().chain(p.diff_area.values()).sum();
            assert_eq!(drawn, activ, "{}", p.cell);
            let wl: i64 = p.schematic.mos.iter().map(|m| m.w * m.l).sum();
            assert_eq!(p.gate_area.values().sum::<i64>(), wl, "{}", p.cell);
            cells += 1;
        }
        assert!(cells >= 7, "only {cells} cells in cells/");
    }
}
