//! LEF writer: the cell's abstract (size, site, pins with all of their net's metal, the rest
//! as obstructions) and the site of the row template.
use crate::HEADER;
use std::fmt::Write;
use stick::geom::{um, Shape};
use stick::place::Placed;
use stick::sym::Dir;

fn n(v: i64) -> String {
    let s = format!("{:.3}", um(v));
    let s = s.trim_end_matches('0').trim_end_matches('.').to_string();
    if s == "-0" {
        "0".into()
    } else {
        s
    }
}

fn rects(out: &mut String, shapes: &[&Shape], indent: &str) {
    for layer in ["Metal1", "Metal2"] {
        let mut rs: Vec<_> = shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect();
        if rs.is_empty() {
            continue;
        }
        rs.sort();
        rs.dedup();
        let _ = writeln!(out, "{indent}LAYER {layer} ;");
        for r in rs {
            let _ = writeln!(
                out,
                "{indent}  RECT {} {} {} {} ;",
                n(r.x0),
                n(r.y0),
                n(r.x1),
                n(r.y1)
            );
        }
    }
}

pub fn site(site_name: &str, site: i64, height: i64, sources: &str) -> String {
    format!(
        "# {HEADER} from {sources}; do not edit\nVERSION 5.8 ;\nSITE {site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {} BY {} ;\nEND {site_name}\nEND LIBRARY\n",
        n(site),
        n(height)
    )
}

pub fn cell(p: &Placed, routed: &[Shape], site_name: &str, sources: &str) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "# {HEADER} from {sources}; do not edit");
    let _ = writeln!(
        o,
        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;"
    );
    let _ = writeln!(o, "MACRO {}", p.cell);
    let _ = writeln!(
        o,
        "  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {} 0 0 ;",
        p.cell
    );
    let _ = writeln!(
        o,
        "  SIZE {} BY {} ;\n  SYMMETRY X Y ;\n  SITE {site_name} ;",
        n(p.width),
        n(p.height)
    );
    let metal: Vec<&Shape> = p
        .shapes
        .iter()
        .chain(routed.iter())
        .filter(|s| s.layer == "Metal1" || s.layer == "Metal2")
        .collect();
    let (vdd, vss) = (&p.supply.0, &p.supply.1);
    for port in &p.schematic.ports {
        let (dir, usage) = if port == vdd {
            ("INOUT", "POWER")
        } else if port == vss {
            ("INOUT", "GROUND")
        } else {
            let d = p
                .pins
                .iter()
                .find(|q| &q.net == port)
                .map(|q| q.dir)
                .unwrap_or(Dir::Inout);
            let d = match d {
                Dir::Input => "INPUT",
                Dir::Output => "OUTPUT",
                Dir::Tristate => "OUTPUT TRISTATE",
                Dir::Inout => "INOUT",
            };
            (d, "SIGNAL")
        };
        let _ = writeln!(o, "  PIN {port}\n    DIRECTION {dir} ;\n    USE {usage} ;");
        if usage != "SIGNAL" {
            let _ = writeln!(o, "    SHAPE ABUTMENT ;");
        }
        let _ = writeln!(o, "    PORT");
        let mine: Vec<&Shape> = metal
            .iter()
            .copied()
            .filter(|s| s.net.as_deref() == Some(port))
            .collect();
        rects(&mut o, &mine, "      ");
        let _ = writeln!(o, "    END\n  END {port}");
    }
    let obs: Vec<&Shape> = metal
        .iter()
        .copied()
        .filter(|s| {
            !s.net
                .as_ref()
                .is_some_and(|x| p.schematic.ports.contains(x))
        })
        .collect();
    if !obs.is_empty() {
        let _ = writeln!(o, "  OBS");
        rects(&mut o, &obs, "    ");
        let _ = writeln!(o, "  END");
    }
    let _ = writeln!(o, "END {}\nEND LIBRARY", p.cell);
    o
}
