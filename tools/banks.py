"""Capacitor bank table"""

# Units on TOP, by bank: name, bottom-plate net, units.
# The cap_array generator, the layout script and the measurement scripts all read this table.
BANKS = (
    ("rail", "BRAIL", 63),
    ("offset", "BOFF", 82),
    ("hysteresis", "BHYS", 2),
    ("bit0", "B0", 1),
    ("bit1", "B1", 2),
    ("bit2", "B2", 4),
    ("bit3", "B3", 8),
    ("bit4", "B4", 16),
    ("bit5", "B5", 32),
)

UNITS = {name: units for name, _, units in BANKS}
NETS = {name: net for name, net, _ in BANKS}
RAIL_UNITS = UNITS["rail"]
OFFSET_UNITS = UNITS["offset"]
HYSTERESIS_UNITS = UNITS["hysteresis"]
TOP_UNITS = sum(UNITS.values())
REFERENCE_UNITS = TOP_UNITS
