//! The router's own last step: fill same-net gaps narrower than the spacing rule (they would be
//! notches), then check metal spacing between nets and each same-net piece's area against the
//! rules in tech/sg13g2.toml. A breach fails the build with the rule's name and place.
use stick::error::{err, Result};
use stick::geom::{um, Rect, Shape};
use stick::tech::Tech;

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

/// Rectangles that join same-net shapes closer than the spacing rule.
pub fn fill_notches(all: &[Shape], tech: &Tech) -> Result<Vec<Shape>> {
    let mut fills: Vec<Shape> = vec![];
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
                    if let Some(f) = gap_fill(&a.rect, &b.rect, space, width) {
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
    Ok(fills)
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

fn gap_fill(a: &Rect, b: &Rect, space: i64, width: i64) -> Option<Rect> {
    if a.overlaps(b) {
        return None;
    }
    let (gx, gy) = a.gaps(b);
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0); // overlap of x projections
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    if gx == 0 && gy == 0 {
        // touching along an edge is one polygon; touching at a corner is not
        if ox > 0 || oy > 0 {
            return None;
        }
    } else if a.dist(b) >= space as f64 {
        return None;
    }
    if gy > 0 && ox > 0 {
        let (lo, hi) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        return Some(Rect::new(a.x0.max(b.x0), lo.y1, a.x1.min(b.x1), hi.y0));
    }
    if gx > 0 && oy > 0 {
        let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        return Some(Rect::new(l.x1, a.y0.max(b.y0), r.x0, a.y1.min(b.y1)));
    }
    // corner to corner: a box over both corners, reaching half a wire into each
    let e = width / 2;
    let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
    let (lo, hi) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
    Some(Rect::new(l.x1 - e, lo.y1 - e, r.x0 + e, hi.y0 + e))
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
    let mut bad = vec![];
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
                    bad.push(format!(
                        "{name}: {} and {} {:.3} um apart near ({:.3}, {:.3})",
                        a.net.as_deref().unwrap_or("?"),
                        b.net.as_deref().unwrap_or("?"),
                        a.rect.dist(&b.rect) / 1000.0,
                        um(a.rect.x1.min(b.rect.x1)),
                        um(a.rect.y1.min(b.rect.y1))
                    ));
                }
            }
        }
        // same-net pieces: join touching rectangles
        let n = cur.len();
        let mut joined = crate::join::Join::new(n);
        for i in 0..n {
            for j in i + 1..n {
                if cur[i].net == cur[j].net && cur[i].rect.gaps(&cur[j].rect) == (0, 0) {
                    joined.join(i, j);
                }
            }
        }
        let groups: Vec<(usize, Vec<Rect>)> = joined
            .groups()
            .into_iter()
            .map(|g| (g[0], g.iter().map(|&i| cur[i].rect).collect()))
            .collect();
        for (root, rs) in groups {
            let a = union_area(&rs) as f64 / 1e6;
            if a < r.area_um2 - 1e-9 {
                let (x, y) = rs[0].centre();
                bad.push(format!(
                    "{}: {} piece of {a:.4} um2 near ({:.3}, {:.3})",
                    rule.2,
                    cur[root].net.as_deref().unwrap_or("?"),
                    um(x),
                    um(y)
                ));
            }
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(err(format!(
            "the routed cell breaks the generator's rules:\n  {}",
            bad.join("\n  ")
        )))
    }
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
    fn union_of_overlapping_rects() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 0, 150, 100);
        assert_eq!(union_area(&[a, b]), 15000);
        assert_eq!(union_area(&[a]), 10000);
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
