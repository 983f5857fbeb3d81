//! route: connects each net's terminals on Metal1 (a 0.06 um grid) and Metal2 (site centres,
//! between Metal1 tracks) through Via1, keeping every kit spacing as it goes, then fills
//! same-net notches and checks its own result against the rules it obeys.
mod check;
mod grid;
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
    pub m1: bool,
    pub m2: bool,
}

impl Layers {
    /// Parses "m1,m2"; an unknown layer is an error.
    pub fn parse(s: &str) -> Result<Layers> {
        let mut l = Layers { m1: false, m2: false };
        for t in s.split(',') {
            match t.trim() {
                "m1" => l.m1 = true,
                "m2" => l.m2 = true,
                x => return Err(err(format!("unknown layer '{x}': the router uses m1 and m2"))),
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

pub fn route(p: &Placed, tech: &Tech, layers: Layers) -> Result<Routed> {
    let grid = Grid::new(p, tech, layers)?;
    // terminals by net, joined where they already touch
    let mut by_net: BTreeMap<String, Vec<Vec<Terminal>>> = BTreeMap::new();
    for t in &p.terminals {
        let groups = by_net.entry(t.net.clone()).or_default();
        let mut joined: Vec<Terminal> = vec![t.clone()];
        let mut keep = vec![];
        for g in groups.drain(..) {
            if g.iter().any(|u| u.layer == t.layer && u.rect.gaps(&t.rect) == (0, 0)) {
                joined.extend(g);
            } else {
                keep.push(g);
            }
        }
        keep.push(joined);
        *groups = keep;
    }
    let (vdd, vss) = (&p.supply.0, &p.supply.1);
    let mut order: Vec<String> = by_net.iter().filter(|(_, g)| g.len() > 1).map(|(n, _)| n.clone()).collect();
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
        let mut fixed: Vec<Shape> = p.shapes.iter().filter(|s| s.layer == "Metal1" || s.layer == "Metal2").cloned().collect();
        let mut out = vec![];
        let mut reports = vec![];
        let mut failed = vec![];
        for net in &order {
            match search::route_net(&grid, net, &by_net[net], &fixed) {
                Some((shapes, rep)) => {
                    fixed.extend(shapes.iter().filter(|s| s.layer == "Metal1" || s.layer == "Metal2").cloned());
                    out.extend(shapes);
                    reports.push(rep);
                }
                None => failed.push(net.clone()),
            }
        }
        if failed.is_empty() {
            let mut all: Vec<Shape> = p.shapes.clone();
            all.extend(out.iter().cloned());
            let fills = check::fill_notches(&all, tech)?;
            out.extend(fills);
            let mut all: Vec<Shape> = p.shapes.clone();
            all.extend(out.iter().cloned());
            check_metal(&all, p.width, tech)?;
            reports.sort_by(|a: &NetReport, b| a.net.cmp(&b.net));
            return Ok(Routed { shapes: out, nets: reports, unrouted: vec![] });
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
    Ok(Routed { shapes: vec![], nets: vec![], unrouted: last_fail })
}
