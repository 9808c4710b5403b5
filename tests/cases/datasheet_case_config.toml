# Test case of the datasheet generator: a made-up sign-off configuration
include = "tests/cases/datasheet_case_limits.toml"

[library]
cells = ["core", "input_select", "preamp"]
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

[[spec]]
name = "crosstalk"
figure = "crosstalk.crosstalk_mv"
max = 1.0
unit = "mV"
about = "largest shift of either channel's trip point as the other channel moves"

[[spec]]
name = "pgb_wake_cycles"
figure = "wake.pgb_valid_cycles"
max = 8
unit = "cycles"
about = "clock cycles from the later of EN and ENB rising to PGB valid"

[[spec]]
name = "idd_enb_low_tt"
figure = "current.idd_enb_low_na"
max = 47.5
unit = "nA"
about = "average VDD current with ENB low"
corners = ["tt"]

[[spec]]
name = "idd_enb_low_ff_hot"
figure = "current.idd_enb_low_na"
max = 61.8
unit = "nA"
about = "average VDD current with ENB low, fast and hot"
corners = ["ff_hot"]

[[spec]]
name = "irail_b_avg_corners"
figure = "current.irail_b_avg_na"
stretch = true
unit = "nA"
about = "average VINB current, every corner"
