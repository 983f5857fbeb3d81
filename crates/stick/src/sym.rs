//! The .sym sticks of one cell: which devices sit in the NMOS and PMOS rows and in what order,
//! where diffusion breaks, the pins on named tracks and sites, and the inner nets to label.
//! Sticks carry no connectivity: every net comes from the schematic they name.
//!
//! ```text
//!     cell INV_X1
//!     schematic INV_X1.cdl                  # relative to the .sym
//!     sites 4                               # optional; default: the least that fits
//!     supply VDD VSS                        # optional; the rails' nets, top then bottom
//!     nmos MN1 MN2 | MN3                    # left to right; '|' breaks the diffusion
//!     pmos MP1 MP2 MP3
//!     pin A input m1 track 7 sites 1-2      # Metal1 bar on track 7 from site 1 to site 2
//!     pin Y output m2 site 3 tracks 4-10    # Metal2 bar on site 3 from track 4 to track 10
//!     label N1                              # Metal1 text on an inner net
//! ```
use crate::error::{at, Result};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub enum RowItem {
    Device { name: String, line: usize },
    Break,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Dir {
    Input,
    Output,
    Tristate,
    Inout,
}

#[derive(Clone, Debug, PartialEq)]
pub enum PinShape {
    /// Metal1 bar along a track, from site a to site b (site centres).
    M1 {
        track: i64,
        site_a: i64,
        site_b: i64,
    },
    /// Metal2 bar on a site centre, from track a to track b.
    M2 {
        site: i64,
        track_a: i64,
        track_b: i64,
    },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub dir: Dir,
    pub shape: PinShape,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sym {
    pub file: String,
    pub cell: String,
    pub schematic: PathBuf,
    pub schematic_line: usize,
    pub sites: Option<i64>,
    pub sites_line: usize,
    pub supply: (String, String),
    pub nmos: Vec<RowItem>,
    pub pmos: Vec<RowItem>,
    pub pins: Vec<Pin>,
    pub labels: Vec<(String, usize)>,
}

/// Usable Metal1 tracks for pins: 2..13 keep clear of the rails on tracks 0 and 15.
pub const FIRST_PIN_TRACK: i64 = 2;
pub const LAST_PIN_TRACK: i64 = 13;

fn whole(file: &str, line: usize, what: &str, tok: &str) -> Result<i64> {
    if let Ok(v) = tok.parse::<i64>() {
        return Ok(v);
    }
    if tok.parse::<f64>().is_ok() {
        return Err(at(
            file,
            line,
            format!("{what} {tok} is off the track grid: {what}s are whole numbers"),
        ));
    }
    Err(at(file, line, format!("{what} '{tok}' is not a number")))
}

fn range(file: &str, line: usize, what: &str, tok: &str) -> Result<(i64, i64)> {
    let (a, b) = tok
        .split_once('-')
        .ok_or_else(|| at(file, line, format!("{what}s '{tok}' is not a range A-B")))?;
    let a = whole(file, line, what, a)?;
    let b = whole(file, line, what, b)?;
    if b < a {
        return Err(at(
            file,
            line,
            format!("{what}s {tok}: the range runs backwards"),
        ));
    }
    Ok((a, b))
}

fn track_ok(file: &str, line: usize, t: i64) -> Result<i64> {
    if !(FIRST_PIN_TRACK..=LAST_PIN_TRACK).contains(&t) {
        return Err(at(
            file,
            line,
            format!("track {t} is off the pin tracks {FIRST_PIN_TRACK}..{LAST_PIN_TRACK} (0 and 15 are the rails, 1 and 14 their keep-out)"),
        ));
    }
    Ok(t)
}

impl Sym {
    pub fn parse(path: &Path) -> Result<Sym> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| crate::error::err(format!("{file}: cannot read the sticks: {e}")))?;
        let mut cell = None;
        let mut schematic = None;
        let mut sym = Sym {
            file: file.clone(),
            cell: String::new(),
            schematic: PathBuf::new(),
            schematic_line: 0,
            sites: None,
            sites_line: 1,
            supply: ("VDD".into(), "VSS".into()),
            nmos: vec![],
            pmos: vec![],
            pins: vec![],
            labels: vec![],
        };
        let mut seen_nmos = false;
        let mut seen_pmos = false;
        for (i, raw) in text.lines().enumerate() {
            let n = i + 1;
            let l = raw.split('#').next().unwrap().trim();
            if l.is_empty() {
                continue;
            }
            let t: Vec<&str> = l.split_whitespace().collect();
            let arity = |k: usize, form: &str| -> Result<()> {
                if t.len() != k {
                    Err(at(
                        &file,
                        n,
                        format!("'{l}' is garbled: the form is '{form}'"),
                    ))
                } else {
                    Ok(())
                }
            };
            match t[0] {
                "cell" => {
                    arity(2, "cell NAME")?;
                    cell = Some(t[1].to_string());
                }
                "schematic" => {
                    arity(2, "schematic FILE.cdl")?;
                    let p = path.parent().unwrap_or(Path::new(".")).join(t[1]);
                    schematic = Some(p);
                    sym.schematic_line = n;
                }
                "sites" => {
                    arity(2, "sites N")?;
                    let v = whole(&file, n, "site", t[1])?;
                    if v < 1 {
                        return Err(at(&file, n, "sites must be 1 or more"));
                    }
                    sym.sites = Some(v);
                    sym.sites_line = n;
                }
                "supply" => {
                    arity(3, "supply VDDNET VSSNET")?;
                    sym.supply = (t[1].to_string(), t[2].to_string());
                }
                "nmos" | "pmos" => {
                    if t.len() < 2 {
                        return Err(at(&file, n, format!("'{l}' is garbled: the form is '{} DEV [DEV | DEV ...]'", t[0])));
                    }
                    let seen = if t[0] == "nmos" { &mut seen_nmos } else { &mut seen_pmos };
                    if *seen {
                        return Err(at(&file, n, format!("a second {} row", t[0])));
                    }
                    *seen = true;
                    let mut row = vec![];
                    for d in &t[1..] {
                        if *d == "|" {
                            row.push(RowItem::Break);
                        } else if d.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                            row.push(RowItem::Device { name: d.to_string(), line: n });
                        } else {
                            return Err(at(&file, n, format!("'{d}' is not a device name")));
                        }
                    }
                    if t[0] == "nmos" {
                        sym.nmos = row;
                    } else {
                        sym.pmos = row;
                    }
                }
                "pin" => {
                    if t.len() != 8 {
                        return Err(at(
                            &file,
                            n,
                            format!("'{l}' is garbled: the form is 'pin NET DIR m1 track T sites A-B' or 'pin NET DIR m2 site S tracks A-B'"),
                        ));
                    }
                    let dir = match t[2] {
                        "input" => Dir::Input,
                        "output" => Dir::Output,
                        "tristate" => Dir::Tristate,
                        "inout" => Dir::Inout,
                        d => return Err(at(&file, n, format!("direction '{d}' is not input, output, tristate or inout"))),
                    };
                    let shape = match (t[3], t[4]) {
                        ("m1", "track") => {
                            let tr = track_ok(&file, n, whole(&file, n, "track", t[5])?)?;
                            if t[6] != "sites" {
                                return Err(at(&file, n, format!("'{l}' is garbled: an m1 pin is 'track T sites A-B'")));
                            }
                            let (a, b) = range(&file, n, "site", t[7])?;
                            if a == b {
                                return Err(at(&file, n, "a Metal1 pin spans two site centres at least (M1.d, and two access points)"));
                            }
                            PinShape::M1 { track: tr, site_a: a, site_b: b }
                        }
                        ("m2", "site") => {
                            let s = whole(&file, n, "site", t[5])?;
                            if t[6] != "tracks" {
                                return Err(at(&file, n, format!("'{l}' is garbled: an m2 pin is 'site S tracks A-B'")));
                            }
                            let (a, b) = range(&file, n, "track", t[7])?;
                            track_ok(&file, n, a)?;
                            track_ok(&file, n, b)?;
                            if a == b {
                                return Err(at(&file, n, "a Metal2 pin spans two tracks at least (Mn.d)"));
                            }
                            PinShape::M2 { site: s, track_a: a, track_b: b }
                        }
                        ("m1", w) | ("m2", w) => {
                            return Err(at(&file, n, format!("'{w}': an m1 pin is placed by 'track', an m2 pin by 'site'")))
                        }
                        (layer, _) => return Err(at(&file, n, format!("unknown layer '{layer}': pins are on m1 or m2"))),
                    };
                    let (PinShape::M1 { site_a: first_site, .. } | PinShape::M2 { site: first_site, .. }) = &shape;
                    if *first_site < 0 {
                        return Err(at(&file, n, "sites count from 0"));
                    }
                    if sym.pins.iter().any(|p| p.net == t[1]) {
                        return Err(at(&file, n, format!("pin {} twice", t[1])));
                    }
                    sym.pins.push(Pin { net: t[1].to_string(), dir, shape, line: n });
                }
                "label" => {
                    arity(2, "label NET")?;
                    sym.labels.push((t[1].to_string(), n));
                }
                k => return Err(at(&file, n, format!("'{l}' is garbled: '{k}' is not a sticks keyword (cell, schematic, sites, supply, nmos, pmos, pin, label)"))),
            }
        }
        sym.cell = cell.ok_or_else(|| at(&file, 1, "no 'cell NAME' line"))?;
        sym.schematic = schematic.ok_or_else(|| at(&file, 1, "no 'schematic FILE' line"))?;
        Ok(sym)
    }

    pub fn devices(&self) -> Vec<(&str, usize)> {
        self.nmos
            .iter()
            .chain(self.pmos.iter())
            .filter_map(|r| match r {
                RowItem::Device { name, line } => Some((name.as_str(), *line)),
                RowItem::Break => None,
            })
            .collect()
    }
}
