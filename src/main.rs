//! The `eclat` command.

fn main() {
    eprintln!("eclat: not built yet");
    std::process::exit(2);
}
