# The trng configuration on a copy of the extracted netlist with 30 aF more on p (design review, finding 4)
include = "signoff/trng.limits.toml"
name = "trng-finding4"

[[cell]]
name = "trng"
layout = "build/gds/trng.gds"
schematic = "build/netlist/trng.spice"
ports = "clk inp inn out outb vdd vss"
extracted = "build/finding4/trng.spice"

[[bench]]
name = "resolve"
deck = "build/bench/resolve.spice"
post = "python3 benches/resolve.py"
