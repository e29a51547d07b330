include = "signoff/elavo.limits.toml"

[[bench]]
name = "strap"
command = "true"
cell = "lna_core"

[[spec]]
name = "strap_e1"
figure = "strap.strap_e1_ohm"
max = 1.0
unit = "ohm"
about = "series resistance of the e1 strap"

[[spec]]
name = "ground_10ph_k_min"
figure = "sp.k_min"
min = 1.0
at = {lpin = "10p", lshared = "2p"}
about = "lowest Rollett K with 10 pH on each ground pin and 2 pH shared"
