# Test case of the datasheet generator

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| PG | output | | power-good |

## Next
