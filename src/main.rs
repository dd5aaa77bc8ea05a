// udlex command line

fn main() {
    println!("udlex");
}
