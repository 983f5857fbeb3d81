// ------------------------------------------------------------------------------------------------
// cases.rs: bad input, routing and repeatable builds
// ------------------------------------------------------------------------------------------------
//! Bad input fails with FILE:LINE and leaves no output; good input builds every view, the same
//! bytes twice. Cases live in tests/cases/sym; each bad case says on its first line
//! "# expect: FILE:LINE: words" what the error must contain.
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../..")
        .canonicalize()
        .unwrap()
}

fn ebret(args: &[&str], out: &Path) -> (bool, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_ebret"))
        .args(args)
        .arg("-o")
        .arg(out)
        .arg("--tech")
        .arg(root().join("tech"))
        .current_dir(root())
        .output()
        .expect("ebret runs");
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stderr).to_string() + &String::from_utf8_lossy(&o.stdout),
    )
}

/// `ebret route ARGS --report` from the project's root: (success, standard output).
fn route_report(args: &[&str]) -> (bool, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_ebret"))
        .arg("route")
        .args(args)
        .arg("--report")
        .current_dir(root())
        .output()
        .expect("ebret runs");
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stdout).to_string(),
    )
}

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("ebret-cases-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn files_under(d: &Path) -> Vec<PathBuf> {
    let mut v = vec![];
    if let Ok(rd) = std::fs::read_dir(d) {
        for e in rd.flatten() {
            if e.path().is_dir() {
                v.extend(files_under(&e.path()));
            } else {
                v.push(e.path());
            }
        }
    }
    v
}

#[test]
fn bad_cases_fail_with_file_and_line_and_write_nothing() {
    let dir = root().join("tests/cases/sym");
    let mut n = 0;
    let mut names: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .flatten()
        .map(|e| e.path())
        .collect();
    names.sort();
    for p in names {
        if p.extension().and_then(|e| e.to_str()) != Some("sym") {
            continue;
        }
        let text = std::fs::read_to_string(&p).unwrap();
        let Some(expect) = text
            .lines()
            .next()
            .and_then(|l| l.strip_prefix("# expect: "))
        else {
            continue;
        };
        let out = scratch(p.file_stem().unwrap().to_str().unwrap());
        // a good cell first, so that "no partial output" is tested on a multi-cell call
        let good = dir.join("good.sym");
        let (ok, msg) = ebret(
            &["build", good.to_str().unwrap(), p.to_str().unwrap()],
            &out,
        );
        assert!(!ok, "{} built, but must fail", p.display());
        let (place, words) = expect.split_once(": ").expect("# expect: FILE:LINE: words");
        assert!(
            msg.contains(&format!("{place}: ")),
            "{}: the error\n  {msg}\ndoes not name {place}",
            p.display()
        );
        assert!(
            msg.contains(words),
            "{}: the error\n  {msg}\ndoes not say\n  {words}",
            p.display()
        );
        assert!(
            files_under(&out).is_empty(),
            "{}: a failing build left {:?}",
            p.display(),
            files_under(&out)
        );
        n += 1;
    }
    assert!(n >= 15, "only {n} bad cases found");
}

#[test]
fn unknown_route_layer_fails() {
    let out = scratch("layer");
    let good = root().join("tests/cases/sym/good.sym");
    let o = Command::new(env!("CARGO_BIN_EXE_ebret"))
        .args([
            "route",
            good.to_str().unwrap(),
            "--layers",
            "m1,m9",
            "--report",
            "--tech",
        ])
        .arg(root().join("tech"))
        .output()
        .unwrap();
    assert!(!o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("unknown layer 'm9'"));
    let _ = out;
}

#[test]
fn route_report_names_every_net_and_no_unrouted() {
    let (ok, s) = route_report(&["cells/CE2_X1.sym", "--layers", "m1,m2"]);
    assert!(ok, "{s}");
    for net in ["A ", "B ", "Y ", "VDD ", "VSS "] {
        assert!(
            s.lines().any(|l| l.starts_with(net)),
            "no row for {net} in\n{s}"
        );
    }
    assert!(s.contains("unrouted: none"));
    // Metal1 alone cannot reach CE2_X1's Metal2 pins: the report must say so and fail
    let (ok, s) = route_report(&["cells/CE2_X1.sym", "--layers", "m1"]);
    assert!(!ok, "{s}");
    assert!(
        s.contains("unrouted: ") && !s.contains("unrouted: none"),
        "{s}"
    );
}

#[test]
fn the_flip_flop_of_58_devices_routes_every_net() {
    let (ok, s) = route_report(&["cells/HLRFF_X1.sym"]);
    assert!(ok, "{s}");
    assert!(s.contains("unrouted: none"), "{s}");
    // the TGs' clock nets reach gates in both rows: GatPoly straps, Metal1 and Metal2; revision
    // C's slave takes the CLK pin in place of CKP, which now feeds only the second pair
    for net in ["CLK ", "CKN ", "CKN2 ", "CKP2 "] {
        let row = s
            .lines()
            .find(|l| l.starts_with(net))
            .unwrap_or_else(|| panic!("{s}"));
        assert!(row.contains("GatPoly,Metal1,Metal2"), "{row}");
    }
}

#[test]
fn every_cell_and_the_widest_case_build_the_same_bytes_twice() {
    let a = scratch("a");
    let b = scratch("b");
    let mut syms: Vec<String> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .flatten()
        .map(|e| e.path())
        .filter(|p| p.extension().and_then(|e| e.to_str()) == Some("sym"))
        .map(|p| p.strip_prefix(root()).unwrap().display().to_string())
        .collect();
    syms.sort();
    syms.push("tests/cases/sym/widest.sym".into());
    let args: Vec<&str> = std::iter::once("build")
        .chain(syms.iter().map(|s| s.as_str()))
        .collect();
    let (ok, msg) = ebret(&args, &a);
    assert!(ok, "{msg}");
    let (ok, msg) = ebret(&args, &b);
    assert!(ok, "{msg}");
    let fa = files_under(&a);
    assert_eq!(fa.len(), 3 * syms.len());
    for f in fa {
        let g = b.join(f.strip_prefix(&a).unwrap());
        assert_eq!(
            std::fs::read(&f).unwrap(),
            std::fs::read(&g).unwrap(),
            "{} differs between builds",
            f.display()
        );
    }
}

#[test]
fn labels_put_metal1_text_on_inner_nets() {
    let out = scratch("labels");
    let (ok, msg) = ebret(&["build", "tests/cases/sym/labelled.sym"], &out);
    assert!(ok, "{msg}");
    let lib = gds21::GdsLibrary::load(out.join("gds/CE2_X1.gds")).unwrap();
    let mut texts = vec![];
    for e in &lib.structs[0].elems {
        if let gds21::GdsElement::GdsTextElem(t) = e {
            texts.push((t.string.clone(), t.layer, t.texttype));
        }
    }
    for net in ["NN", "NP"] {
        assert!(
            texts.contains(&(net.to_string(), 8, 25)),
            "no Metal1 text {net} in {texts:?}"
        );
    }
    // pins keep Metal1.text / Metal2.text, tap labels TEXT
    assert!(texts.contains(&("sub!".to_string(), 63, 0)));
    assert!(texts.contains(&("well".to_string(), 63, 0)));
    assert!(texts.contains(&("Y".to_string(), 10, 25)));
}

#[test]
fn the_longer_row_sets_the_width_in_either_order() {
    let dir = root().join("tests/cases/sym");
    let mut n = 0;
    for name in ["nmos_longer", "pmos_longer"] {
        let p = dir.join(format!("{name}.sym"));
        let text = std::fs::read_to_string(&p).unwrap();
        let want = text
            .lines()
            .next()
            .and_then(|l| l.strip_prefix("# width: "))
            .unwrap()
            .split_whitespace()
            .next()
            .unwrap()
            .to_string();
        let out = scratch(name);
        let (ok, msg) = ebret(&["build", p.to_str().unwrap()], &out);
        assert!(ok, "{msg}");
        let lef = std::fs::read_to_string(out.join("lef/NOR2_T.lef")).unwrap();
        assert!(
            lef.contains(&format!("SIZE {want} BY 6.3 ;")),
            "{name}: want width {want} in\n{lef}"
        );
        n += 1;
    }
    assert_eq!(n, 2);
}

#[test]
fn same_net_gates_join_on_gatpoly() {
    // tests/cases/sym/fingers.sym: two fingers a row at a contacted gate pitch of 0.51 um with
    // 0.30 um pads, so each row's strap is 0.51 + 0.30 = 0.81 um long: 1.62 um in all (worked out from the pitch and the pad)
    let (ok, s) = route_report(&["tests/cases/sym/fingers.sym"]);
    assert!(ok, "{s}");
    let a = s
        .lines()
        .find(|l| l.starts_with("A "))
        .unwrap_or_else(|| panic!("no row for A in\n{s}"));
    let f: Vec<&str> = a.split_whitespace().collect();
    assert_eq!(f[1], "GatPoly,Metal1", "{a}");
    assert_eq!(f[2], "1.62", "{a}");
    // without poly the same gates join on Metal1 alone
    let (ok, s) = route_report(&["tests/cases/sym/fingers.sym", "--layers", "m1,m2"]);
    assert!(ok, "{s}");
    let a = s.lines().find(|l| l.starts_with("A ")).unwrap();
    assert!(a.split_whitespace().nth(1) == Some("Metal1"), "{a}");
}
