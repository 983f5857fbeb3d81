//! GDS writer: one top cell of rectangles and texts on kit layers, with fixed dates so that a
//! rebuild writes the same bytes.
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};
use std::path::Path;
use stick::error::{err, Result};
use stick::geom::{Label, Shape};
use stick::tech::Tech;

pub fn write(
    path: &Path,
    cell: &str,
    shapes: &[Shape],
    labels: &[Label],
    tech: &Tech,
) -> Result<()> {
    let t = NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    let dates = GdsDateTimes {
        modified: t,
        accessed: t,
    };
    let mut s = GdsStruct::new(cell);
    s.dates = dates.clone();
    for sh in shapes {
        let (l, d) = tech.layer(&sh.layer)?;
        let r = sh.rect;
        if r.is_empty() {
            continue;
        }
        let xy = GdsPoint::vec(&[
            (r.x0 as i32, r.y0 as i32),
            (r.x1 as i32, r.y0 as i32),
            (r.x1 as i32, r.y1 as i32),
            (r.x0 as i32, r.y1 as i32),
            (r.x0 as i32, r.y0 as i32),
        ]);
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: l,
            datatype: d,
            xy,
            ..Default::default()
        }));
    }
    for lb in labels {
        let (l, d) = tech.layer(&lb.layer)?;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: lb.text.clone(),
            layer: l,
            texttype: d,
            xy: GdsPoint::new(lb.x as i32, lb.y as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new("ebret");
    lib.dates = dates;
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(s);
    lib.save(path)
        .map_err(|e| err(format!("{}: {e:?}", path.display())))
}
