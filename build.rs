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
}
