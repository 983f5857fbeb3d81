// ------------------------------------------------------------------------------------------------
// search.rs: A* search that routes one net
// ------------------------------------------------------------------------------------------------
//! Grows a tree from one terminal group to each other group in turn over the resources open to
//! the net, and turns the paths into Metal1, Metal2 and Via1. Other routed nets' metal does not
//! block: it costs `crossing` a net, and the nets crossed are named for the negotiation.
use crate::grid::Grid;
use crate::space::{Res, Space};
use crate::NetReport;
use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap, HashSet};
use stick::geom::{Rect, Shape};
use stick::place::Terminal;

#[derive(Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Debug)]
enum Node {
    M1(i64, i64), // ix, iy
    M2(i64, i64),
}

// Costs, in units of 20 nm of Metal1
const UNIT: i64 = 20;
const BEND: i64 = 12;
const VIA: i64 = 36;
const M2_PER_UNIT: (i64, i64) = (6, 5); // Metal2 costs 6/5 of Metal1 a length
                                        // A Metal2 run that leaves a Via1 goes at least this far at once, so that two vias and the run
                                        // between them hold Mn.d: (0.36 + 0.20) x 0.20 plus the pads' ends along x, (0.42 + 0.30) x
                                        // 0.20 along y
const JUMP: (i64, i64) = (360, 420);
// The search weighs distance still to go above its true cost: a shade less than the best
// route, found in a fraction of the time
const HEURISTIC: (i64, i64) = (3, 2);
const BASE: i64 = 20; // a resource's price before history, against which congestion multiplies
                      // Direction a node was reached in: a via, Metal1 along x, along y, Metal2 along y, along x, or a
                      // start of the search (which may leave in any way)
const DIRS: usize = 6;
const START: u8 = 5;

/// One net's route and what it ran into.
pub struct NetRoute {
    pub shapes: Vec<Shape>,
    pub report: NetReport,
    /// every resource the route puts metal on
    pub used: Vec<usize>,
}

/// A* state by node and direction, kept from one search to the next and reset by stamp.
pub struct Scratch {
    best: Vec<i64>,
    parent: Vec<u32>,
    stamp: Vec<u32>,
    now: u32,
}

impl Scratch {
    pub fn new(space: &Space) -> Scratch {
        // nodes are Metal1 nodes and Via1 sites, the first half of the resources
        let states = space.len() / 2 * DIRS;
        Scratch {
            best: vec![0; states],
            parent: vec![0; states],
            stamp: vec![0; states],
            now: 0,
        }
    }
}

struct Search<'s, 'g, 'w> {
    s: &'s Space<'g>,
    net: u16,
    crossing: i64,
    off_line: Vec<bool>,
    off_line2: Vec<bool>,
    no_via: Vec<bool>,
    vias: Vec<(i64, i64)>,
    w: &'w mut Scratch,
}

impl Search<'_, '_, '_> {
    fn g(&self) -> &Grid {
        self.s.g
    }

    /// Cost of entering resource r, None where the net may not use it.
    fn enter(&self, r: Res) -> Option<i64> {
        let i = self.s.index(r);
        if let Res::M1(..) = r {
            if self.off_line[i] {
                return None;
            }
        }
        if !self.s.open_for(i, self.net) {
            return None;
        }
        // PathFinder's price: history and present congestion multiply
        let crossed = self.s.others(i, self.net).count() as i64;
        let hist = self.s.history[i] as i64;
        Some(hist + (BASE + hist) * crossed * self.crossing / 100)
    }

    /// Dense id of a node.
    fn id(&self, n: Node) -> usize {
        match n {
            Node::M1(ix, iy) => self.s.index(Res::M1(ix, iy)),
            Node::M2(ix, iy) => self.s.index(Res::Via(ix, iy)),
        }
    }

    fn node(&self, id: usize) -> Node {
        match self.s.resource(id) {
            Res::M1(ix, iy) => Node::M1(ix, iy),
            Res::Via(ix, iy) | Res::Up(ix, iy) | Res::Right(ix, iy) => Node::M2(ix, iy),
        }
    }

    /// A second Via1 of the net closer than V1.b to one it has (one via serves both paths).
    fn near_own_via(&self, ix: i64, iy: i64) -> bool {
        let g = self.g();
        let (x, y) = (g.xs[ix as usize], g.ys[iy as usize]);
        let reach = g.v1 + g.v1_space;
        self.vias.iter().any(|&(jx, jy)| {
            let (u, v) = (g.xs[jx as usize], g.ys[jy as usize]);
            (jx, jy) != (ix, iy) && (u - x).abs() < reach && (v - y).abs() < reach
        })
    }

    fn xy(&self, n: Node) -> (i64, i64) {
        let g = self.g();
        match n {
            Node::M1(ix, iy) => (g.xs[ix as usize], g.ys[iy as usize]),
            Node::M2(ix, iy) => (g.xs[ix as usize], g.ys[iy as usize]),
        }
    }

    /// Neighbours with the cost of the step and its direction (bends are charged by the caller).
    fn next(&self, n: Node, d: u8) -> Vec<(Node, i64, u8)> {
        let g = self.g();
        let mut v = vec![];
        match n {
            Node::M1(ix, iy) => {
                for (dx, dy, d) in [(1, 0, 1u8), (-1, 0, 1), (0, 1, 2), (0, -1, 2)] {
                    let (jx, jy) = (ix + dx, iy + dy);
                    if jx < 0 || jx >= g.nx || jy < 0 || jy >= g.ny {
                        continue;
                    }
                    if let Some(c) = self.enter(Res::M1(jx, jy)) {
                        let len = (g.xs[jx as usize] - g.xs[ix as usize]).abs()
                            + (g.ys[jy as usize] - g.ys[iy as usize]).abs();
                        v.push((Node::M1(jx, jy), (len / UNIT).max(1) + c, d));
                    }
                }
                let i = self.id(n);
                if g.use_m2 && !self.near_own_via(ix, iy) && !self.no_via[i] && !self.off_line2[i] {
                    if let Some(c) = self.enter(Res::Via(ix, iy)) {
                        v.push((Node::M2(ix, iy), VIA + c, 0));
                    }
                }
            }
            Node::M2(ix, iy) => {
                // straight on, one node at a time; the first run off a via goes JUMP at once
                for (dx, dy, md) in [(1i64, 0i64, 4u8), (-1, 0, 4), (0, 1, 3), (0, -1, 3)] {
                    let (mut jx, mut jy) = (ix, iy);
                    let mut cost = 0;
                    loop {
                        let (kx, ky) = (jx + dx, jy + dy);
                        if kx < 0 || kx >= g.nx || ky < 0 || ky >= g.ny {
                            break;
                        }
                        let seg = if dx != 0 {
                            Res::Right(jx.min(kx), jy)
                        } else {
                            Res::Up(jx, jy.min(ky))
                        };
                        let Some(c) = self.enter(seg) else { break };
                        if self.off_line2[self.id(Node::M1(kx, ky))] {
                            break;
                        }
                        cost += c;
                        (jx, jy) = (kx, ky);
                        let run = (g.xs[jx as usize] - g.xs[ix as usize]).abs()
                            + (g.ys[jy as usize] - g.ys[iy as usize]).abs();
                        let least = if dx != 0 { JUMP.0 } else { JUMP.1 };
                        if d != 0 || run >= least {
                            let len = (run / UNIT).max(1) * M2_PER_UNIT.0 / M2_PER_UNIT.1;
                            v.push((Node::M2(jx, jy), len + cost, md));
                            break;
                        }
                    }
                }
                if d != 0 && !self.near_own_via(ix, iy) && !self.no_via[self.id(Node::M1(ix, iy))] {
                    if let Some(c) = self.enter(Res::Via(ix, iy)) {
                        if let Some(c1) = self.enter(Res::M1(ix, iy)) {
                            v.push((Node::M1(ix, iy), VIA + c + c1, 0));
                        }
                    }
                }
            }
        }
        v
    }

    fn astar(&mut self, sources: &BTreeSet<Node>, targets: &BTreeSet<Node>) -> Option<Vec<Node>> {
        let mut bb: Option<Rect> = None;
        for &t in targets {
            let (x, y) = self.xy(t);
            let r = Rect::new(x, y, x, y);
            bb = Some(bb.map_or(r, |b| b.bbox(&r)));
        }
        let bb = bb?;
        let h = |s: &Self, n: Node| -> i64 {
            let (x, y) = s.xy(n);
            let dx = (bb.x0 - x).max(x - bb.x1).max(0);
            let dy = (bb.y0 - y).max(y - bb.y1).max(0);
            (dx + dy) * HEURISTIC.0 / HEURISTIC.1 / UNIT
        };
        let target: HashSet<usize> = targets.iter().map(|&n| self.id(n)).collect();
        self.w.now += 1;
        let now = self.w.now;
        let mut heap = BinaryHeap::new();
        let mut count: u64 = 0;
        for &s in sources {
            let k = self.id(s) * DIRS + START as usize;
            self.w.best[k] = 0;
            self.w.parent[k] = u32::MAX;
            self.w.stamp[k] = now;
            heap.push(Reverse((h(self, s), count, k)));
            count += 1;
        }
        while let Some(Reverse((f, _, k))) = heap.pop() {
            let gcost = self.w.best[k];
            let (id, d) = (k / DIRS, (k % DIRS) as u8);
            let n = self.node(id);
            if f > gcost + h(self, n) {
                continue; // stale
            }
            if target.contains(&id) {
                let mut path = vec![n];
                let mut cur = k;
                while self.w.parent[cur] != u32::MAX {
                    cur = self.w.parent[cur] as usize;
                    path.push(self.node(cur / DIRS));
                }
                path.reverse();
                return Some(path);
            }
            for (m, c, md) in self.next(n, d) {
                let bend = if d != 0 && d != START && md != 0 && md != d {
                    BEND
                } else {
                    0
                };
                let nc = gcost + c + bend;
                let mk = self.id(m) * DIRS + md as usize;
                if self.w.stamp[mk] != now || nc < self.w.best[mk] {
                    self.w.stamp[mk] = now;
                    self.w.best[mk] = nc;
                    self.w.parent[mk] = k as u32;
                    heap.push(Reverse((nc + h(self, m), count, mk)));
                    count += 1;
                }
            }
        }
        None
    }

    fn nodes_of(&self, t: &Terminal) -> Vec<Node> {
        let g = self.g();
        let mut v = vec![];
        for (ix, iy) in g.nodes_in(&t.rect) {
            if t.layer == "Metal1" {
                if self.enter(Res::M1(ix, iy)).is_some() {
                    v.push(Node::M1(ix, iy));
                }
            } else if g.use_m2 {
                v.push(Node::M2(ix, iy));
            }
        }
        v
    }

    /// Resources a path puts metal on.
    fn resources(&self, path: &[Node]) -> Vec<Res> {
        let mut v = vec![];
        for (i, &n) in path.iter().enumerate() {
            if let Node::M1(ix, iy) = n {
                v.push(Res::M1(ix, iy));
            }
            if let Some(&m) = path.get(i + 1) {
                match (n, m) {
                    (Node::M2(ax, ay), Node::M2(bx, by)) if ax == bx => {
                        v.extend((ay.min(by)..ay.max(by)).map(|y| Res::Up(ax, y)))
                    }
                    (Node::M2(ax, ay), Node::M2(bx, _)) => {
                        v.extend((ax.min(bx)..ax.max(bx)).map(|x| Res::Right(x, ay)))
                    }
                    (Node::M1(..), Node::M2(ix, iy)) | (Node::M2(ix, iy), Node::M1(..)) => {
                        v.push(Res::Via(ix, iy))
                    }
                    _ => {}
                }
            }
        }
        v
    }
}

/// Where a node's metal overlaps a narrow terminal of its own net on that layer (a strip, pad
/// or pin bar) and reaches past the terminal's end, it must lie on the terminal's centre line:
/// a wire that leaves a terminal off-centre leaves a sliver under M1.a or M2.a.
fn off_line(g: &Grid, own: &[&Terminal], layer: &str) -> Vec<bool> {
    let w = if layer == "Metal1" { g.m1w } else { g.m2w };
    let square = |ix: i64, iy: i64| Rect::centred(g.xs[ix as usize], g.ys[iy as usize], w, w);
    let mut bad = vec![false; (g.nx * g.ny) as usize];
    for t in own {
        let r = t.rect;
        if t.layer != layer || r.w().min(r.h()) >= 2 * w {
            continue;
        }
        let (cx, cy) = r.centre();
        for (ix, iy) in g.nodes_in(&r.inflate(w)) {
            let sq = square(ix, iy);
            if !sq.overlaps(&r) {
                continue;
            }
            let (x, y) = (g.xs[ix as usize], g.ys[iy as usize]);
            let ok = if r.h() >= r.w() {
                x == cx || (sq.y0 >= r.y0 && sq.y1 <= r.y1)
            } else {
                y == cy || (sq.x0 >= r.x0 && sq.x1 <= r.x1)
            };
            if !ok {
                bad[(iy * g.nx + ix) as usize] = true;
            }
        }
    }
    bad
}

/// Nodes inside one of the net's gate pads: a Via1 there would leave the pad and the via's
/// Metal1 a piece under M1.d, so the via stands just off the pad instead.
fn no_via(g: &Grid, own: &[&Terminal]) -> Vec<bool> {
    let mut bad = vec![false; (g.nx * g.ny) as usize];
    for t in own
        .iter()
        .filter(|t| t.gate.is_some() && t.layer == "Metal1")
    {
        for (ix, iy) in g.nodes_in(&t.rect) {
            bad[(iy * g.nx + ix) as usize] = true;
        }
    }
    bad
}

/// Routes one net; None when some terminal group cannot be reached.
pub fn route_net(
    space: &Space,
    id: u16,
    net: &str,
    groups: &[Vec<Terminal>],
    crossing: i64,
    scratch: &mut Scratch,
) -> Option<NetRoute> {
    let own: Vec<&Terminal> = groups.iter().flatten().collect();
    let mut search = Search {
        s: space,
        net: id,
        crossing,
        off_line: off_line(space.g, &own, "Metal1"),
        off_line2: off_line(space.g, &own, "Metal2"),
        no_via: no_via(space.g, &own),
        vias: vec![],
        w: scratch,
    };
    let gnodes: Vec<BTreeSet<Node>> = groups
        .iter()
        .map(|gr| gr.iter().flat_map(|t| search.nodes_of(t)).collect())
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
        let path = search.astar(&tree, &targets)?;
        for (i, s) in gnodes.iter().enumerate() {
            if !joined[i] && path.iter().any(|n| s.contains(n)) {
                joined[i] = true;
                tree.extend(s.iter().copied());
            }
        }
        tree.extend(path.iter().copied());
        for w in path.windows(2) {
            if let (Node::M1(..), Node::M2(ix, iy)) | (Node::M2(ix, iy), Node::M1(..)) =
                (w[0], w[1])
            {
                search.vias.push((ix, iy));
            }
        }
        paths.push(path);
    }
    let mut used: Vec<usize> = paths
        .iter()
        .flat_map(|p| search.resources(p))
        .map(|r| space.index(r))
        .collect();
    used.sort();
    used.dedup();
    let (shapes, report) = geometry(space.g, net, &paths);
    Some(NetRoute {
        shapes,
        report,
        used,
    })
}

fn geometry(g: &Grid, net: &str, paths: &[Vec<Node>]) -> (Vec<Shape>, NetReport) {
    let mut shapes = vec![];
    let mut rep = NetReport {
        net: net.to_string(),
        ..Default::default()
    };
    let xy = |n: Node| -> (i64, i64) {
        match n {
            Node::M1(ix, iy) => (g.xs[ix as usize], g.ys[iy as usize]),
            Node::M2(ix, iy) => (g.xs[ix as usize], g.ys[iy as usize]),
        }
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
                    let (ax, ay) = xy(a);
                    let (_, by) = xy(b);
                    let horiz = ay == by;
                    let mut j = i + 1;
                    while j + 1 < path.len() {
                        if let (Node::M1(..), Node::M1(..)) = (path[j], path[j + 1]) {
                            let (cx, cy) = xy(path[j]);
                            let (dx, dy) = xy(path[j + 1]);
                            if (horiz && cy == dy) || (!horiz && cx == dx) {
                                j += 1;
                                continue;
                            }
                        }
                        break;
                    }
                    let (ex, ey) = xy(path[j]);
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
                (Node::M2(ax, ay), Node::M2(bx, _)) => {
                    // extend the run while it keeps its direction
                    let vertical = ax == bx;
                    let mut j = i + 1;
                    while let Some(&Node::M2(cx, cy)) = path.get(j + 1) {
                        let Node::M2(px, py) = path[j] else { break };
                        if (vertical && cx != px) || (!vertical && cy != py) {
                            break;
                        }
                        j += 1;
                    }
                    let Node::M2(ex, ey) = path[j] else {
                        unreachable!()
                    };
                    let r = g.m2_between(ax, ay, ex, ey);
                    shapes.push(Shape::new("Metal2", r, Some(net)));
                    rep.layers.insert("Metal2".into());
                    rep.length_m2 += r.w().max(r.h()) - g.m2w;
                    i = j;
                }
                _ => {
                    let (x, y) = xy(a);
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
