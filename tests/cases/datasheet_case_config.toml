# Test case of the datasheet generator: a made-up sign-off configuration
include = "tests/cases/datasheet_case_limits.toml"

[library]
cells = ["core", "preamp"]
schematic = "netlist/{cell}.sp"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "trip"
deck = "benches/trip.sp"

[[spec]]
name = "hysteresis"
figure = "trip.hysteresis_mv"
min = 14.29
max = 23.81
unit = "mV"
about = "release threshold below the rising one, at codes 0 and 32"
