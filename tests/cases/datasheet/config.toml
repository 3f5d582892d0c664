include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "top"
deck = "benches/top.sp"

[[bench]]
name = "pdown"
deck = "benches/pdown.sp"

[[bench]]
name = "stress"
deck = "benches/stress.sp"
