# seventh-rail

seventh-rail is a power-good macro for the output rail of a SKY130 buck converter. Once per cycle of a 32.768 kHz clock it compares the rail (0.8 to 1.4 V) with a threshold set by a 6-bit code, and it raises PG after three agreeing decisions. The threshold is 0.6 V x (84 + CODE) / 63, which is 0.8 V at code 0 and 1.4 V at code 63 in steps of 9.52 mV, and it drops by two steps (19.05 mV) while PG is high. The macro has no bias current. Every analog block is dynamic, so it draws switching charge and leakage only.

The comparison is made in the charge domain. The rail is sampled onto a 63-unit capacitor bank while the top plate (TOP) is reset to the 0.6 V reference. The bank then falls to VSS while an 84-unit offset bank and a binary bank of 1 to 32 units, selected by the code, rise to the reference. TOP moves by (N x VREF - 63 x VIN) / C_total with N = 84 + CODE, and its sign is the decision. A dynamic integrating preamplifier compares TOP with a reference plate (REFP) of equal capacitance, so that the preamplifier's kickback and the reset switches' charge land on both inputs alike. A StrongARM latch resolves the preamplifier's outputs, and its DONE output starts the next sample phase, so the comparator has the whole low half of the clock to decide.

## Block diagram

    VIN --------+
                |
          +-----+------------------------------+   TOP   +--------+  OUTP/OUTN  +------------+  DEC
    VREF -|  core: cap_array (210 units, REFP, |-------->| preamp |------------>| strongarm  |------+
          |  dummy ring) and sample_switches   |-------->|        |             | + SR latch |      |
          +----------------^-------------------+   REFP  +---^----+             +-----^------+      |
    CODE[5:0] -------------+ PH1, PH2, HYS                   | PHC                    | PHC, DONE   |
                        +--+----------+                      |                        |             |
    CLK --------------->|  phase_gen  |----------------------+------------------------+             |
                        +------^------+                                                            |
                               | RUN, TICK                                                          |
    EN ----------------> controller (SystemVerilog, kit cells) <------------------------------------+
                               |
                               +-----> PG

## Results

Every figure below comes from the schematic netlists (no layout has been extracted yet), with the controller simulated as sky130_fd_sc_hd cells, in the sign-off run `signoff run signoff/seventh_rail.toml` of this commit (the run that `.ci/run` makes). The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| PG errors at settled rail levels (function, function_typical) | 0 | 0 at tt, ss_cold and ff_hot | | function |
| Cycles without exactly one conversion, rail held at the threshold (conversion_errors) | 0 | 0 | | function |
| PG edges with the rail exactly at the threshold for six cycles (trip_toggles) | at most 1 | 1 | tt, ss_cold, ff_hot | function |
| Average VDD current, 32.768 kHz (idd_avg) | at most 0.5 uA | 0.0226 uA | tt | current |
| Average VREF current, reported apart (iref_avg) | | 24.2 nA | tt | current |
| Average VIN current, reported apart (irail_avg) | | 24.8 nA | tt | current |
| Power-down VDD current, CLK running (idd_pd) | at most 20 nA | 1.43 nA | tt | powerdown |
| Power-down VDD current, fast and hot (idd_pd_hot, stretch) | at most 100 nA | 6.27 nA | ff_hot | powerdown |
| Cycles from EN rising to PG valid (wake_cycles) | at most 8 | 4.00 | ss_cold, EN half a cycle after a CLK edge | wake |
| Highest PG while it must be low, power-down and wake (pg_low) | at most 0.15 V | 0.0001 V | tt | wake |
| Trip-point error at codes 0, 32 and 63 (trip_error) | at most 25 mV | 4.25 mV | ff_hot, code 63 | trip |
| Trip-point error, 10 mismatch samples (trip_error_mismatch) | at most 25 mV | 11.75 mV | tt, sample 4 | trip |
| Hysteresis at codes 0 and 32 (hysteresis, project row) | 14.29 to 23.81 mV | 18.55 to 19.05 mV | tt | trip |
| Comparator offset at TOP, sigma of 30 samples (offset_sigma) | at most 2 mV | 1.00 mV | tt | offset |
| Decision time, 1 mV at TOP (decision_time) | at most 200 ns | 28.2 ns | ss_cold | decision |
| DEC wrong for +1 or -1 mV at TOP (decision_polarity, project row) | 0 | 0 | | decision |
| Noise referred to the rail, estimate (noise_rail, stretch) | at most 1 mVrms | 0.81 mVrms | ff_hot | noise |
| DNL, model agreement, logic bench, reset test, flow slack and routing | | not built | | |

The supply current of 22.6 nA is about 1.2 pJ a conversion. From the block benches, run by hand on the schematic at tt, the comparator takes about 0.5 pJ a decision, the phase generator about 0.5 pJ with its loads and the controller about 0.2 pJ.

The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds the kT/C noise of TOP and REFP to the preamplifier's input noise integrated over its measured integration window.

Items that are not met or not built yet are listed in `signoff/pending`, which CI prints after every run.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| VIN | analog input | 0 to VDD, monitored 0.8 to 1.4 V | rail under watch, driven through about 10 kohm |
| VREF | analog input | 0.6 V | reference, charged once per conversion; it must be settled within 1 mV before EN rises |
| CLK | input | 32.768 kHz | conversion clock |
| EN | input | | high runs the monitor, low is power-down and resets the logic; EN must be low while VDD ramps |
| CODE0 to CODE5 | input | | threshold code, applied directly to the bank select gates |
| PG | output | | power-good, low in power-down and during wake until it is valid |

A code change during a strobe can upset one decision, which the vote absorbs. Below about 0.45 V of supply, PG is undefined, as any CMOS output is (0.21 V at a supply of 0.37 V, tt, hand run of the power-down bench with a 100 us ramp).

## Getting started

On a fresh machine with the tools below, run these two commands from the project root:

    bash .ci/run
    make sim CORNER=ss VDD=1.62 TEMP=-40

The first installs the Python packages into `build/venv`, synthesises the controller, runs the tests of the measurement scripts and then the whole sign-off. The second simulates the whole macro at one corner with the rail stepped a few cycles per step across the rising and release thresholds of code 32, and appends its result to `doc/sim_results.md`. It runs for several minutes and is not part of CI.

While you work on one bench, run it at one corner:

    . build/venv/bin/activate
    signoff sim signoff/seventh_rail.toml trip --corner tt

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK under `$PDK_ROOT` (sky130A, sky130_fd_sc_hd) | device models and kit cells |
| yosys 0.69 with read_slang | synthesis of the controller to kit cells |
| Python 3.11 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests, installed by `make setup` |
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. |

`make check` is the test command. It runs the tests of the project's own scripts with pytest.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the two levels above them |
| rtl/, synth/ | the controller and its yosys script |
| benches/ | ngspice decks: the sign-off benches, and the block checks core_transfer, phase_gen_check and controller_check, which are run by hand |
| tools/ | the cap_array generator, the netlist writer of the controller and the measurement scripts |
| tests/ | tests of the scripts, their cases and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, the design failures and the recorded sweeps |

## CPU time

The table gives the time of each ngspice run of the sign-off run above, from the start and end stamps of its log (`python3 tools/cpu_table.py`). Every run uses one thread and the run never starts more runs than cores, so the times stand for CPU time. The whole run took 9.4 minutes of wall time on 8 cores.

| Bench | Runs | Seconds a run | Total minutes |
|---|---|---|---|
| current | 1 | 142 | 2.4 |
| decision | 3 | 6 to 7 | 0.3 |
| function | 3 | 218 to 244 | 11.5 |
| noise | 3 | 4 to 5 | 0.2 |
| offset | 30 | 8 to 12 | 4.8 |
| powerdown | 2 | 23 to 24 | 0.8 |
| trip | 13 | 87 to 118 | 21.6 |
| wake | 3 | 427 to 550 | 24.6 |
| all | 58 | | 66.1 |

One 32 kHz cycle of the whole macro (seventh_rail, with the controller in kit cells) costs about 8 s at tt, from the function bench (28 cycles in 227 s with the model load). One conversion of seventh_rail_analog costs about 3 s at tt, from the trip bench (35 one-conversion trials in 104 s). The wake bench simulates four macros at once, so each of its cycles costs about four times as much. The planted fault reruns the decision bench at three corners, about 20 s more.
