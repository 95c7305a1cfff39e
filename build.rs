//! Build script: records the commit the binary is built from as ECLAT_COMMIT
//! (`git rev-parse --short=12 HEAD`, or `unknown` for a tree without .git) and
//! asks cargo to run again when HEAD or the ref it names changes.

#[path = "build_support/commit.rs"]
mod commit;

fn main() {
    let dir = std::path::PathBuf::from(std::env::var("CARGO_MANIFEST_DIR").expect("cargo sets CARGO_MANIFEST_DIR"));
    let p = commit::probe(&dir);
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rerun-if-changed=build_support/commit.rs");
    for w in &p.watch {
        println!("cargo:rerun-if-changed={}", w.display());
    }
    println!("cargo:rustc-env=ECLAT_COMMIT={}", p.commit.as_deref().unwrap_or("unknown"));
}
