fn main() {
    eprintln!("nuvtro: no command yet");
    std::process::exit(2);
}
