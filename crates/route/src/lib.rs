//! route: connects each net's terminals on Metal1 (a 0.06 um grid) and Metal2 (site centres,
//! between Metal1 tracks) through Via1, keeping every kit spacing as it goes, then fills
//! same-net notches and checks its own result against the rules it obeys.
mod check;
mod grid;
mod join;
mod search;

pub use check::check_metal;
use grid::Grid;
use std::collections::{BTreeMap, BTreeSet};
use stick::error::{err, Result};
use stick::geom::{Rect, Shape};
use stick::place::{Placed, Terminal};
use stick::tech::Tech;

#[derive(Clone, Debug, Default)]
pub struct NetReport {
    pub net: String,
    pub layers: BTreeSet<String>,
    pub length_poly: i64,
    pub length_m1: i64,
    pub length_m2: i64,
    pub vias: usize,
    pub tracks: BTreeSet<String>,
}

#[derive(Clone, Debug)]
pub struct Routed {
    pub shapes: Vec<Shape>,
    pub nets: Vec<NetReport>,
    pub unrouted: Vec<String>,
}

/// Which layers the router may use.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Layers {
    pub poly: bool,
    pub m1: bool,
    pub m2: bool,
}

impl Layers {
    pub const ALL: Layers = Layers {
        poly: true,
        m1: true,
        m2: true,
    };

    /// Parses "poly,m1,m2"; an unknown layer is an error.
    pub fn parse(s: &str) -> Result<Layers> {
        let mut l = Layers {
            poly: false,
            m1: false,
            m2: false,
        };
        for t in s.split(',') {
            match t.trim() {
                "poly" => l.poly = true,
                "m1" => l.m1 = true,
                "m2" => l.m2 = true,
                x => {
                    return Err(err(format!(
                        "unknown layer '{x}': the router uses poly, m1 and m2"
                    )))
                }
            }
        }
        if !l.m1 {
            return Err(err("the router needs m1: every terminal is on Metal1"));
        }
        Ok(l)
    }
}

/// Attempts of the whole routing, each starting with the last failed net first.
const ATTEMPTS: usize = 40;

/// GatPoly straps in the pad rows: neighbouring gates of one row (no other gate between) that
/// share a net are joined by a bar as tall as their pads, which keeps every pad rule. Their Metal1
/// pads are bridged too: nothing else can pass between two pads, and a pad left alone would be
/// under M1.d.
fn poly_straps(p: &Placed) -> Vec<(usize, usize, Rect)> {
    let mut v = vec![];
    for row in [0u8, 1] {
        let mut gates: Vec<(usize, Rect)> = p
            .terminals
            .iter()
            .enumerate()
            .filter_map(|(i, t)| t.gate.filter(|g| g.1 == row).map(|g| (i, g.0)))
            .collect();
        gates.sort_by_key(|(_, r)| r.x0);
        for w in gates.windows(2) {
            let ((a, ra), (b, rb)) = (w[0], w[1]);
            if p.terminals[a].net == p.terminals[b].net && ra.y0 == rb.y0 && ra.y1 == rb.y1 {
                v.push((a, b, Rect::new(ra.x0, ra.y0, rb.x1, ra.y1)));
            }
        }
    }
    v
}

pub fn route(p: &Placed, tech: &Tech, layers: Layers) -> Result<Routed> {
    let grid = Grid::new(p, tech, layers)?;
    let straps = if layers.poly { poly_straps(p) } else { vec![] };
    // terminals by net, joined where they already touch or a strap joins them
    let n = p.terminals.len();
    let mut joined = join::Join::new(n);
    for i in 0..n {
        for j in i + 1..n {
            let (a, b) = (&p.terminals[i], &p.terminals[j]);
            if a.net == b.net && a.layer == b.layer && a.rect.gaps(&b.rect) == (0, 0) {
                joined.join(i, j);
            }
        }
    }
    for (a, b, _) in &straps {
        joined.join(*a, *b);
    }
    let mut by_net: BTreeMap<String, Vec<Vec<Terminal>>> = BTreeMap::new();
    for g in joined.groups() {
        let net = p.terminals[g[0]].net.clone();
        by_net
            .entry(net)
            .or_default()
            .push(g.iter().map(|&i| p.terminals[i].clone()).collect());
    }
    let mut poly: Vec<Shape> = vec![];
    let mut poly_len: BTreeMap<String, i64> = BTreeMap::new();
    for (a, b, r) in &straps {
        let net = &p.terminals[*a].net;
        poly.push(Shape::new("GatPoly", *r, Some(net)));
        poly.push(Shape::new(
            "Metal1",
            p.terminals[*a].rect.bbox(&p.terminals[*b].rect),
            Some(net),
        ));
        *poly_len.entry(net.clone()).or_default() += r.w();
    }
    let (vdd, vss) = (&p.supply.0, &p.supply.1);
    let mut order: Vec<String> = by_net
        .iter()
        .filter(|(_, g)| g.len() > 1)
        .map(|(n, _)| n.clone())
        .collect();
    let span = |n: &String| -> i64 {
        let mut bb: Option<Rect> = None;
        for g in &by_net[n] {
            for t in g {
                bb = Some(bb.map_or(t.rect, |b| b.bbox(&t.rect)));
            }
        }
        bb.map_or(0, |b| b.w() + b.h())
    };
    // signals first, shortest first; the rails' drops last
    order.sort_by_key(|n| (n == vdd || n == vss, span(n), n.clone()));
    let mut last_fail: Vec<String> = vec![];
    for _ in 0..ATTEMPTS {
        let mut fixed: Vec<Shape> = p
            .shapes
            .iter()
            .filter(|s| s.layer == "Metal1" || s.layer == "Metal2")
            .cloned()
            .collect();
        fixed.extend(poly.iter().filter(|s| s.layer == "Metal1").cloned());
        let mut out = vec![];
        let mut reports = vec![];
        let mut failed = vec![];
        for net in &order {
            match search::route_net(&grid, net, &by_net[net], &fixed) {
                Some((shapes, rep)) => {
                    fixed.extend(
                        shapes
                            .iter()
                            .filter(|s| s.layer == "Metal1" || s.layer == "Metal2")
                            .cloned(),
                    );
                    out.extend(shapes);
                    reports.push(rep);
                }
                None => failed.push(net.clone()),
            }
        }
        if failed.is_empty() {
            out.extend(poly.iter().cloned());
            for (net, len) in &poly_len {
                match reports.iter_mut().find(|r: &&mut NetReport| &r.net == net) {
                    Some(r) => {
                        r.length_poly += len;
                        r.layers.insert("GatPoly".into());
                    }
                    None => {
                        let mut r = NetReport {
                            net: net.clone(),
                            length_poly: *len,
                            ..Default::default()
                        };
                        r.layers.insert("GatPoly".into());
                        reports.push(r);
                    }
                }
            }
            let mut all: Vec<Shape> = p.shapes.clone();
            all.extend(out.iter().cloned());
            let fills = check::fill_notches(&all, tech)?;
            out.extend(fills);
            let mut all: Vec<Shape> = p.shapes.clone();
            all.extend(out.iter().cloned());
            check_metal(&all, tech)?;
            reports.sort_by(|a: &NetReport, b| a.net.cmp(&b.net));
            return Ok(Routed {
                shapes: out,
                nets: reports,
                unrouted: vec![],
            });
        }
        last_fail = failed.clone();
        // try again with the failed nets first
        let mut next: Vec<String> = failed.clone();
        next.extend(order.iter().filter(|n| !failed.contains(n)).cloned());
        if next == order {
            break;
        }
        order = next;
    }
    Ok(Routed {
        shapes: vec![],
        nets: vec![],
        unrouted: last_fail,
    })
}
