//! The kit (tech/sg13g2.toml: layers and rules by kit name) and the row template
//! (tech/template.toml), read into nanometres. A missing key is an error that names it.
use crate::error::{err, Result};
use crate::geom::nm;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug)]
pub struct Tech {
    pub layers: BTreeMap<String, (i16, i16)>,
    rules: BTreeMap<String, f64>,
    template: toml::Value,
    template_file: String,
}

fn read_toml(path: &Path) -> Result<toml::Value> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| err(format!("{}: cannot read: {e}", path.display())))?;
    text.parse::<toml::Value>()
        .map_err(|e| err(format!("{}: {e}", path.display())))
}

impl Tech {
    /// Reads DIR/sg13g2.toml and DIR/template.toml.
    pub fn load(dir: &Path) -> Result<Tech> {
        let kit_file = dir.join("sg13g2.toml");
        let kit = read_toml(&kit_file)?;
        let mut layers = BTreeMap::new();
        let lt = kit
            .get("layers")
            .and_then(|v| v.as_table())
            .ok_or_else(|| err(format!("{}: no [layers] table", kit_file.display())))?;
        for (name, v) in lt {
            let pair = v.as_array().filter(|a| a.len() == 2).ok_or_else(|| {
                err(format!(
                    "{}: layer {name} is not [layer, datatype]",
                    kit_file.display()
                ))
            })?;
            let l = pair[0].as_integer();
            let d = pair[1].as_integer();
            match (l, d) {
                (Some(l), Some(d)) => {
                    layers.insert(name.clone(), (l as i16, d as i16));
                }
                _ => {
                    return Err(err(format!(
                        "{}: layer {name} is not integers",
                        kit_file.display()
                    )))
                }
            }
        }
        let mut rules = BTreeMap::new();
        // [rules] by kit name; [rules_digibnd] as section 8.1 relaxes them, as "DigiBnd:NAME"
        for (table, prefix, needed) in [("rules", "", true), ("rules_digibnd", "DigiBnd:", false)] {
            let Some(t) = kit.get(table).and_then(|v| v.as_table()) else {
                if needed {
                    return Err(err(format!("{}: no [{table}] table", kit_file.display())));
                }
                continue;
            };
            for (name, v) in t {
                let x = v.as_float().ok_or_else(|| {
                    err(format!(
                        "{}: rule {name} is not a number",
                        kit_file.display()
                    ))
                })?;
                rules.insert(format!("{prefix}{name}"), x);
            }
        }
        let template_file = dir.join("template.toml");
        let template = read_toml(&template_file)?;
        Ok(Tech {
            layers,
            rules,
            template,
            template_file: template_file.display().to_string(),
        })
    }

    /// A kit rule by its name in the layout rules, in nm (areas: use rule_um); "DigiBnd:NAME"
    /// is the rule as section 8.1 relaxes it inside DigiBnd.
    pub fn rule(&self, name: &str) -> Result<i64> {
        self.rule_um(name).map(nm)
    }

    pub fn rule_um(&self, name: &str) -> Result<f64> {
        self.rules
            .get(name)
            .copied()
            .ok_or_else(|| err(format!("tech/sg13g2.toml: no rule {name}")))
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| err(format!("tech/sg13g2.toml: no layer {name}")))
    }

    fn tval(&self, path: &str) -> Result<&toml::Value> {
        let mut v = &self.template;
        for part in path.split('.') {
            v = v
                .get(part)
                .ok_or_else(|| err(format!("{}: no key {path}", self.template_file)))?;
        }
        Ok(v)
    }

    /// A template length, in nm.
    pub fn t(&self, path: &str) -> Result<i64> {
        let v = self.tval(path)?;
        v.as_float()
            .or_else(|| v.as_integer().map(|i| i as f64))
            .map(nm)
            .ok_or_else(|| err(format!("{}: {path} is not a number", self.template_file)))
    }

    /// A template pair [low, high], in nm.
    pub fn tpair(&self, path: &str) -> Result<(i64, i64)> {
        let v = self.tval(path)?;
        let a = v
            .as_array()
            .filter(|a| a.len() == 2)
            .ok_or_else(|| err(format!("{}: {path} is not [low, high]", self.template_file)))?;
        let f = |x: &toml::Value| x.as_float().or_else(|| x.as_integer().map(|i| i as f64));
        match (f(&a[0]), f(&a[1])) {
            (Some(lo), Some(hi)) => Ok((nm(lo), nm(hi))),
            _ => Err(err(format!(
                "{}: {path} is not numbers",
                self.template_file
            ))),
        }
    }

    pub fn tstr(&self, path: &str) -> Result<String> {
        self.tval(path)?
            .as_str()
            .map(|s| s.to_string())
            .ok_or_else(|| err(format!("{}: {path} is not a string", self.template_file)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn repo_tech() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech")
    }

    fn scratch(name: &str, kit: &str, template: Option<&str>) -> std::path::PathBuf {
        let d = std::env::temp_dir().join(format!("ebret-tech-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("sg13g2.toml"), kit).unwrap();
        if let Some(t) = template {
            std::fs::write(d.join("template.toml"), t).unwrap();
        }
        d
    }

    #[test]
    fn reads_the_kit_and_the_template() {
        let t = Tech::load(&repo_tech()).unwrap();
        assert_eq!(t.rule("M1.b").unwrap(), 180);
        assert_eq!(t.rule("DigiBnd:Cnt.c").unwrap(), 50);
        assert_eq!(t.layer("Metal1").unwrap(), (8, 0));
        assert_eq!(t.t("cell.height").unwrap(), 6300);
        assert_eq!(t.tpair("ring.ptap_bottom").unwrap(), (105, 405));
    }

    #[test]
    fn a_missing_key_or_rule_names_itself() {
        let t = Tech::load(&repo_tech()).unwrap();
        assert!(t.rule("M9.z").unwrap_err().0.contains("no rule M9.z"));
        assert!(t
            .t("cell.no_such")
            .unwrap_err()
            .0
            .contains("no key cell.no_such"));
        assert!(t
            .tpair("cell.height")
            .unwrap_err()
            .0
            .contains("not [low, high]"));
    }

    #[test]
    fn garbled_or_missing_files_fail() {
        let kit = std::fs::read_to_string(repo_tech().join("sg13g2.toml")).unwrap();
        let tpl = std::fs::read_to_string(repo_tech().join("template.toml")).unwrap();
        let d = scratch(
            "rule",
            &kit.replace("\"M1.b\" = 0.18", "\"M1.b\" = \"wide\""),
            Some(&tpl),
        );
        assert!(Tech::load(&d)
            .unwrap_err()
            .0
            .contains("rule M1.b is not a number"));
        let d = scratch(
            "layer",
            &kit.replace("Metal1 = [8, 0]", "Metal1 = [8]"),
            Some(&tpl),
        );
        assert!(Tech::load(&d)
            .unwrap_err()
            .0
            .contains("layer Metal1 is not [layer, datatype]"));
        let d = scratch("syntax", "[rules\n", Some(&tpl));
        assert!(Tech::load(&d).is_err());
        let d = scratch("norules", "[layers]\nMetal1 = [8, 0]\n", Some(&tpl));
        assert!(Tech::load(&d).unwrap_err().0.contains("no [rules] table"));
        let d = scratch("notemplate", &kit, None);
        assert!(Tech::load(&d)
            .unwrap_err()
            .0
            .contains("template.toml: cannot read"));
    }
}
