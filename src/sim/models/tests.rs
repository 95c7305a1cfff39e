use super::*;

/// A fresh temporary folder for one test.
fn temp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-models-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Writes `text` as `dir/rel` (making folders).
fn put(dir: &Path, rel: &str, text: &str) -> PathBuf {
    let p = dir.join(rel);
    std::fs::create_dir_all(p.parent().unwrap()).unwrap();
    std::fs::write(&p, text).unwrap();
    p
}

/// The expanded lines' texts.
fn texts(ex: &Expanded) -> Vec<String> {
    (0..ex.lines.len()).map(|i| ex.text(i).to_string()).collect()
}

/// Needs named by a made-up netlist.
fn needs(names: &[&str]) -> Vec<Need> {
    names.iter().map(|n| Need { name: n.to_string(), by: "netlist cell.spice".to_string() }).collect()
}

/// A small library written as literals: a `tt` section with params, options,
/// a top-level model, three subcircuits of which nfet instantiates diode, and
/// an `ff` section that must not be read.
const LIB: &str = "\
* made-up library
.lib tt
.param corner=1
.include \"params/tt.spice\"
.inc models/fets.spice
.include 'models/diodes.spice'
.endl tt
.lib ff
.param corner=2
.include \"nowhere.spice\"
.endl ff
";

const PARAMS: &str = "\
.param vth_n=0.4
+ vth_p=-0.4
.option scale=1.0u
";

const FETS: &str = "\
* fets
.model top_res r r=1
.subckt nfet d g s b
+ mult=1
.param l=1 w=1
Mnfet d g s b nmodel l={l} w={w}
xdiode b d diode area = {w} perim = {l}
.model nmodel nmos level=54
+ vth0=0.4
.ends nfet
.subckt pfet d g s b
+ mult=1
Mpfet d g s b pmodel
.model pmodel pmos level=54
+ vth0=-0.4
.ends pfet
.param after_fets=1
";

const DIODES: &str = "\
.subckt diode a c
D1 a c dmodel
.model dmodel d is=1e-15
.ends diode
.model top_diode d
";

/// Writes LIB and its included files under `dir`; gives the library path.
fn write_lib(dir: &Path) -> PathBuf {
    put(dir, "params/tt.spice", PARAMS);
    put(dir, "models/fets.spice", FETS);
    put(dir, "models/diodes.spice", DIODES);
    put(dir, "lib.spice", LIB)
}

#[test]
fn expansion_keeps_order_and_resolves_includes() {
    let dir = temp("order");
    let lib = write_lib(&dir);
    let ex = Expanded::of_section(&lib, "tt").unwrap();
    let mut want = vec![".param corner=1".to_string()];
    want.extend(PARAMS.lines().map(str::to_string));
    want.extend(FETS.lines().map(str::to_string));
    want.extend(DIODES.lines().map(str::to_string));
    assert_eq!(texts(&ex), want);
    assert_eq!(ex.place(0), format!("{}:3", lib.display()));
    assert_eq!(ex.place(2), format!("{}:2", dir.join("params/tt.spice").display()));
}

#[test]
fn nested_include_paths_are_relative_to_the_includer() {
    let dir = temp("nested");
    put(&dir, "lib.spice", ".lib tt\n.include a/one.spice\n.lib \"b/other.lib\" sec\n.endl tt\n");
    // a/one.spice includes a/inner/two.spice, which includes a/inner/three.spice.
    put(&dir, "a/one.spice", ".param one=1\n.include inner/two.spice\n");
    put(&dir, "a/inner/two.spice", ".param two=2\n.include three.spice\n");
    put(&dir, "a/inner/three.spice", ".param three=3\n");
    // A file of the same name beside the library must not be taken.
    put(&dir, "three.spice", ".param wrong=1\n");
    put(&dir, "b/other.lib", ".lib nope\n.param nope=1\n.endl nope\n.lib sec\n.include c.spice\n.endl sec\n");
    put(&dir, "b/c.spice", ".param c=4\n");
    let ex = Expanded::of_section(&dir.join("lib.spice"), "tt").unwrap();
    assert_eq!(texts(&ex), vec![".param one=1", ".param two=2", ".param three=3", ".param c=4"]);
}

#[test]
fn a_file_included_twice_is_read_once_and_expanded_twice() {
    let dir = temp("twice");
    put(&dir, "lib.spice", ".lib tt\n.include p.spice\n.include p.spice\n.endl tt\n");
    put(&dir, "p.spice", ".param p=1\n");
    let ex = Expanded::of_section(&dir.join("lib.spice"), "tt").unwrap();
    assert_eq!(texts(&ex), vec![".param p=1", ".param p=1"]);
    assert_eq!(ex.files.len(), 2);
}

#[test]
fn a_missing_include_file_is_named() {
    let dir = temp("missing-inc");
    put(&dir, "lib.spice", ".lib tt\n.include \"sub/a.spice\"\n.endl tt\n");
    put(&dir, "sub/a.spice", ".include gone.spice\n");
    let e = Expanded::of_section(&dir.join("lib.spice"), "tt").unwrap_err();
    assert!(e.contains(&dir.join("sub/gone.spice").display().to_string()), "{e}");
    assert!(e.contains("is missing"), "{e}");
    assert!(e.contains(&format!("{}:1", dir.join("sub/a.spice").display())), "{e}");
}

#[test]
fn a_missing_library_or_section_is_named() {
    let dir = temp("missing-sec");
    let lib = write_lib(&dir);
    let e = Expanded::of_section(&lib, "ss").unwrap_err();
    assert!(e.contains("no section ss"), "{e}");
    let e = Expanded::of_section(&dir.join("nolib.spice"), "tt").unwrap_err();
    assert!(e.contains("nolib.spice"), "{e}");
    // A nested .lib call of a section the called file lacks.
    put(&dir, "call.spice", ".lib tt\n.lib lib.spice hh\n.endl tt\n");
    let e = Expanded::of_section(&dir.join("call.spice"), "tt").unwrap_err();
    assert!(e.contains("no section hh") && e.contains("lib.spice"), "{e}");
}

#[test]
fn section_bounds_are_checked() {
    assert_eq!(section_range(&[".lib TT", "a", ".endl"], "tt"), Ok(1..2));
    assert_eq!(section_range(&["x", ".lib tt", ".endl tt"], "tt"), Ok(2..2));
    assert!(section_range(&[".lib tt", "a"], "tt").unwrap_err().contains("no .endl"));
    assert!(section_range(&[".lib tt", "a", ".endl ff"], "tt").unwrap_err().contains(".endl ff"));
    // `.lib FILE tt` is a call, not the section's header.
    assert!(section_range(&[".lib f tt", ".endl tt"], "tt").unwrap_err().contains("no section tt"));
}

#[test]
fn directives_are_read() {
    assert_eq!(directive(".include \"a b/c.spice\""), Ok(Some(Directive::Include("a b/c.spice".into()))));
    assert_eq!(directive("  .INC c.spice ; note"), Ok(Some(Directive::Include("c.spice".into()))));
    assert_eq!(directive(".Include 'd.spice'"), Ok(Some(Directive::Include("d.spice".into()))));
    assert_eq!(directive(".lib \"x.lib\" tt"), Ok(Some(Directive::LibCall("x.lib".into(), "tt".into()))));
    assert_eq!(directive(".param inc=1"), Ok(None));
    assert_eq!(directive("* .include x"), Ok(None));
    assert!(directive(".include").unwrap_err().contains("without a file"));
    assert!(directive(".lib tt").unwrap_err().contains(".lib"));
    assert!(directive(".lib a b c").unwrap_err().contains(".lib"));
    assert!(directive(".endl tt").unwrap_err().contains(".endl"));
}

#[test]
fn include_depth_limit_holds_on_both_sides() {
    // A chain of `n` nested includes below the section.
    let chain = |tag: &str, n: usize| {
        let dir = temp(tag);
        put(&dir, "lib.spice", ".lib tt\n.include f1.spice\n.endl tt\n");
        for k in 1..=n {
            let next = if k < n { format!(".include f{}.spice\n", k + 1) } else { ".param end=1\n".to_string() };
            put(&dir, &format!("f{k}.spice"), &next);
        }
        Expanded::of_section(&dir.join("lib.spice"), "tt")
    };
    assert_eq!(texts(&chain("depth-ok", MAX_DEPTH).unwrap()), vec![".param end=1"]);
    let e = chain("depth-over", MAX_DEPTH + 1).unwrap_err();
    assert!(e.contains("nest deeper") && e.contains(&format!("f{}.spice", MAX_DEPTH + 1)), "{e}");
    // A file that includes itself.
    let dir = temp("cycle");
    put(&dir, "lib.spice", ".lib tt\n.include self.spice\n.endl tt\n");
    put(&dir, "self.spice", ".include self.spice\n");
    assert!(Expanded::of_section(&dir.join("lib.spice"), "tt").unwrap_err().contains("nest deeper"));
}

#[test]
fn closure_keeps_named_blocks_and_what_they_instantiate() {
    let dir = temp("closure");
    let ex = Expanded::of_section(&write_lib(&dir), "tt").unwrap();
    let (text, devices) = cut_expanded(&ex, &needs(&["nfet"]), "tt", "lib").unwrap();
    assert_eq!(devices, vec!["diode", "nfet"]);
    let mut want = vec![".lib tt", ".param corner=1"];
    want.extend(PARAMS.lines());
    want.extend(FETS.lines().take(10)); // comment, top model, the nfet block
    want.push(".param after_fets=1"); // the pfet block is dropped
    want.extend(DIODES.lines());
    want.push(".endl tt");
    let body: Vec<&str> = text.lines().filter(|l| !l.starts_with("* Eclat") && !l.starts_with("*   ")).collect();
    assert_eq!(body, want);
    assert!(text.contains("*   diode\n*   nfet\n"), "{text}");
}

#[test]
fn a_device_the_library_lacks_is_named() {
    let dir = temp("undefined");
    let ex = Expanded::of_section(&write_lib(&dir), "tt").unwrap();
    let e = cut_expanded(&ex, &needs(&["nfet", "nfet_nokit"]), "tt", "lib L").unwrap_err();
    assert!(e.contains("device nfet_nokit named by netlist cell.spice is not defined"), "{e}");
    assert!(e.starts_with("lib L"), "{e}");
    // A kept block naming a subcircuit the library lacks: the block and its line are named.
    let ex = Expanded::of_text("m.spice", ".subckt a x\nXb x y b_missing\n.ends\n");
    let e = cut_expanded(&ex, &needs(&["a"]), "tt", "lib").unwrap_err();
    assert!(e.contains("device b_missing named by subcircuit a at m.spice:2"), "{e}");
    // An X line outside any block is a need of its own.
    let ex = Expanded::of_text("m.spice", ".subckt a x\n.ends\nXtop n q\n");
    let e = cut_expanded(&ex, &needs(&["a"]), "tt", "lib").unwrap_err();
    assert!(e.contains("device q named by library line m.spice:3"), "{e}");
}

#[test]
fn continuation_lines_of_a_skipped_block_are_skipped() {
    let lib = "\
.param keep=1
.subckt skipped a
+ b c
* a comment inside
.param inner=1
+ inner2=2
* a comment between a statement and its continuation
+ inner3=3
.ends skipped
.subckt kept a
+ b
.ends kept
.param keep2=2
+ keep3=3
";
    let ex = Expanded::of_text("lib.spice", lib);
    let (text, devices) = cut_expanded(&ex, &needs(&["kept"]), "tt", "lib").unwrap();
    assert_eq!(devices, vec!["kept"]);
    let body: Vec<&str> = text.lines().filter(|l| !l.starts_with('*')).collect();
    assert_eq!(
        body,
        vec![".lib tt", ".param keep=1", ".subckt kept a", "+ b", ".ends kept", ".param keep2=2", "+ keep3=3", ".endl tt"]
    );
}

#[test]
fn names_match_case_insensitively_and_stand_as_written() {
    let lib = ".SUBCKT Sky130_Nfet d g s b\nXd b d DIODE_a\n.ENDS\n.subckt diode_A a c\n.ends\n.subckt other a\n.ends\n";
    let ex = Expanded::of_text("lib.spice", lib);
    let (text, devices) = cut_expanded(&ex, &needs(&["SKY130_NFET", "sky130_nfet"]), "tt", "lib").unwrap();
    assert_eq!(devices, vec!["diode_A", "Sky130_Nfet"]);
    assert!(text.contains(".SUBCKT Sky130_Nfet d g s b\nXd b d DIODE_a\n.ENDS\n.subckt diode_A a c\n.ends\n"), "{text}");
    assert!(!text.contains("other"), "{text}");
}

#[test]
fn block_structure_errors_are_named() {
    let err = |text: &str| {
        let ex = Expanded::of_text("b.spice", text);
        cut_expanded(&ex, &needs(&["a"]), "tt", "lib").unwrap_err()
    };
    let e = err(".subckt a x\n.param p=1\n");
    assert!(e.contains("b.spice:1") && e.contains(".subckt a has no .ends"), "{e}");
    let e = err(".subckt a x\n.ends\n.ends\n");
    assert!(e.contains("b.spice:3") && e.contains(".ends with no open"), "{e}");
    let e = err(".subckt\n.ends\n");
    assert!(e.contains("b.spice:1") && e.contains("names no subcircuit"), "{e}");
    let e = err("+ orphan=1\n.subckt a x\n.ends\n");
    assert!(e.contains("b.spice:1") && e.contains("continuation"), "{e}");
    let e = err(".subckt a x\nX1 w=1\n.ends\n");
    assert!(e.contains("b.spice:2") && e.contains("X line names no subcircuit"), "{e}");
}

#[test]
fn nested_definitions_stay_in_their_block() {
    let lib = ".subckt outer a\n.subckt inner b\n.ends inner\nXi a inner\nXo a leaf\n.ends outer\n.subckt leaf a\n.ends\n";
    let ex = Expanded::of_text("n.spice", lib);
    let (_, devices) = cut_expanded(&ex, &needs(&["outer"]), "tt", "lib").unwrap();
    assert_eq!(devices, vec!["leaf", "outer"]);
}

#[test]
fn x_lines_name_their_subcircuit() {
    assert_eq!(x_subckt("X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u"), Ok("sky130_fd_pr__nfet_01v8".into()));
    assert_eq!(x_subckt("xd b d diode area = {ad} perim = {pd} m = 0.5"), Ok("diode".into()));
    assert_eq!(x_subckt("xd b d diode area ={ad}"), Ok("diode".into()));
    assert_eq!(x_subckt("xd b d diode area= {ad}"), Ok("diode".into()));
    assert_eq!(x_subckt("X1 a b inv"), Ok("inv".into()));
    assert!(x_subckt("X1").is_err());
    assert!(x_subckt("X1 w=1").is_err());
    assert!(x_subckt("X1 = 1").is_err());
}

#[test]
fn inline_comments_and_continuations_are_joined_out() {
    let lines = ["X0 a b ; a comment w=1", "* c", "", "+ c sub $ more", "+ w=1", ".param p=1"];
    let st = statements(&lines).unwrap();
    assert_eq!(st.len(), 2);
    assert_eq!((st[0].first, st[0].last), (0, 4));
    assert_eq!(x_subckt(&st[0].text), Ok("sub".into()));
    assert_eq!(strip_inline_comment("a$b ; c"), "a$b ");
}

const KIT_STYLE: &str = "\
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 X a_75_212# VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 VGND a_75_212# X VNB
+ sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
X3 a_75_212# A VPWR VPB SKY130_FD_PR__PFET_01V8_HVT w=1e+06u l=150000u
.ends
";

const MAGIC_STYLE: &str = "\
* NGSPICE file created from sky130_fd_sc_hd__clkbuf_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
+ w=0.42 l=0.15
X1 X a_75_212# VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 a_75_212# A helper_out VPB helper
C0 A VGND 0.1f
.ends

.subckt helper a b c d
X0 a b c d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
";

#[test]
fn netlist_devices_of_kit_and_magic_netlists() {
    assert_eq!(
        netlist_devices(KIT_STYLE),
        vec!["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]
    );
    assert_eq!(netlist_devices(MAGIC_STYLE), vec!["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    assert_eq!(checked_netlist_devices(MAGIC_STYLE).unwrap(), netlist_devices(MAGIC_STYLE));
    assert!(netlist_devices("* nothing\n").is_empty());
}

#[test]
fn garbled_netlists_fail_the_checked_reader() {
    let e = checked_netlist_devices(".subckt c a\nX0 w=1\n.ends\n").unwrap_err();
    assert!(e.contains("line 2") && e.contains("names no subcircuit"), "{e}");
    let e = checked_netlist_devices("+ w=1\n").unwrap_err();
    assert!(e.contains("line 1") && e.contains("continuation"), "{e}");
    let e = checked_netlist_devices(".subckt\n").unwrap_err();
    assert!(e.contains("line 1"), "{e}");
    // The unchecked form passes over what it cannot read.
    assert_eq!(netlist_devices("X0 a b c d nfet w=1\nX1 w=1\n"), vec!["nfet"]);
    assert_eq!(netlist_devices("+ w=1\nX0 a b c d nfet w=1\n"), vec!["nfet"]);
}

#[test]
fn a_relative_folder_gives_an_absolute_path() {
    // Decks run in the pool's worker folders: a relative path would point
    // elsewhere there.
    let dir = temp("cut_rel");
    let lib = write_lib(&dir);
    let net = put(&dir, "cells/cell.spice", ".subckt cell a b\nX0 a b a b NFET w=1\n.ends\n");
    let here = std::env::current_dir().unwrap();
    let rel = dir.join("run_rel").strip_prefix(&here).map(|p| p.to_path_buf()).unwrap_or_else(|_| pathdiff(&here, &dir.join("run_rel")));
    assert!(rel.is_relative(), "{}", rel.display());
    let m = cut_library(&lib, "tt", std::slice::from_ref(&net), &rel).unwrap();
    assert!(m.path.is_absolute(), "{}", m.path.display());
    assert!(m.path.is_file());
}

/// A relative path from `from` to `to` (both absolute) through their common
/// ancestor.
fn pathdiff(from: &Path, to: &Path) -> PathBuf {
    let (f, t): (Vec<_>, Vec<_>) = (from.components().collect(), to.components().collect());
    let common = f.iter().zip(&t).take_while(|(a, b)| a == b).count();
    let mut p = PathBuf::new();
    for _ in common..f.len() {
        p.push("..");
    }
    for c in &t[common..] {
        p.push(c.as_os_str());
    }
    p
}

#[test]
fn cut_library_writes_the_file_whole() {
    let dir = temp("cut");
    let lib = write_lib(&dir);
    let net = put(&dir, "cells/cell.spice", ".subckt cell a b\nX0 a b a b NFET w=1\n.ends\n");
    let out = dir.join("run");
    let m = cut_library(&lib, "tt", std::slice::from_ref(&net), &out).unwrap();
    assert_eq!(m.path, out.join("models_tt.spice").canonicalize().unwrap());
    assert!(m.path.is_absolute());
    assert_eq!(m.section, "tt");
    assert_eq!(m.devices, vec!["diode", "nfet"]);
    let text = std::fs::read_to_string(&m.path).unwrap();
    assert!(text.contains("\n.lib tt\n") && text.ends_with(".endl tt\n"), "{text}");
    let names: Vec<String> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(names, vec!["models_tt.spice"]);
}

#[test]
fn cut_library_fails_on_bad_netlists() {
    let dir = temp("cut-bad");
    let lib = write_lib(&dir);
    let out = dir.join("run");
    assert!(cut_library(&lib, "tt", &[], &out).unwrap_err().contains("no netlist"));
    let gone = dir.join("gone.spice");
    let e = cut_library(&lib, "tt", std::slice::from_ref(&gone), &out).unwrap_err();
    assert!(e.contains("gone.spice"), "{e}");
    let empty = put(&dir, "empty.spice", "* nothing\n");
    let e = cut_library(&lib, "tt", std::slice::from_ref(&empty), &out).unwrap_err();
    assert!(e.contains("empty.spice") && e.contains("names no device"), "{e}");
    let nokit = put(&dir, "nokit.spice", ".subckt c a\nX0 a a a a nfet_nokit w=1\n.ends\n");
    let e = cut_library(&lib, "tt", std::slice::from_ref(&nokit), &out).unwrap_err();
    assert!(e.contains("device nfet_nokit named by netlist") && e.contains("nokit.spice"), "{e}");
    assert!(!out.join("models_tt.spice").exists());
}

#[test]
fn inline_comments_after_section_lines_and_directives_are_left_out() {
    assert_eq!(section_range(&[".lib tt ; typical", "a", ".endl tt $ end"], "tt"), Ok(1..2));
    assert_eq!(directive(".lib \"x.lib\" tt ; typical"), Ok(Some(Directive::LibCall("x.lib".into(), "tt".into()))));
    assert_eq!(directive(".include x.spice $ note"), Ok(Some(Directive::Include("x.spice".into()))));
}

#[test]
fn statements_name_what_they_define_or_instantiate() {
    assert_eq!(statement_names(".SUBCKT inv a y"), Ok(Named::Defines("inv".into())));
    assert_eq!(statement_names("X1 a y inv"), Ok(Named::Instantiates("inv".into())));
    assert_eq!(statement_names(".param x=1"), Ok(Named::Nothing));
    assert_eq!(statement_names("M1 d g s b nmos"), Ok(Named::Nothing));
    assert!(statement_names(".subckt").is_err());
    assert!(statement_names("X1").is_err());
}
