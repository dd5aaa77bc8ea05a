// Planted fault patches

use std::process::Command;

/// Every patch must say first that it is a deliberate test bug, and must still apply to the
/// tree, so that signoff's fault runs plant what they name.
#[test]
fn every_fault_patch_applies_and_says_what_it_is() {
    let root = env!("CARGO_MANIFEST_DIR");
    let mut patches: Vec<_> = std::fs::read_dir(format!("{root}/tests/faults"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "patch"))
        .collect();
    patches.sort();
    assert!(!patches.is_empty(), "no fault patch found");
    for patch in patches {
        let text = std::fs::read_to_string(&patch).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{} does not begin by saying so", patch.display());
        let output = Command::new("patch")
            .args(["-p1", "--dry-run", "--force", "-i"])
            .arg(&patch)
            .current_dir(root)
            .output()
            .expect("patch must be on PATH");
        println!("{}: {}", patch.display(), String::from_utf8_lossy(&output.stdout).trim());
        assert!(output.status.success(), "{} no longer applies", patch.display());
    }
}
