//! The CDL schematic of one cell: ports, M-prefixed MOS devices and the ring's tap devices.
//! It is the cell's own source; the sticks take every net from it.
use crate::error::{at, err, Result};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub model: String,
    pub w: i64, // nm
    pub l: i64, // nm
    pub line: usize,
}

impl Mos {
    pub fn is_nmos(&self) -> bool {
        self.model == "sg13_lv_nmos"
    }
    pub fn is_pmos(&self) -> bool {
        self.model == "sg13_lv_pmos"
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Tap {
    pub name: String,
    pub model: String, // ptap1 or ntap1
    pub nets: Vec<String>,
    pub params: Vec<(String, String)>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub file: String,
    pub name: String,
    pub ports: Vec<String>,
    pub mos: Vec<Mos>,
    pub taps: Vec<Tap>,
    /// The subcircuit's lines as written, for the CDL view.
    pub text: Vec<String>,
}

/// A SPICE number with an optional scale suffix, in metres (or the plain unit).
pub fn spice_number(s: &str) -> Option<f64> {
    let t = s.trim().to_ascii_lowercase();
    let split = t
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(t.len());
    // an 'e' followed by a digit or sign is an exponent; otherwise it is not a scale letter
    let (num, suf) = t.split_at(split);
    let v: f64 = num.parse().ok()?;
    let scale = match suf {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        _ => return None,
    };
    Some(v * scale)
}

impl Schematic {
    pub fn mos(&self, name: &str) -> Option<&Mos> {
        self.mos.iter().find(|m| m.name == name)
    }

    /// Every net of the cell.
    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self.ports.clone();
        for m in &self.mos {
            for n in [&m.d, &m.g, &m.s, &m.b] {
                v.push(n.clone());
            }
        }
        for t in &self.taps {
            v.extend(t.nets.iter().cloned());
        }
        v.sort();
        v.dedup();
        v
    }

    /// How many device terminals (drain, gate, source; not bulk) each net reaches.
    pub fn terminal_counts(&self) -> BTreeMap<String, usize> {
        let mut c = BTreeMap::new();
        for m in &self.mos {
            for n in [&m.d, &m.g, &m.s] {
                *c.entry(n.clone()).or_insert(0) += 1;
            }
        }
        c
    }

    /// A tap's parameter (a or p), as a plain number (m2 or m).
    pub fn tap_param(&self, t: &Tap, key: &str) -> Option<f64> {
        t.params
            .iter()
            .find(|(k, _)| k == key)
            .and_then(|(_, v)| spice_number(v))
    }

    pub fn parse(path: &Path) -> Result<Schematic> {
        let file = path.display().to_string();
        let raw = std::fs::read_to_string(path)
            .map_err(|e| err(format!("{file}: cannot read the schematic: {e}")))?;
        // join continuation lines, keeping the number of each logical line's first line
        let mut lines: Vec<(usize, String)> = Vec::new();
        for (i, l) in raw.lines().enumerate() {
            let t = l.trim_end();
            if let Some(rest) = t.trim_start().strip_prefix('+') {
                match lines.last_mut() {
                    Some(last) => {
                        last.1.push(' ');
                        last.1.push_str(rest);
                    }
                    None => return Err(at(&file, i + 1, "continuation with no line before it")),
                }
            } else {
                lines.push((i + 1, t.to_string()));
            }
        }
        let mut sch = Schematic {
            file: file.clone(),
            name: String::new(),
            ports: vec![],
            mos: vec![],
            taps: vec![],
            text: vec![],
        };
        let mut inside = false;
        let mut done = false;
        for (n, l) in &lines {
            let t = l.trim();
            if t.is_empty() || t.starts_with('*') {
                if inside {
                    sch.text.push(l.clone());
                }
                continue;
            }
            let toks: Vec<&str> = t.split_whitespace().collect();
            let head = toks[0].to_ascii_uppercase();
            if head == ".SUBCKT" {
                if inside || done {
                    return Err(at(&file, *n, "one .SUBCKT per schematic file"));
                }
                if toks.len() < 2 {
                    return Err(at(&file, *n, ".SUBCKT without a name"));
                }
                sch.name = toks[1].to_string();
                sch.ports = toks[2..].iter().map(|s| s.to_string()).collect();
                inside = true;
                sch.text.push(l.clone());
                continue;
            }
            if head == ".ENDS" {
                if !inside {
                    return Err(at(&file, *n, ".ENDS without .SUBCKT"));
                }
                inside = false;
                done = true;
                sch.text.push(l.clone());
                continue;
            }
            if !inside {
                return Err(at(&file, *n, format!("'{t}' outside the .SUBCKT")));
            }
            sch.text.push(l.clone());
            let (plain, params): (Vec<&str>, Vec<&str>) =
                toks.iter().partition(|s| !s.contains('='));
            let mut kv = BTreeMap::new();
            for p in &params {
                let (k, v) = p.split_once('=').unwrap();
                kv.insert(k.to_ascii_lowercase(), v.to_string());
            }
            let first = toks[0].chars().next().unwrap().to_ascii_uppercase();
            if first == 'M' {
                if plain.len() != 6 {
                    return Err(at(
                        &file,
                        *n,
                        "a MOS line is: MNAME D G S B MODEL W=.. L=..",
                    ));
                }
                let dim = |k: &str| -> Result<i64> {
                    let v = kv.get(k).ok_or_else(|| {
                        at(
                            &file,
                            *n,
                            format!("{} has no {}=", plain[0], k.to_uppercase()),
                        )
                    })?;
                    let x = spice_number(v).ok_or_else(|| {
                        at(
                            &file,
                            *n,
                            format!("{} {}={v} is not a number", plain[0], k.to_uppercase()),
                        )
                    })?;
                    Ok((x * 1e9).round() as i64)
                };
                let m = Mos {
                    name: plain[0].to_string(),
                    d: plain[1].to_string(),
                    g: plain[2].to_string(),
                    s: plain[3].to_string(),
                    b: plain[4].to_string(),
                    model: plain[5].to_string(),
                    w: dim("w")?,
                    l: dim("l")?,
                    line: *n,
                };
                if !m.is_nmos() && !m.is_pmos() {
                    return Err(at(
                        &file,
                        *n,
                        format!(
                            "{}: model {} is not sg13_lv_nmos or sg13_lv_pmos",
                            m.name, m.model
                        ),
                    ));
                }
                if let Some(nf) = kv.get("ng").or(kv.get("nf")).or(kv.get("m")) {
                    if spice_number(nf) != Some(1.0) {
                        return Err(at(
                            &file,
                            *n,
                            format!(
                                "{}: one finger and m=1 only (write each finger as a device)",
                                m.name
                            ),
                        ));
                    }
                }
                if sch.mos(&m.name).is_some() {
                    return Err(at(&file, *n, format!("device {} twice", m.name)));
                }
                sch.mos.push(m);
            } else if plain.len() >= 3
                && (plain.last() == Some(&"ptap1") || plain.last() == Some(&"ntap1"))
            {
                sch.taps.push(Tap {
                    name: plain[0].to_string(),
                    model: plain.last().unwrap().to_string(),
                    nets: plain[1..plain.len() - 1]
                        .iter()
                        .map(|s| s.to_string())
                        .collect(),
                    params: kv.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
                    line: *n,
                });
            } else {
                return Err(at(
                    &file,
                    *n,
                    format!(
                        "'{}' is neither a MOS device nor a ptap1/ntap1 tap",
                        toks[0]
                    ),
                ));
            }
        }
        if sch.name.is_empty() {
            return Err(err(format!("{file}: no .SUBCKT")));
        }
        if inside {
            return Err(err(format!("{file}: .SUBCKT {} has no .ENDS", sch.name)));
        }
        Ok(sch)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse_text(name: &str, text: &str) -> Result<Schematic> {
        let d = std::env::temp_dir().join(format!("ebret-cdl-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join("X.cdl");
        std::fs::write(&p, text).unwrap();
        Schematic::parse(&p)
    }

    const GOOD: &str = ".SUBCKT INV A Y VDD VSS\nMN Y A VSS sub! sg13_lv_nmos W=0.74u\n+ L=0.13u\nR1 VSS sub! ptap1 A=1.5p P=15u\n.ENDS\n";

    #[test]
    fn reads_devices_taps_and_continuations() {
        let s = parse_text("good", GOOD).unwrap();
        assert_eq!(s.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!((s.mos[0].w, s.mos[0].l), (740, 130));
        assert_eq!(s.taps[0].nets, ["VSS", "sub!"]);
        assert_eq!(
            s.tap_param(&s.taps[0], "p").map(|x| (x * 1e9).round()),
            Some(15000.0)
        );
    }

    #[test]
    fn garbled_schematics_fail_with_their_line() {
        let cases = [
            (
                "noends",
                ".SUBCKT INV A\nMN Y A VSS sub! sg13_lv_nmos W=1u L=0.13u\n",
                "has no .ENDS",
            ),
            (
                "outside",
                "MN Y A VSS sub! sg13_lv_nmos W=1u L=0.13u\n",
                ":1: 'MN",
            ),
            (
                "element",
                ".SUBCKT INV A\nC1 A 0 1f\n.ENDS\n",
                ":2: 'C1' is neither",
            ),
            (
                "model",
                ".SUBCKT INV A\nMN Y A VSS sub! nfet W=1u L=0.13u\n.ENDS\n",
                ":2: MN: model nfet",
            ),
            (
                "width",
                ".SUBCKT INV A\nMN Y A VSS sub! sg13_lv_nmos W=wide L=0.13u\n.ENDS\n",
                ":2: MN W=wide is not a number",
            ),
            (
                "fingers",
                ".SUBCKT INV A\nMN Y A VSS sub! sg13_lv_nmos W=1u L=0.13u ng=2\n.ENDS\n",
                ":2: MN: one finger",
            ),
            (
                "twice",
                ".SUBCKT INV A\n.ENDS\n.SUBCKT B A\n.ENDS\n",
                ":3: one .SUBCKT",
            ),
            ("empty", "* nothing\n", "no .SUBCKT"),
        ];
        for (name, text, want) in cases {
            let e = parse_text(name, text).unwrap_err();
            assert!(e.0.contains(want), "{name}: {e} lacks {want}");
        }
    }
    #[test]
    fn numbers() {
        assert_eq!(spice_number("740n").map(|x| (x * 1e9).round()), Some(740.0));
        assert_eq!(
            spice_number("0.74u").map(|x| (x * 1e9).round()),
            Some(740.0)
        );
        assert_eq!(
            spice_number("1.12e-6").map(|x| (x * 1e9).round()),
            Some(1120.0)
        );
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("abc"), None);
        assert_eq!(spice_number("1q"), None);
    }
}
