//! CDL view: the schematic's subcircuit as written, under a header naming its generator.
use crate::HEADER;
use stick::cdl::Schematic;

pub fn view(sch: &Schematic, source: &str) -> String {
    let mut o = format!("* {HEADER} from {source}; do not edit\n");
    for l in &sch.text {
        o.push_str(l);
        o.push('\n');
    }
    o
}
