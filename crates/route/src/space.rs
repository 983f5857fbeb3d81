// ------------------------------------------------------------------------------------------------
// space.rs: which nets' metal blocks each routing resource
// ------------------------------------------------------------------------------------------------
//! The routing resources of a cell, all on one grid: Metal1 nodes, Via1 sites, and Metal2 runs
//! from a node to its upper and right neighbours. For each resource the map keeps the nets
//! whose metal lies closer than the kit's spacing. Placement metal blocks for good; routed
//! metal blocks until its net is rerouted.
use crate::grid::Grid;
use stick::geom::{Rect, Shape};

/// Net id of metal that carries no net: it blocks every net.
pub const NO_NET: u16 = u16::MAX;

/// One routing resource at grid node (ix, iy).
#[derive(Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Debug)]
pub enum Res {
    M1(i64, i64),
    Via(i64, i64),
    Up(i64, i64),    // Metal2 to (ix, iy + 1)
    Right(i64, i64), // Metal2 to (ix + 1, iy)
}

pub struct Space<'a> {
    pub g: &'a Grid,
    fixed: Vec<Vec<u16>>,
    routed: Vec<Vec<u16>>,
    open: Vec<bool>,
    pub history: Vec<u32>,
    n1: usize,
}

impl<'a> Space<'a> {
    pub fn new(g: &'a Grid) -> Space<'a> {
        let n1 = (g.nx * g.ny) as usize;
        let mut s = Space {
            g,
            fixed: vec![vec![]; 4 * n1],
            routed: vec![vec![]; 4 * n1],
            open: vec![false; 4 * n1],
            history: vec![0; 4 * n1],
            n1,
        };
        s.open_resources();
        s
    }

    /// Resources in all.
    pub fn len(&self) -> usize {
        self.open.len()
    }

    pub fn index(&self, r: Res) -> usize {
        let node = |ix: i64, iy: i64| (iy * self.g.nx + ix) as usize;
        match r {
            Res::M1(ix, iy) => node(ix, iy),
            Res::Via(ix, iy) => self.n1 + node(ix, iy),
            Res::Up(ix, iy) => 2 * self.n1 + node(ix, iy),
            Res::Right(ix, iy) => 3 * self.n1 + node(ix, iy),
        }
    }

    pub fn resource(&self, i: usize) -> Res {
        let (kind, node) = (i / self.n1, (i % self.n1) as i64);
        let (ix, iy) = (node % self.g.nx, node / self.g.nx);
        match kind {
            0 => Res::M1(ix, iy),
            1 => Res::Via(ix, iy),
            2 => Res::Up(ix, iy),
            _ => Res::Right(ix, iy),
        }
    }

    /// Metal each resource puts down: (Metal1, Metal2).
    pub fn metal(&self, r: Res) -> (Option<Rect>, Option<Rect>) {
        let g = self.g;
        match r {
            Res::M1(ix, iy) => (Some(g.m1_square(ix, iy)), None),
            Res::Via(ix, iy) => {
                let (_, p1, p2) = g.via_pads(g.xs[ix as usize], g.ys[iy as usize]);
                (Some(p1), Some(p2))
            }
            Res::Up(ix, iy) if iy + 1 < g.ny => (None, Some(g.m2_between(ix, iy, ix, iy + 1))),
            Res::Right(ix, iy) if ix + 1 < g.nx => (None, Some(g.m2_between(ix, iy, ix + 1, iy))),
            _ => (None, None),
        }
    }

    // Resources inside the cell's keep-outs
    fn open_resources(&mut self) {
        let g = self.g;
        for i in 0..self.len() {
            let r = self.resource(i);
            if !g.use_m2 && !matches!(r, Res::M1(..)) {
                continue;
            }
            let (p1, p2) = self.metal(r);
            self.open[i] = (p1.is_some() || p2.is_some())
                && p1.is_none_or(|p| g.m1_inside(&p))
                && p2.is_none_or(|p| g.m2_inside(&p));
        }
    }

    /// Resources whose metal comes closer to `s` than the kit allows.
    pub fn blocked_by(&self, s: &Shape) -> Vec<usize> {
        let g = self.g;
        let (layer, space) = match s.layer.as_str() {
            "Metal1" => (1, g.m1_space(&s.rect)),
            "Metal2" if g.use_m2 => (2, g.m2s),
            _ => return vec![],
        };
        // the largest piece a resource puts down reaches a pad's half-size past its node
        let reach = space + g.via_m1.0.max(g.via_m2.1);
        let x0 = g.xs.partition_point(|&v| v < s.rect.x0 - reach);
        let x1 = g.xs.partition_point(|&v| v <= s.rect.x1 + reach);
        let y0 = g.ys.partition_point(|&v| v < s.rect.y0 - reach);
        let y1 = g.ys.partition_point(|&v| v <= s.rect.y1 + reach);
        let mut v = vec![];
        for iy in y0..y1 {
            for ix in x0..x1 {
                let (ix, iy) = (ix as i64, iy as i64);
                for r in [
                    Res::M1(ix, iy),
                    Res::Via(ix, iy),
                    Res::Up(ix, iy),
                    Res::Right(ix, iy),
                ] {
                    let (p1, p2) = self.metal(r);
                    let near = if layer == 1 { p1 } else { p2 };
                    if near.is_some_and(|p| p.dist(&s.rect) < space as f64) {
                        v.push(self.index(r));
                    }
                }
            }
        }
        v
    }

    pub fn fix(&mut self, s: &Shape, net: u16) {
        for i in self.blocked_by(s) {
            self.fixed[i].push(net);
        }
    }

    pub fn mark(&mut self, s: &Shape, net: u16) {
        for i in self.blocked_by(s) {
            self.routed[i].push(net);
        }
    }

    pub fn unmark(&mut self, s: &Shape, net: u16) {
        for i in self.blocked_by(s) {
            if let Some(p) = self.routed[i].iter().position(|&n| n == net) {
                self.routed[i].swap_remove(p);
            }
        }
    }

    /// Usable by `net` at all: inside the keep-outs and clear of other nets' placement metal.
    pub fn open_for(&self, i: usize, net: u16) -> bool {
        self.open[i] && self.fixed[i].iter().all(|&n| n == net)
    }

    /// Routed nets other than `net` whose metal blocks resource i.
    pub fn others(&self, i: usize, net: u16) -> impl Iterator<Item = u16> + '_ {
        self.routed[i].iter().copied().filter(move |&n| n != net)
    }
}
