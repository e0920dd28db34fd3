// Link libngspice through pkg-config, falling back to the usual install prefix.
fn main() {
    println!("cargo:rerun-if-changed=build.rs");
    let found = std::process::Command::new("pkg-config")
        .args(["--libs-only-L", "ngspice"])
        .output()
        .ok()
        .filter(|out| out.status.success())
        .map(|out| String::from_utf8_lossy(&out.stdout).to_string());
    match found {
        Some(flags) => {
            for flag in flags.split_whitespace() {
                if let Some(dir) = flag.strip_prefix("-L") {
                    println!("cargo:rustc-link-search=native={dir}");
                    println!("cargo:rustc-link-arg=-Wl,-rpath,{dir}");
                }
            }
        }
        None => panic!("pkg-config does not know ngspice; install libngspice and its ngspice.pc"),
    }
    println!("cargo:rustc-link-lib=dylib=ngspice");

    // version and commit for the fingerprint of every result
    let version = command("pkg-config", &["--modversion", "ngspice"]).unwrap_or_else(|| "unknown".into());
    println!("cargo:rustc-env=ACLEAK_NGSPICE_VERSION={version}");
    let commit = command("git", &["rev-parse", "HEAD"]).unwrap_or_else(|| "unknown".into());
    println!("cargo:rustc-env=ACLEAK_COMMIT={commit}");
    for (what, default) in [("--git-dir", None), ("--git-common-dir", Some("packed-refs"))] {
        if let Some(folder) = command("git", &["rev-parse", "--path-format=absolute", what]) {
            println!("cargo:rerun-if-changed={folder}/HEAD");
            if let Some(file) = default {
                println!("cargo:rerun-if-changed={folder}/{file}");
            }
        }
    }
    if let Some(branch) = command("git", &["symbolic-ref", "-q", "HEAD"]) {
        if let Some(folder) = command("git", &["rev-parse", "--path-format=absolute", "--git-common-dir"]) {
            println!("cargo:rerun-if-changed={folder}/{branch}");
        }
    }
}

fn command(program: &str, args: &[&str]) -> Option<String> {
    let out = std::process::Command::new(program).args(args).output().ok().filter(|out| out.status.success())?;
    Some(String::from_utf8_lossy(&out.stdout).trim().to_string()).filter(|text| !text.is_empty())
}
