//! A* search for one net: grows a tree from one terminal to each other terminal in turn, over
//! the nodes that are legal for the net, and turns the paths into Metal1, Metal2 and Via1.
use crate::grid::Grid;
use crate::NetReport;
use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap, HashMap};
use stick::geom::{Rect, Shape};
use stick::place::Terminal;

#[derive(Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Debug)]
enum Node {
    M1(i64, i64),   // ix, iy
    M2(usize, i64), // column index, track
}

// costs in units of 20 nm of wire
const UNIT: i64 = 20;
const BEND: i64 = 12;
const VIA: i64 = 36;
const M2_STEP: i64 = 24; // per track (0.42 um), a little dearer than Metal1 per length

struct Legal {
    m1: Vec<bool>,
    m2_seg: HashMap<(usize, i64), bool>, // run from track t to t+1
    via: HashMap<(usize, i64), bool>,
}

fn legal_maps(g: &Grid, net: &str, fixed: &[Shape], own: &[&Terminal]) -> Legal {
    let o1: Vec<&Shape> = fixed
        .iter()
        .filter(|s| s.layer == "Metal1" && s.net.as_deref() != Some(net))
        .collect();
    let o2: Vec<&Shape> = fixed
        .iter()
        .filter(|s| s.layer == "Metal2" && s.net.as_deref() != Some(net))
        .collect();
    let mut m1 = vec![false; (g.nx * g.ny) as usize];
    let reach = g.m1w / 2 + g.m1s_wide;
    for iy in 0..g.ny {
        for ix in 0..g.nx {
            let sq = g.m1_square(ix, iy);
            let near: Vec<&Shape> = o1
                .iter()
                .copied()
                .filter(|s| s.rect.dist(&sq) < reach as f64 + 1.0)
                .collect();
            m1[(iy * g.nx + ix) as usize] = g.m1_legal(&sq, &near) && in_line(g, ix, iy, own);
        }
    }
    let mut m2_seg = HashMap::new();
    let mut via = HashMap::new();
    if g.use_m2 {
        for (k, &x) in g.m2_cols.iter().enumerate() {
            for &t in &g.m2_tracks {
                let (_, p1, p2) = g.via_pads(x, t * g.track);
                via.insert((k, t), g.m1_legal(&p1, &o1) && g.m2_legal(&p2, &o2));
                if g.m2_tracks.contains(&(t + 1)) {
                    m2_seg.insert((k, t), g.m2_legal(&g.m2_run(x, t, t + 1), &o2));
                }
            }
        }
    }
    Legal { m1, m2_seg, via }
}

/// Where a node's Metal1 overlaps a narrow terminal of its own net (a strip, pad or pin bar)
/// and reaches past the terminal's end, it must lie on the terminal's centre line: a wire that
/// leaves a terminal off-centre leaves a sliver under M1.a.
fn in_line(g: &Grid, ix: i64, iy: i64, own: &[&Terminal]) -> bool {
    let (x, y) = (g.xs[ix as usize], g.ys[iy as usize]);
    let sq = g.m1_square(ix, iy);
    own.iter().all(|t| {
        let r = t.rect;
        if t.layer != "Metal1" || r.w().min(r.h()) >= 2 * g.m1w || !sq.overlaps(&r) {
            return true;
        }
        let (cx, cy) = r.centre();
        if r.h() >= r.w() {
            x == cx || (sq.y0 >= r.y0 && sq.y1 <= r.y1)
        } else {
            y == cy || (sq.x0 >= r.x0 && sq.x1 <= r.x1)
        }
    })
}

fn nodes_of(g: &Grid, t: &Terminal, l: &Legal) -> Vec<Node> {
    let mut v = vec![];
    if t.layer == "Metal1" {
        let r = t.rect;
        for iy in 0..g.ny {
            for ix in 0..g.nx {
                if r.contains_point(g.xs[ix as usize], g.ys[iy as usize])
                    && l.m1[(iy * g.nx + ix) as usize]
                {
                    v.push(Node::M1(ix, iy));
                }
            }
        }
    } else if g.use_m2 {
        for (k, &x) in g.m2_cols.iter().enumerate() {
            for &tr in &g.m2_tracks {
                if t.rect.contains_point(x, tr * g.track) {
                    v.push(Node::M2(k, tr));
                }
            }
        }
    }
    v
}

fn xy(g: &Grid, n: Node) -> (i64, i64) {
    match n {
        Node::M1(ix, iy) => (g.xs[ix as usize], g.ys[iy as usize]),
        Node::M2(k, t) => (g.m2_cols[k], t * g.track),
    }
}

/// Neighbours of a node with the cost of the step (bends are charged by the caller).
fn next(g: &Grid, l: &Legal, n: Node) -> Vec<(Node, i64, u8)> {
    let mut v = vec![];
    match n {
        Node::M1(ix, iy) => {
            for (dx, dy, d) in [(1, 0, 1u8), (-1, 0, 1), (0, 1, 2), (0, -1, 2)] {
                let (jx, jy) = (ix + dx, iy + dy);
                if jx < 0 || jx >= g.nx || jy < 0 || jy >= g.ny {
                    continue;
                }
                if l.m1[(jy * g.nx + jx) as usize] {
                    let len = (g.xs[jx as usize] - g.xs[ix as usize]).abs()
                        + (g.ys[jy as usize] - g.ys[iy as usize]).abs();
                    v.push((Node::M1(jx, jy), (len / UNIT).max(1), d));
                }
            }
            if g.use_m2 {
                let (x, y) = xy(g, n);
                if y % g.track == 0 {
                    if let Some(k) = g.m2_cols.iter().position(|&c| c == x) {
                        let t = y / g.track;
                        if l.via.get(&(k, t)).copied().unwrap_or(false) {
                            v.push((Node::M2(k, t), VIA, 0));
                        }
                    }
                }
            }
        }
        Node::M2(k, t) => {
            if l.m2_seg.get(&(k, t)).copied().unwrap_or(false) {
                v.push((Node::M2(k, t + 1), M2_STEP, 3));
            }
            if l.m2_seg.get(&(k, t - 1)).copied().unwrap_or(false) {
                v.push((Node::M2(k, t - 1), M2_STEP, 3));
            }
            if l.via.get(&(k, t)).copied().unwrap_or(false) {
                let x = g.m2_cols[k];
                if let (Some(ix), Some(iy)) = (g.ix_of(x), g.iy_of(t * g.track)) {
                    if l.m1[(iy * g.nx + ix) as usize] {
                        v.push((Node::M1(ix, iy), VIA, 0));
                    }
                }
            }
        }
    }
    v
}

fn astar(
    g: &Grid,
    l: &Legal,
    sources: &BTreeSet<Node>,
    targets: &BTreeSet<Node>,
) -> Option<Vec<Node>> {
    let mut bb: Option<Rect> = None;
    for &t in targets {
        let (x, y) = xy(g, t);
        let r = Rect::new(x, y, x, y);
        bb = Some(bb.map_or(r, |b| b.bbox(&r)));
    }
    let bb = bb?;
    let h = |n: Node| -> i64 {
        let (x, y) = xy(g, n);
        let dx = (bb.x0 - x).max(x - bb.x1).max(0);
        let dy = (bb.y0 - y).max(y - bb.y1).max(0);
        (dx + dy) / UNIT
    };
    let mut heap = BinaryHeap::new();
    let mut best: HashMap<(Node, u8), i64> = HashMap::new();
    let mut parent: HashMap<(Node, u8), (Node, u8)> = HashMap::new();
    let mut count: u64 = 0;
    for &s in sources {
        best.insert((s, 0), 0);
        heap.push(Reverse((h(s), count, s, 0u8)));
        count += 1;
    }
    while let Some(Reverse((f, _, n, d))) = heap.pop() {
        let gcost = best[&(n, d)];
        if f > gcost + h(n) {
            continue; // stale
        }
        if targets.contains(&n) {
            let mut path = vec![n];
            let mut cur = (n, d);
            while let Some(&p) = parent.get(&cur) {
                path.push(p.0);
                cur = p;
            }
            path.reverse();
            return Some(path);
        }
        for (m, c, md) in next(g, l, n) {
            let bend = if d != 0 && md != 0 && md != d {
                BEND
            } else {
                0
            };
            let nc = gcost + c + bend;
            let key = (m, md);
            if best.get(&key).is_none_or(|&b| nc < b) {
                best.insert(key, nc);
                parent.insert(key, (n, d));
                heap.push(Reverse((nc + h(m), count, m, md)));
                count += 1;
            }
        }
    }
    None
}

/// Routes one net; None when some terminal cannot be reached.
pub fn route_net(
    g: &Grid,
    net: &str,
    groups: &[Vec<Terminal>],
    fixed: &[Shape],
) -> Option<(Vec<Shape>, NetReport)> {
    let own: Vec<&Terminal> = groups.iter().flatten().collect();
    let l = legal_maps(g, net, fixed, &own);
    let gnodes: Vec<BTreeSet<Node>> = groups
        .iter()
        .map(|gr| gr.iter().flat_map(|t| nodes_of(g, t, &l)).collect())
        .collect();
    if gnodes.iter().any(|s| s.is_empty()) {
        return None;
    }
    let mut tree: BTreeSet<Node> = gnodes[0].clone();
    let mut joined = vec![false; groups.len()];
    joined[0] = true;
    let mut paths: Vec<Vec<Node>> = vec![];
    while joined.iter().any(|j| !j) {
        let mut targets = BTreeSet::new();
        for (i, s) in gnodes.iter().enumerate() {
            if !joined[i] {
                targets.extend(s.iter().copied());
            }
        }
        let path = astar(g, &l, &tree, &targets)?;
        for (i, s) in gnodes.iter().enumerate() {
            if !joined[i] && path.iter().any(|n| s.contains(n)) {
                joined[i] = true;
                tree.extend(s.iter().copied());
            }
        }
        tree.extend(path.iter().copied());
        paths.push(path);
    }
    Some(geometry(g, net, &paths))
}

fn geometry(g: &Grid, net: &str, paths: &[Vec<Node>]) -> (Vec<Shape>, NetReport) {
    let mut shapes = vec![];
    let mut rep = NetReport {
        net: net.to_string(),
        ..Default::default()
    };
    for path in paths {
        if path.len() == 1 {
            if let Node::M1(ix, iy) = path[0] {
                shapes.push(Shape::new("Metal1", g.m1_square(ix, iy), Some(net)));
            }
        }
        let mut i = 0;
        while i + 1 < path.len() {
            let (a, b) = (path[i], path[i + 1]);
            match (a, b) {
                (Node::M1(..), Node::M1(..)) => {
                    // extend the run while it keeps its direction
                    let (ax, ay) = xy(g, a);
                    let (_, by) = xy(g, b);
                    let horiz = ay == by;
                    let mut j = i + 1;
                    while j + 1 < path.len() {
                        if let (Node::M1(..), Node::M1(..)) = (path[j], path[j + 1]) {
                            let (cx, cy) = xy(g, path[j]);
                            let (dx, dy) = xy(g, path[j + 1]);
                            if (horiz && cy == dy) || (!horiz && cx == dx) {
                                j += 1;
                                continue;
                            }
                        }
                        break;
                    }
                    let (ex, ey) = xy(g, path[j]);
                    let r = Rect::new(
                        ax.min(ex) - g.m1w / 2,
                        ay.min(ey) - g.m1w / 2,
                        ax.max(ex) + g.m1w / 2,
                        ay.max(ey) + g.m1w / 2,
                    );
                    shapes.push(Shape::new("Metal1", r, Some(net)));
                    rep.layers.insert("Metal1".into());
                    rep.length_m1 += (ex - ax).abs() + (ey - ay).abs();
                    if horiz {
                        if ay % g.track == 0 {
                            rep.tracks.insert(format!("m1:t{}", ay / g.track));
                        } else {
                            rep.tracks.insert(format!("m1:y{:.2}", ay as f64 / 1000.0));
                        }
                    }
                    i = j;
                }
                (Node::M2(k, ta), Node::M2(_, tb)) => {
                    let x = g.m2_cols[k];
                    shapes.push(Shape::new(
                        "Metal2",
                        g.m2_run(x, ta.min(tb), ta.max(tb)),
                        Some(net),
                    ));
                    rep.layers.insert("Metal2".into());
                    rep.length_m2 += g.track;
                    rep.tracks
                        .insert(format!("m2:s{}", (x - g.site / 2) / g.site));
                    i += 1;
                }
                _ => {
                    let (x, y) = xy(g, a);
                    let (v, p1, p2) = g.via_pads(x, y);
                    shapes.push(Shape::new("Via1", v, Some(net)));
                    shapes.push(Shape::new("Metal1", p1, Some(net)));
                    shapes.push(Shape::new("Metal2", p2, Some(net)));
                    rep.vias += 1;
                    i += 1;
                }
            }
        }
    }
    (shapes, rep)
}
