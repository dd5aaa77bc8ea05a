// Kit name refusal

use std::process::Command;

#[test]
fn udlex_refuses_the_kit_nokit() {
    // an earlier Liberty of the cell must be gone after a run that fails
    let out = std::env::temp_dir().join(format!("udlex-nokit-char-{}", std::process::id()));
    std::fs::create_dir_all(out.join("tt")).unwrap();
    let earlier = out.join("tt/sg13g2_dfrbp_1.lib");
    std::fs::write(&earlier, "library (old) { }\n").unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_udlex"))
        .args(["sim", "--cell", "sg13g2_dfrbp_1", "--corner", "tt", "--kit", "nokit", "--runs"])
        .arg(std::env::temp_dir().join("udlex-nokit-runs"))
        .arg("--out")
        .arg(&out)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    println!("udlex said: {message}");
    assert!(!output.status.success());
    assert!(message.contains("kit 'nokit' is not supported"), "{message}");
    assert!(message.contains("ihp-sg13g2"), "{message}");
    assert!(!std::env::temp_dir().join("udlex-nokit-runs").exists(), "nothing may be written for a refused kit");
    assert!(!earlier.exists(), "the earlier Liberty was left behind");
    std::fs::remove_dir_all(&out).ok();
}
