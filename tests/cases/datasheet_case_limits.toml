# Test case of the datasheet generator: a made-up locked limits file
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "idd_avg"
figure = "current.idd_avg_ua"
max = 0.5
unit = "uA"
about = "average VDD current at 32.768 kHz"
corners = ["tt"]

[[spec]]
name = "iref_avg"
figure = "current.iref_avg_na"
stretch = true
unit = "nA"
about = "average VREF current, reported apart"
corners = ["tt"]

[[spec]]
name = "irail_avg"
figure = "current.irail_avg_na"
stretch = true
unit = "nA"
about = "average VIN current, reported apart"
corners = ["tt"]

[[spec]]
name = "trip_error"
figure = "trip.trip_error_mv"
max = 25
unit = "mV"
about = "trip-point error at codes 0, 32 and 63"

[[spec]]
name = "trip_error_mismatch"
figure = "trip.trip_error_mv"
max = 25
unit = "mV"
about = "trip-point error at codes 0, 32 and 63, mismatch samples"
samples = 3

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 2.0
unit = "mV"
about = "comparator input offset at the top plate, sigma"
samples = 30
statistic = "sigma"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.5
unit = "LSB"
about = "trip-point DNL over all 64 codes, on the model"
