# Threshold sweeps of the whole macro

tools/macro_sim.py appends a row here at each run of make sim. Each row is one run of the command in its first column, on the schematic netlists with the controller in kit cells. CORNER sets the transistor corner, with resistors and capacitors at their nominal values. PG changes on the first step past a threshold, so each threshold is bracketed by that step and the one before it.

| Command | Sweep | Result | Netlist | CPU |
|---|---|---|---|---|
| `make sim CORNER=ff VDD=1.98 TEMP=85` | code 32, 2 mV steps of 4 cycles | rising threshold from 1.1008 to 1.1028 V (ideal 1.1048 V), release from 1.0817 to 1.0837 V (ideal 1.0857 V) | schematic | 598 s |
| `make sim CORNER=tt VDD=1.8 TEMP=27` | code 32, 2 mV steps of 4 cycles | rising threshold from 1.1028 to 1.1048 V (ideal 1.1048 V), release from 1.0837 to 1.0857 V (ideal 1.0857 V) | schematic | 630 s |
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | code 32, 2 mV steps of 4 cycles | rising threshold from 1.1028 to 1.1048 V (ideal 1.1048 V), release from 1.0837 to 1.0857 V (ideal 1.0857 V) | schematic | 705 s |
