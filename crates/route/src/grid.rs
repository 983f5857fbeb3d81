// ------------------------------------------------------------------------------------------------
// grid.rs: the routing grid and its keep-outs
// ------------------------------------------------------------------------------------------------
//! The routing grid, one for Metal1, Via1 and Metal2: a node every 0.06 um, on every terminal's
//! centre lines, the site centres and the tracks. Metal keeps half the spacing rule from the
//! cell's side edges, Metal2 stays between the first and the last inner track and out of reach of
//! a block's rail vias.
use stick::error::{err, Result};
use stick::geom::Rect;
use stick::place::Placed;
use stick::tech::Tech;

pub struct Grid {
    /// Metal1 node coordinates: the 0.06 um grid, plus each terminal's centre lines (so that a
    /// route runs in line with the strip or pad it meets, leaving no sliver), plus site centres
    /// and tracks (for Via1 and pins).
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub nx: i64,
    pub ny: i64,
    pub width: i64,
    pub track: i64,
    /// Metal2 stays between the first and the last inner track, clear of the row's edges
    pub m2_y: (i64, i64),
    pub m1w: i64,
    pub m1s: i64,
    pub m1s_wide: i64,
    pub m1_wide: i64,
    pub m2w: i64,
    pub m2s: i64,
    pub v1: i64,
    pub v1_space: i64,
    pub via_m1: (i64, i64),
    pub via_m2: (i64, i64),
    pub m1_keep: i64,
    pub m2_keep: i64,
    /// least distance of cell Metal2 from a rail's centre: a rail via's reach plus Mn.b
    pub m2_rail_keep: i64,
    pub height: i64,
    pub use_m2: bool,
}

impl Grid {
    pub fn new(p: &Placed, tech: &Tech, layers: crate::Layers) -> Result<Grid> {
        let step = tech.t("routing.m1_grid")?;
        let site = tech.t("cell.site")?;
        let track = tech.t("cell.m1_track")?;
        if site % step != 0 || track % step != 0 || (site / 2) % step != 0 {
            return Err(err(
                "tech/template.toml: site centres and tracks must lie on routing.m1_grid",
            ));
        }
        let m1w = tech.rule("M1.a")?;
        let m1_keep = tech.t("routing.m1_edge_keepout")?;
        let m2w = tech.rule("Mn.a")?;
        let m2s = tech.rule("Mn.b")?;
        let v1 = tech.rule("V1.a")?;
        let v1c = tech.rule("V1.c")?;
        let v1c1 = tech.rule("V1.c1")?;
        let mnc1 = tech.rule("Mn.c1")?;
        let sites: Vec<i64> = (0..p.sites).map(|k| site / 2 + k * site).collect();
        let ntr = p.height / track;
        let tracks: Vec<i64> = (0..=ntr).map(|t| t * track).collect();
        let (lo, hi) = (m1_keep + m1w / 2, p.width - m1_keep - m1w / 2);
        let (mut cx, mut cy): (Vec<i64>, Vec<i64>) = p
            .terminals
            .iter()
            .filter(|t| t.layer == "Metal1")
            .map(|t| t.rect.centre())
            .unzip();
        cx.extend(sites.iter().copied());
        cy.extend(tracks.iter().copied());
        let xs = axis(lo, hi, step, &cx);
        let ys = axis(0, p.height, step, &cy);
        let (nx, ny) = (xs.len() as i64, ys.len() as i64);

        Ok(Grid {
            xs,
            ys,
            nx,
            ny,
            width: p.width,
            track,
            m2_y: (track, (ntr - 1) * track),
            m1w,
            m1s: tech.rule("M1.b")?,
            m1s_wide: tech.rule("M1.e")?,
            m1_wide: tech.rule("M1.e.wide")?,
            m2w,
            m2s,
            v1,
            v1_space: tech.rule("V1.b")?,
            // Metal1 pad: end caps along x, V1.c along y; Metal2 pad: end caps along y
            via_m1: (v1 + 2 * v1c1, v1 + 2 * v1c),
            // long enough for its end caps, and for a one-track run between two vias to hold Mn.d
            via_m2: (
                m2w,
                (v1 + 2 * mnc1)
                    .max(((tech.rule_um("Mn.d")? * 1e6) as i64 / m2w - track + 4) / 5 * 5),
            ),
            m1_keep,
            m2_keep: m2s / 2,
            m2_rail_keep: tech.t("routing.m2_rail_reach")? + m2s,
            height: p.height,
            use_m2: layers.m2,
        })
    }

    pub fn m1_square(&self, ix: i64, iy: i64) -> Rect {
        Rect::centred(
            self.xs[ix as usize],
            self.ys[iy as usize],
            self.m1w,
            self.m1w,
        )
    }

    /// Grid nodes (ix, iy) whose point lies in r, edges included.
    pub fn nodes_in(&self, r: &Rect) -> Vec<(i64, i64)> {
        let x0 = self.xs.partition_point(|&x| x < r.x0);
        let x1 = self.xs.partition_point(|&x| x <= r.x1);
        let y0 = self.ys.partition_point(|&y| y < r.y0);
        let y1 = self.ys.partition_point(|&y| y <= r.y1);
        (y0..y1)
            .flat_map(|iy| (x0..x1).map(move |ix| (ix as i64, iy as i64)))
            .collect()
    }

    /// Spacing a new piece of Metal1 needs from `other` (M1.e beside any wide line, whatever
    /// the run: the router does not track run lengths).
    pub fn m1_space(&self, other: &Rect) -> i64 {
        if other.w().min(other.h()) > self.m1_wide {
            self.m1s_wide
        } else {
            self.m1s
        }
    }

    /// Metal1 inside the side keep-outs.
    pub fn m1_inside(&self, r: &Rect) -> bool {
        r.x0 >= self.m1_keep && r.x1 <= self.width - self.m1_keep
    }

    /// Metal2 inside the side keep-outs, between the first and last inner track, and clear of
    /// the rail vias' reach.
    pub fn m2_inside(&self, r: &Rect) -> bool {
        let pad = self.via_m2.1 / 2;
        r.x0 >= self.m2_keep
            && r.x1 <= self.width - self.m2_keep
            && r.y0 >= self.m2_y.0 - pad
            && r.y1 <= self.m2_y.1 + pad
            && clear_of_rail_vias(r, self.m2_rail_keep, self.height)
    }

    pub fn via_pads(&self, x: i64, y: i64) -> (Rect, Rect, Rect) {
        (
            Rect::centred(x, y, self.v1, self.v1),
            Rect::centred(x, y, self.via_m1.0, self.via_m1.1),
            Rect::centred(x, y, self.via_m2.0, self.via_m2.1),
        )
    }

    /// Metal2 from node (ax, ay) to node (bx, by), in line.
    pub fn m2_between(&self, ax: i64, ay: i64, bx: i64, by: i64) -> Rect {
        let (x0, x1) = (self.xs[ax as usize], self.xs[bx as usize]);
        let (y0, y1) = (self.ys[ay as usize], self.ys[by as usize]);
        Rect::new(
            x0.min(x1) - self.m2w / 2,
            y0.min(y1) - self.m2w / 2,
            x0.max(x1) + self.m2w / 2,
            y0.max(y1) + self.m2w / 2,
        )
    }
}

/// Metal2 at least `keep` from the VSS rail's centre (y = 0) and from the VDD rail's (y = height).
pub fn clear_of_rail_vias(r: &Rect, keep: i64, height: i64) -> bool {
    r.y0 >= keep && r.y1 <= height - keep
}

/// Grid lines from lo to hi: the fixed lines (terminal centres, site centres, tracks) and the
/// regular step, dropping regular lines within one step of a fixed one.
fn axis(lo: i64, hi: i64, step: i64, fixed: &[i64]) -> Vec<i64> {
    let mut fixed: Vec<i64> = fixed
        .iter()
        .copied()
        .filter(|&v| v >= lo && v <= hi)
        .collect();
    fixed.sort();
    fixed.dedup();
    let mut v = fixed.clone();
    let mut k = (lo + step - 1) / step;
    while k * step <= hi {
        let x = k * step;
        if fixed.iter().all(|f| (f - x).abs() >= step) {
            v.push(x);
        }
        k += 1;
    }
    v.sort();
    v.dedup();
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    // the template's keep-out: rail via reach 0.35 plus Mn.b 0.21
    const KEEP: i64 = 560;
    const HEIGHT: i64 = 6300;

    #[test]
    fn metal2_at_the_rail_keepout_passes_and_5_nm_inside_fails() {
        let at_vss = Rect::new(0, KEEP, 200, KEEP + 400);
        let in_vss = Rect::new(0, KEEP - 5, 200, KEEP + 400);
        let at_vdd = Rect::new(0, HEIGHT - KEEP - 400, 200, HEIGHT - KEEP);
        let in_vdd = Rect::new(0, HEIGHT - KEEP - 400, 200, HEIGHT - KEEP + 5);
        assert!(clear_of_rail_vias(&at_vss, KEEP, HEIGHT));
        assert!(!clear_of_rail_vias(&in_vss, KEEP, HEIGHT));
        assert!(clear_of_rail_vias(&at_vdd, KEEP, HEIGHT));
        assert!(!clear_of_rail_vias(&in_vdd, KEEP, HEIGHT));
    }

    #[test]
    fn the_track_next_to_a_rail_is_inside_the_keepout() {
        // a Metal2 run on track 14 (5.88 um), 0.20 wide: its edge is 0.32 from the VDD rail
        let run = Rect::new(0, 5780, 2000, 5980);
        assert!(!clear_of_rail_vias(&run, KEEP, HEIGHT));
    }
}
