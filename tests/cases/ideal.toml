# Development configuration: the filter's benches on ideal stand-ins of the leaf cells
include = "signoff/dogif.limits.toml"

[library]
cells = ["iccii", "biasgen", "biasmir", "midbuf", "swbank"]
schematic = "tests/cases/ideal/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "ac"
deck = "bench/ac.sp"
post = "python3 -m measure.ac"

[[bench]]
name = "hd3"
deck = "bench/hd3.sp"
post = "python3 -m measure.hd3"

[[bench]]
name = "noise"
deck = "bench/noise.sp"

[[bench]]
name = "power"
deck = "bench/power.sp"

[[bench]]
name = "loop"
deck = "bench/loop.sp"
post = "python3 -m measure.loop"

[[bench]]
name = "startup"
deck = "bench/startup.sp"
post = "python3 -m measure.startup"

[[bench]]
name = "tone"
deck = "bench/tone.sp"
post = "python3 -m measure.tone"
