// ------------------------------------------------------------------------------------------------
// check.rs: notch fills, area growth and the metal check
// ------------------------------------------------------------------------------------------------
//! The router's own last step: fill same-net gaps narrower than the spacing rule (they would be
//! notches), then check metal spacing between nets and each same-net piece's area against the
//! rules in tech/sg13g2.toml. A breach fails the build with the rule's name and place.
use stick::error::{err, Result};
use stick::geom::{um, Rect, Shape};
use stick::tech::Tech;

/// Farthest a piece grows to meet the area rule, in nm.
const GROW_MOST: i64 = 600;

struct MetalRules {
    space: i64,
    wide_space: i64,
    wide: i64,
    run: i64,
    area_um2: f64,
}

fn layer_rules(tech: &Tech, layer: &str) -> Result<MetalRules> {
    let k = match layer {
        "Metal1" => "M1",
        "Metal2" => "Mn",
        _ => return Err(err(format!("no metal rules for {layer}"))),
    };
    Ok(MetalRules {
        space: tech.rule(&format!("{k}.b"))?,
        wide_space: tech.rule(&format!("{k}.e"))?,
        wide: tech.rule(&format!("{k}.e.wide"))?,
        run: tech.rule(&format!("{k}.e.run"))?,
        area_um2: tech.rule_um(&format!("{k}.d"))?,
    })
}

/// Rectangles that join same-net shapes closer than the spacing rule, and the joints that
/// could not be made as wide as the width rule.
pub fn fill_notches(all: &[Shape], tech: &Tech) -> Result<(Vec<Shape>, Vec<Breach>)> {
    let mut fills: Vec<Shape> = vec![];
    let mut narrow: Vec<Breach> = vec![];
    for layer in ["Metal1", "Metal2"] {
        let space = layer_rules(tech, layer)?.space;
        let width = tech.rule(if layer == "Metal1" { "M1.a" } else { "Mn.a" })?;
        for _round in 0..4 {
            let cur: Vec<&Shape> = all
                .iter()
                .chain(fills.iter())
                .filter(|s| s.layer == layer && s.net.is_some())
                .collect();
            let mut added = vec![];
            for i in 0..cur.len() {
                for j in i + 1..cur.len() {
                    let (a, b) = (cur[i], cur[j]);
                    if a.net != b.net {
                        continue;
                    }
                    let options = gap_fills(&a.rect, &b.rect, space, width);
                    // the first option clear of every other net, else the first
                    let clear = |f: &Rect| {
                        cur.iter()
                            .filter(|s| s.net != a.net)
                            .all(|s| s.rect.dist(f) >= space as f64)
                    };
                    let pick = options.iter().find(|f| clear(&f.0)).or(options.first());
                    if let Some(&(f, ok)) = pick {
                        if !ok {
                            narrow.push(Breach {
                                text: format!(
                                    "{}: no fill of {} as wide as the rule near ({:.3}, {:.3})",
                                    if layer == "Metal1" { "M1.a" } else { "Mn.a" },
                                    a.net.as_deref().unwrap_or("?"),
                                    um(f.x0),
                                    um(f.y0)
                                ),
                                nets: a.net.iter().cloned().collect(),
                                place: f,
                            });
                        }
                        let f = Shape {
                            layer: layer.to_string(),
                            rect: f,
                            net: a.net.clone(),
                        };
                        if !cur
                            .iter()
                            .any(|s| s.net == a.net && contains(&s.rect, &f.rect))
                            && !added.contains(&f)
                        {
                            added.push(f);
                        }
                    }
                }
            }
            if added.is_empty() {
                break;
            }
            drop(cur);
            fills.extend(added);
        }
    }
    Ok((fills, narrow))
}

/// Metal that brings each same-net piece under the area rule up to it, where that keeps the
/// spacing to every other net. A piece that cannot grow is left for `check_metal` to report.
pub fn grow_small_pieces(all: &[Shape], tech: &Tech) -> Result<Vec<Shape>> {
    let mut grown = vec![];
    for layer in ["Metal1", "Metal2"] {
        let r = layer_rules(tech, layer)?;
        let cur: Vec<&Shape> = all.iter().filter(|s| s.layer == layer).collect();
        for (root, rs) in pieces(&cur) {
            let area = union_area(&rs);
            let least = (r.area_um2 * 1e6).ceil() as i64;
            if area >= least {
                continue;
            }
            let net = cur[root].net.clone();
            let clear = |f: &Rect| {
                cur.iter().filter(|s| s.net != net).all(|s| {
                    let space = if s.rect.w().min(s.rect.h()) > r.wide {
                        r.wide_space
                    } else {
                        r.space
                    };
                    s.rect.dist(f) >= space as f64
                })
            };
            // each rectangle of the piece, largest first, grows from one of its four sides by
            // the least whole 5 nm steps that bring the union up to the rule
            let mut order = rs.clone();
            order.sort_by_key(|q| (-q.area(), q.x0, q.y0));
            let mut tries = vec![];
            for q in &order {
                for side in 0..4 {
                    let grow = |d: i64| match side {
                        0 => Rect::new(q.x0, q.y1, q.x1, q.y1 + d),
                        1 => Rect::new(q.x0, q.y0 - d, q.x1, q.y0),
                        2 => Rect::new(q.x1, q.y0, q.x1 + d, q.y1),
                        _ => Rect::new(q.x0 - d, q.y0, q.x0, q.y1),
                    };
                    let mut d = 5;
                    while d <= GROW_MOST {
                        let f = grow(d);
                        let mut with = rs.clone();
                        with.push(f);
                        if union_area(&with) >= least {
                            tries.push(f);
                            break;
                        }
                        d += 5;
                    }
                }
            }
            if let Some(f) = tries.iter().find(|f| clear(f)) {
                grown.push(Shape {
                    layer: layer.to_string(),
                    rect: *f,
                    net,
                });
            }
        }
    }
    Ok(grown)
}

/// Same-net pieces of one layer: touching rectangles joined, by the index of a first member.
fn pieces(cur: &[&Shape]) -> Vec<(usize, Vec<Rect>)> {
    let n = cur.len();
    let mut joined = crate::join::Join::new(n);
    for i in 0..n {
        for j in i + 1..n {
            if cur[i].net == cur[j].net && cur[i].rect.gaps(&cur[j].rect) == (0, 0) {
                joined.join(i, j);
            }
        }
    }
    joined
        .groups()
        .into_iter()
        .map(|g| (g[0], g.iter().map(|&i| cur[i].rect).collect()))
        .collect()
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

#[cfg(test)]
fn gap_fill(a: &Rect, b: &Rect, space: i64, width: i64) -> Option<Rect> {
    gap_fills(a, b, space, width).first().map(|f| f.0)
}

/// Ways to fill the gap between two same-net rectangles closer than the spacing rule, best
/// first, each with whether it meets both shapes along the width rule; none where they
/// overlap, touch along an edge or keep the rule.
fn gap_fills(a: &Rect, b: &Rect, space: i64, width: i64) -> Vec<(Rect, bool)> {
    if a.overlaps(b) {
        return vec![];
    }
    let (gx, gy) = a.gaps(b);
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0); // overlap of x projections
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    if gx == 0 && gy == 0 {
        // touching along an edge is one polygon; touching at a corner is not
        if ox > 0 || oy > 0 {
            return vec![];
        }
    } else if a.dist(b) >= space as f64 {
        return vec![];
    }
    // a fill over an overlap narrower than the width rule must still meet each shape along the
    // width rule, or the joint is a neck: it spans a window of that width at the near end of
    // each, on the 5 nm grid. Where the shapes are too narrow for it, the narrow fill stays and
    // the width check reports it.
    let spans =
        |lo: i64, hi: i64, first: (i64, i64), second: (i64, i64)| -> Vec<(i64, i64, bool)> {
            if hi - lo >= width {
                return vec![(lo, hi, true)];
            }
            let (l, r) = if first.0 <= second.0 {
                (first, second)
            } else {
                (second, first)
            };
            if l.1 - l.0 < width || r.1 - r.0 < width {
                return vec![(lo, hi, false)];
            }
            let from = (l.1.min(r.1) - width).max(l.0);
            let to = (r.0 + width).min(r.1).max(from + width);
            vec![
                (from.div_euclid(5) * 5, (to + 4).div_euclid(5) * 5, true),
                (lo, hi, false),
            ]
        };
    if gy > 0 && ox > 0 {
        let (lo, hi) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        return spans(a.x0.max(b.x0), a.x1.min(b.x1), (a.x0, a.x1), (b.x0, b.x1))
            .into_iter()
            .map(|(x0, x1, ok)| (Rect::new(x0, lo.y1, x1, hi.y0), ok))
            .collect();
    }
    if gx > 0 && oy > 0 {
        let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        return spans(a.y0.max(b.y0), a.y1.min(b.y1), (a.y0, a.y1), (b.y0, b.y1))
            .into_iter()
            .map(|(y0, y1, ok)| (Rect::new(l.x1, y0, r.x0, y1), ok))
            .collect();
    }
    // corner to corner: a box over both corners, reaching half a wire into each
    let e = width / 2;
    let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
    let (lo, hi) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
    vec![(Rect::new(l.x1 - e, lo.y1 - e, r.x0 + e, hi.y0 + e), true)]
}

/// Exact area of a union of rectangles, by coordinate compression.
pub fn union_area(rs: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rs.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut a = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let c = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if rs.iter().any(|r| r.overlaps(&c)) {
                a += c.area();
            }
        }
    }
    a
}

/// Checks spacing between nets and the area of each same-net piece on Metal1 and Metal2.
pub fn check_metal(all: &[Shape], tech: &Tech) -> Result<()> {
    let bad: Vec<String> = breaches(all, tech)?.into_iter().map(|b| b.text).collect();
    if bad.is_empty() {
        Ok(())
    } else {
        Err(err(format!(
            "the routed cell breaks the generator's rules:\n  {}",
            bad.join("\n  ")
        )))
    }
}

/// One breach of the rules: what it is, the nets it involves and where.
pub struct Breach {
    pub text: String,
    pub nets: Vec<String>,
    pub place: Rect,
}

/// Every breach of metal spacing between nets, of each same-net piece's area, and of Via1
/// spacing.
pub fn breaches(all: &[Shape], tech: &Tech) -> Result<Vec<Breach>> {
    let mut bad: Vec<Breach> = vec![];
    for layer in ["Metal1", "Metal2"] {
        let r = layer_rules(tech, layer)?;
        let cur: Vec<&Shape> = all.iter().filter(|s| s.layer == layer).collect();
        let rule = if layer == "Metal1" {
            ("M1.b", "M1.e", "M1.d")
        } else {
            ("Mn.b", "Mn.e", "Mn.d")
        };
        for i in 0..cur.len() {
            for j in i + 1..cur.len() {
                let (a, b) = (cur[i], cur[j]);
                if a.net == b.net {
                    continue;
                }
                let wide =
                    a.rect.w().min(a.rect.h()) > r.wide || b.rect.w().min(b.rect.h()) > r.wide;
                let (gx, _) = a.rect.gaps(&b.rect);
                let run = if gx > 0 {
                    a.rect.y1.min(b.rect.y1) - a.rect.y0.max(b.rect.y0)
                } else {
                    a.rect.x1.min(b.rect.x1) - a.rect.x0.max(b.rect.x0)
                };
                let (need, name) = if wide && run > r.run {
                    (r.wide_space, rule.1)
                } else {
                    (r.space, rule.0)
                };
                if a.rect.dist(&b.rect) < need as f64 {
                    bad.push(Breach {
                        text: format!(
                            "{name}: {} and {} {:.3} um apart near ({:.3}, {:.3})",
                            a.net.as_deref().unwrap_or("?"),
                            b.net.as_deref().unwrap_or("?"),
                            a.rect.dist(&b.rect) / 1000.0,
                            um(a.rect.x1.min(b.rect.x1)),
                            um(a.rect.y1.min(b.rect.y1))
                        ),
                        nets: [&a.net, &b.net]
                            .iter()
                            .filter_map(|n| (*n).clone())
                            .collect(),
                        place: a.rect.bbox(&b.rect),
                    });
                }
            }
        }
        // same-net pieces: join touching rectangles
        for (root, rs) in pieces(&cur) {
            let a = union_area(&rs) as f64 / 1e6;
            if a < r.area_um2 - 1e-9 {
                let (x, y) = rs[0].centre();
                bad.push(Breach {
                    text: format!(
                        "{}: {} piece of {a:.4} um2 near ({:.3}, {:.3})",
                        rule.2,
                        cur[root].net.as_deref().unwrap_or("?"),
                        um(x),
                        um(y)
                    ),
                    nets: cur[root].net.iter().cloned().collect(),
                    place: rs.iter().skip(1).fold(rs[0], |b, q| b.bbox(q)),
                });
            }
        }
    }
    // Via1 to Via1, whatever their nets: two vias of one net can also land too close
    let space = tech.rule("V1.b")?;
    let vias: Vec<&Shape> = all.iter().filter(|s| s.layer == "Via1").collect();
    for i in 0..vias.len() {
        for j in i + 1..vias.len() {
            let (a, b) = (vias[i], vias[j]);
            if a.rect != b.rect && a.rect.dist(&b.rect) < space as f64 {
                bad.push(Breach {
                    text: format!(
                        "V1.b: Via1 of {} and {} {:.3} um apart near ({:.3}, {:.3})",
                        a.net.as_deref().unwrap_or("?"),
                        b.net.as_deref().unwrap_or("?"),
                        a.rect.dist(&b.rect) / 1000.0,
                        um(a.rect.x0),
                        um(a.rect.y0)
                    ),
                    nets: [&a.net, &b.net]
                        .iter()
                        .filter_map(|n| (*n).clone())
                        .collect(),
                    place: a.rect.bbox(&b.rect),
                });
            }
        }
    }
    Ok(bad)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech")).unwrap()
    }

    fn m1(net: &str, r: Rect) -> Shape {
        Shape::new("Metal1", r, Some(net))
    }

    #[test]
    fn spacing_between_nets_at_and_just_under_m1_b() {
        let t = tech();
        let a = m1("A", Rect::new(0, 0, 160, 1000));
        let at_rule = m1("B", Rect::new(340, 0, 500, 1000));
        let inside = m1("B", Rect::new(335, 0, 495, 1000));
        assert!(check_metal(&[a.clone(), at_rule.clone()], &t).is_ok());
        assert!(check_metal(&[at_rule, a.clone()], &t).is_ok());
        let e = check_metal(&[a.clone(), inside.clone()], &t).unwrap_err();
        assert!(e.0.contains("M1.b"), "{e}");
        // either order finds it
        assert!(check_metal(&[inside, a], &t).is_err());
    }

    #[test]
    fn wide_line_needs_m1_e_over_a_long_run() {
        let t = tech();
        let rail = m1("VSS", Rect::new(0, -335, 2000, 335));
        // 0.20 from a 0.67 rail over 2 um: under M1.e (0.22)
        let near = m1("A", Rect::new(0, 535, 2000, 695));
        assert!(check_metal(&[rail.clone(), near], &t)
            .unwrap_err()
            .0
            .contains("M1.e"));
        // the same gap over a 0.8 um run holds M1.b alone
        let short = m1("A", Rect::new(0, 535, 800, 695));
        assert!(check_metal(&[rail, short], &t).is_ok());
    }

    #[test]
    fn area_at_and_just_under_m1_d() {
        let t = tech();
        // 0.20 x 0.45 = 0.09 um2 exactly; 5 nm shorter is under
        assert!(check_metal(&[m1("A", Rect::new(0, 0, 200, 450))], &t).is_ok());
        let e = check_metal(&[m1("A", Rect::new(0, 0, 200, 445))], &t).unwrap_err();
        assert!(e.0.contains("M1.d"), "{e}");
        // two touching pieces of one net count as one
        let parts = [
            m1("A", Rect::new(0, 0, 200, 225)),
            m1("A", Rect::new(0, 225, 200, 450)),
        ];
        assert!(check_metal(&parts, &t).is_ok());
    }

    #[test]
    fn metal2_spacing_and_area() {
        let t = tech();
        let a = Shape::new("Metal2", Rect::new(0, 0, 200, 1000), Some("A"));
        let b = Shape::new("Metal2", Rect::new(410, 0, 610, 1000), Some("B"));
        let c = Shape::new("Metal2", Rect::new(405, 0, 605, 1000), Some("B"));
        assert!(check_metal(&[a.clone(), b], &t).is_ok());
        assert!(check_metal(&[c, a], &t).unwrap_err().0.contains("Mn.b"));
        let small = Shape::new("Metal2", Rect::new(0, 0, 200, 715), Some("A"));
        assert!(check_metal(&[small], &t).unwrap_err().0.contains("Mn.d"));
    }
    #[test]
    fn via1_spacing_at_and_just_under_v1_b_whatever_the_nets() {
        let t = tech();
        let via = |net: &str, x: i64| Shape::new("Via1", Rect::new(x, 0, x + 190, 190), Some(net));
        assert!(breaches(&[via("A", 0), via("A", 410)], &t)
            .unwrap()
            .is_empty());
        for (a, b) in [("A", "A"), ("A", "B"), ("B", "A")] {
            let bad = breaches(&[via(a, 0), via(b, 405)], &t).unwrap();
            assert_eq!(bad.len(), 1);
            assert!(bad[0].text.starts_with("V1.b"), "{}", bad[0].text);
        }
    }

    #[test]
    fn union_of_overlapping_rects() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 0, 150, 100);
        assert_eq!(union_area(&[a, b]), 15000);
        assert_eq!(union_area(&[a]), 10000);
    }
    #[test]
    fn a_fill_over_a_short_overlap_meets_both_shapes_along_the_width_rule() {
        // a via pad and a gate pad 0.175 apart, overlapping along x by 0.125 only
        let via = Rect::new(6155, 3795, 6445, 4005);
        let pad = Rect::new(6320, 3460, 6580, 3620);
        let (f, ok) = gap_fills(&via, &pad, 180, 160)[0];
        assert!(ok);
        for shape in [via, pad] {
            let joint = f.x1.min(shape.x1) - f.x0.max(shape.x0);
            assert!(joint >= 160, "{f:?} meets {shape:?} along {joint} nm");
        }
        // either order gives the same fill
        assert_eq!(gap_fills(&pad, &via, 180, 160)[0], (f, ok));
        // too narrow a shape: only the narrow fill, marked so
        let strip = Rect::new(6320, 3460, 6470, 3620);
        assert_eq!(
            gap_fills(&via, &strip, 180, 160),
            vec![(Rect::new(6320, 3620, 6445, 3795), false)]
        );
    }

    #[test]
    fn a_small_piece_grows_to_the_area_rule_where_it_is_clear() {
        let t = tech();
        // 0.16 x 0.40 = 0.064 um2, under M1.d (0.09)
        let small = m1("A", Rect::new(0, 1000, 160, 1400));
        let grown = grow_small_pieces(&[small.clone()], &t).unwrap();
        assert_eq!(grown.len(), 1);
        let mut all = vec![small.clone()];
        all.extend(grown);
        assert!(check_metal(&all, &t).is_ok());
        // hemmed in on every side by another net: left for check_metal
        let walls = [
            m1("B", Rect::new(-500, 1580, 700, 2000)),
            m1("B", Rect::new(-500, 0, 700, 820)),
            m1("B", Rect::new(340, 820, 700, 1580)),
            m1("B", Rect::new(-500, 820, -180, 1580)),
        ];
        let mut boxed = vec![small];
        boxed.extend(walls);
        assert!(grow_small_pieces(&boxed, &t).unwrap().is_empty());
        assert!(check_metal(&boxed, &t).unwrap_err().0.contains("M1.d"));
    }

    #[test]
    fn notch_between_parallel_wires_is_filled() {
        let a = Rect::new(0, 0, 160, 1000);
        let b = Rect::new(260, 0, 420, 1000);
        assert_eq!(
            gap_fill(&a, &b, 180, 160),
            Some(Rect::new(160, 0, 260, 1000))
        );
        // just at the rule: no fill
        let c = Rect::new(340, 0, 500, 1000);
        assert_eq!(gap_fill(&a, &c, 180, 160), None);
        // one nanometre inside the rule: filled
        let d = Rect::new(339, 0, 500, 1000);
        assert!(gap_fill(&a, &d, 180, 160).is_some());
    }
}
