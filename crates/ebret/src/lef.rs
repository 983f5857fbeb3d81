// ------------------------------------------------------------------------------------------------
// lef.rs: LEF abstracts of the cells and the row site
// ------------------------------------------------------------------------------------------------
use crate::HEADER;
use std::fmt::Write;
use stick::error::{err, Result};
use stick::geom::Shape;
use stick::place::Placed;
use stick::sym::Dir;

// ------------------------------------------------------------------------------------------------
// Numbers
// ------------------------------------------------------------------------------------------------
/// A whole number of 10^-places units as a decimal, trailing zeros trimmed. Integer arithmetic
/// keeps it exact.
fn fixed(v: i64, places: u32) -> String {
    let scale = 10u64.pow(places);
    let sign = if v < 0 { "-" } else { "" };
    let a = v.unsigned_abs();
    let s = format!(
        "{sign}{}.{:0width$}",
        a / scale,
        a % scale,
        width = places as usize
    );
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Lengths, nm to um
fn n(v: i64) -> String {
    fixed(v, 3)
}

/// Areas, nm2 to um2 to the last nm2
fn area(v: i64) -> String {
    fixed(v, 6)
}

// ------------------------------------------------------------------------------------------------
// Geometry
// ------------------------------------------------------------------------------------------------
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

// ------------------------------------------------------------------------------------------------
// Site
// ------------------------------------------------------------------------------------------------
pub fn site(site_name: &str, site: i64, height: i64, sources: &str) -> String {
    format!(
        "# {HEADER} from {sources}; do not edit\nVERSION 5.8 ;\nSITE {site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {} BY {} ;\nEND {site_name}\nEND LIBRARY\n",
        n(site),
        n(height)
    )
}

// ------------------------------------------------------------------------------------------------
// Cell
// ------------------------------------------------------------------------------------------------
/// The antenna statement of a signal pin, an input's gate area or an output's drain diffusion.
/// A pin with nothing behind it stops the build rather than print a zero area.
fn antenna(p: &Placed, port: &str, dir: Dir) -> Result<Option<String>> {
    let (keyword, areas, kind, what) = match dir {
        Dir::Input => ("ANTENNAGATEAREA", &p.gate_area, "input", "no gate"),
        Dir::Output | Dir::Tristate => (
            "ANTENNADIFFAREA",
            &p.diff_area,
            "output",
            "no source or drain",
        ),
        Dir::Inout => return Ok(None),
    };
    match areas.get(port) {
        Some(&a) if a > 0 => Ok(Some(format!("    {keyword} {} ;", area(a)))),
        _ => Err(err(format!(
            "{}: {kind} pin {port} has {what} on its net for {keyword}",
            p.cell
        ))),
    }
}

pub fn cell(p: &Placed, routed: &[Shape], site_name: &str, sources: &str) -> Result<String> {
    let mut o = String::new();
    let _ = writeln!(o, "# {HEADER} from {sources}; do not edit");
    let _ = writeln!(
        o,
        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;"
    );
    let _ = writeln!(o, "MACRO {}", p.cell);

    // a cell without a transistor is a filler
    let class = if p.schematic.mos.is_empty() {
        "CORE SPACER"
    } else {
        "CORE"
    };
    let _ = writeln!(
        o,
        "  CLASS {class} ;\n  ORIGIN 0 0 ;\n  FOREIGN {} 0 0 ;",
        p.cell
    );
    let _ = writeln!(
        o,
        "  SIZE {} BY {} ;\n  SYMMETRY X Y ;\n  SITE {site_name} ;",
        n(p.width),
        n(p.height)
    );

    // pins
    let metal: Vec<&Shape> = p
        .shapes
        .iter()
        .chain(routed.iter())
        .filter(|s| s.layer == "Metal1" || s.layer == "Metal2")
        .collect();
    let (vdd, vss) = (&p.supply.0, &p.supply.1);
    for port in &p.schematic.ports {
        let (dir, usage, antenna) = if port == vdd {
            ("INOUT", "POWER", None)
        } else if port == vss {
            ("INOUT", "GROUND", None)
        } else {
            let d = p
                .pins
                .iter()
                .find(|q| &q.net == port)
                .map(|q| q.dir)
                .unwrap_or(Dir::Inout);
            let name = match d {
                Dir::Input => "INPUT",
                Dir::Output => "OUTPUT",
                Dir::Tristate => "OUTPUT TRISTATE",
                Dir::Inout => "INOUT",
            };
            (name, "SIGNAL", antenna(p, port, d)?)
        };
        let _ = writeln!(o, "  PIN {port}\n    DIRECTION {dir} ;\n    USE {usage} ;");
        if usage != "SIGNAL" {
            let _ = writeln!(o, "    SHAPE ABUTMENT ;");
        }
        if let Some(line) = antenna {
            let _ = writeln!(o, "{line}");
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

    // obstructions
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
    Ok(o)
}

// ------------------------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------------------------
#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;
    use stick::cdl::Schematic;
    use stick::place::place;
    use stick::sym::Sym;
    use stick::tech::Tech;

    fn placed(sym: &str) -> Placed {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let tech = Tech::load(&root.join("tech")).unwrap();
        let sym = Sym::parse(&root.join(sym)).unwrap();
        let sch = Schematic::parse(&sym.schematic).unwrap();
        place(&sym, &sch, &tech).unwrap()
    }

    /// The lines of one PIN, from PIN to its END.
    fn pin(lef: &str, name: &str) -> Vec<String> {
        lef.lines()
            .skip_while(|l| l.trim() != format!("PIN {name}"))
            .take_while(|l| l.trim() != format!("END {name}"))
            .map(|l| l.trim().to_string())
            .collect()
    }

    #[test]
    fn areas_print_exactly() {
        assert_eq!(area(740 * 130), "0.0962");
        assert_eq!(area(745 * 135), "0.100575");
        assert_eq!(area(1), "0.000001");
        assert_eq!(area(2_000_000), "2");
        assert_eq!(n(-335), "-0.335");
        assert_eq!(n(0), "0");
        assert_eq!(n(6300), "6.3");
    }

    #[test]
    fn an_inverter_has_its_gate_area_on_a_and_its_drains_on_y() {
        let lef = cell(&placed("tests/cases/sym/good.sym"), &[], "site", "test").unwrap();
        assert!(lef.contains("  CLASS CORE ;\n"), "{lef}");
        // W by L of both gates, and a 0.34 um end slot in both rows
        assert_eq!(
            pin(&lef, "A")[1..5],
            [
                "DIRECTION INPUT ;",
                "USE SIGNAL ;",
                "ANTENNAGATEAREA 0.2418 ;",
                "PORT"
            ]
        );
        assert_eq!(
            pin(&lef, "Y")[1..5],
            [
                "DIRECTION OUTPUT ;",
                "USE SIGNAL ;",
                "ANTENNADIFFAREA 0.6324 ;",
                "PORT"
            ]
        );
        for rail in ["VDD", "VSS"] {
            assert!(
                !pin(&lef, rail).iter().any(|l| l.starts_with("ANTENNA")),
                "{lef}"
            );
        }
    }

    #[test]
    fn an_input_without_a_gate_fails_naming_cell_and_pin() {
        let mut p = placed("tests/cases/sym/good.sym");
        p.gate_area.remove("A");
        let e = cell(&p, &[], "site", "test").unwrap_err();
        assert_eq!(
            e.0,
            "INV_T: input pin A has no gate on its net for ANTENNAGATEAREA"
        );
        // a zero is no area either
        p.gate_area.insert("A".into(), 0);
        assert!(cell(&p, &[], "site", "test").is_err());
    }

    #[test]
    fn an_output_without_diffusion_fails_naming_cell_and_pin() {
        let mut p = placed("tests/cases/sym/good.sym");
        p.diff_area.remove("Y");
        let e = cell(&p, &[], "site", "test").unwrap_err();
        assert_eq!(
            e.0,
            "INV_T: output pin Y has no source or drain on its net for ANTENNADIFFAREA"
        );
    }

    #[test]
    fn a_filler_is_a_core_spacer_by_its_schematic() {
        for sym in ["cells/FILL_X1.sym", "cells/FILL_X4.sym"] {
            let lef = cell(&placed(sym), &[], "site", "test").unwrap();
            assert!(lef.contains("  CLASS CORE SPACER ;\n"), "{lef}");
            assert!(!lef.contains("ANTENNA"), "{lef}");
        }
        // the same filler given a transistor is a core cell
        let mut p = placed("cells/FILL_X1.sym");
        p.schematic.mos = placed("tests/cases/sym/good.sym").schematic.mos;
        let lef = cell(&p, &[], "site", "test").unwrap();
        assert!(lef.contains("  CLASS CORE ;\n"), "{lef}");
    }
}
