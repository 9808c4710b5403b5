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
| largest shift of either channel's trip point as the other channel moves | at most 1.0 | 0.45 | mV | ss_cold | 0.2 | 0.45 | met on the schematic |
| clock cycles from the later of EN and ENB rising to PGB valid | at most 8 | 4.02 | cycles | ss_cold | 3.52 | 4.02 | met on the schematic |
| average VDD current with ENB low | at most 47.5 | 44.1 | nA | tt | 44.1 | 44.1 | met on the schematic |
| average VDD current with ENB low, fast and hot | at most 61.8 | 57 | nA | ff_hot | 57 | 57 | met on the schematic |
| average VINB current, every corner | no limit | 43.5 | nA | ff_hot | 38.5 | 43.5 | measured on the schematic (stretch) |
