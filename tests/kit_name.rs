// Kit name refusal

use std::process::Command;

#[test]
fn udlex_refuses_the_kit_nokit() {
    let output = Command::new(env!("CARGO_BIN_EXE_udlex"))
        .args(["sim", "--cell", "sg13g2_dfrbp_1", "--corner", "tt", "--kit", "nokit", "--runs"])
        .arg(std::env::temp_dir().join("udlex-nokit-runs"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    println!("udlex said: {message}");
    assert!(!output.status.success());
    assert!(message.contains("kit 'nokit' is not supported"), "{message}");
    assert!(message.contains("ihp-sg13g2"), "{message}");
    assert!(!std::env::temp_dir().join("udlex-nokit-runs").exists(), "nothing may be written for a refused kit");
}
