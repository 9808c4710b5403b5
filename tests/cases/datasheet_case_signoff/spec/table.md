| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average VDD current at 32.768 kHz | at most 0.5 | 0.043 | uA | tt | 0.043 | 0.043 | met on the schematic |
| average VREF current, reported apart | no limit | 44 | nA | tt | 44 | 44 | measured on the schematic (stretch) |
| average VIN current, reported apart | no limit | 40 | nA | tt | 40 | 40 | measured on the schematic (stretch) |
| trip-point error at codes 0, 32 and 63 | at most 25 | 4.25 | mV | ss_cold | 1.5 | 4.25 | met on the schematic |
| trip-point error at codes 0, 32 and 63, mismatch samples | at most 25 | 30.5 | mV | tt sample 2 | 0.5 | 30.5 | not met on the schematic |
| comparator input offset at the top plate, sigma | at most 2 | 1.2 | mV | tt, sigma of 30 samples | 1.2 | 1.2 | met on the schematic |
| trip-point DNL over all 64 codes, on the model | at most 0.5 |  | LSB |  |  |  | not measured |
| release threshold below the rising one, at codes 0 and 32 | at least 14.29, at most 23.81 | 23 | mV | ff_hot | 16 | 23 | met on the schematic |
