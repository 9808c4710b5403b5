# Test case of the datasheet generator

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| VIN | analog input | 0.8 to 1.4 V | channel A's rail |
| VREF | analog input | 0.6 V | reference: 0.6 V, driven through at most 1 kohm with 20 pF to VSS at the pin, as every bench drives it |
| CLK | input | 32.768 kHz | conversion clock |
| EN | input | | runs the monitor |
| CODE0 to CODE5 | input | | channel A's code |
| PG | output | | channel A's power-good |
| VINB | analog input | 0.8 to 1.4 V | channel B's rail |
| ENB | input | | runs channel B while EN is high |
| CODEB0 to CODEB5 | input | | channel B's code |
| PGB | output | | channel B's power-good |

## Next
