# seventh-rail

seventh-rail is a two-channel power-good macro for the output rails of a SKY130 buck converter. Once per cycle of a 32.768 kHz clock it compares each of two rails (0.8 to 1.4 V) with a threshold set by that channel's 6-bit code, and it raises that channel's flag (PG or PGB) after three agreeing decisions. Each threshold is 0.6 V x (84 + CODE) / 63, which is 0.8 V at code 0 and 1.4 V at code 63 in steps of 9.52 mV, and it drops by two steps (19.05 mV) while the flag is high. The macro has no bias current. Every analog block is dynamic, so it draws switching charge and leakage only.

The comparison is made in the charge domain. Each channel has its own core, in which the rail is sampled onto a 63-unit capacitor bank while the top plate (TOP, or TOPB for channel B) is reset to the 0.6 V reference. The bank then falls to VSS while an 84-unit offset bank and a binary bank of 1 to 32 units, selected by the code, rise to the reference. The top plate moves by (N x VREF - 63 x VIN) / C_total with N = 84 + CODE, and its sign is the decision. Both cores transfer in the high half of CLK. One comparator serves both channels. An input selector connects channel A's top plate and its reference plate (REFP) to the comparator for the first strobe. Once that strobe has resolved, the selector resets the comparator's inputs to VREF, connects channel B's plates, and waits at least 200 ns for VREF to settle before the second strobe. A dynamic integrating preamplifier compares the two plates, so the preamplifier's kickback and the reset switches' charge land on both inputs alike, and a StrongARM latch resolves the preamplifier's outputs into DECA and DECB. The DONE output of the second strobe starts the next sample phase, so the comparator has the whole low half of the clock for both decisions.

With ENB low, channel B's core is held in its sample state, the second slot is skipped, and the macro behaves as the one-channel macro did.

The core (the capacitor array and its sampling switches) is drawn in common centroid and extracted, and every bench that includes it simulates the extracted netlist for both cores. The input selector, the comparator, the phase generator and the controller are simulated as schematics.

A real-number SystemVerilog model of the macro (`model/seventh_rail.sv`) carries the charge balance on each top plate, the comparator's offset and noise, and the energy a conversion, and runs the controller's RTL. Its parameters are fitted to both extracted cores and the analog top at each corner by the sign-off run itself. The controller goes through the stock OpenROAD flow on sky130hd. The datasheet (`doc/datasheet.md`) is generated from the last sign-off run and the model.

## Block diagram

    VIN ----> core A (TOP, REFP) ----+
                 ^ PH1, PH2, HYS     |  TOP, REFP
                 | CODE[5:0]         v
    VREF --> (both cores)     +--------------+  INP, INN  +--------+ OUTP/OUTN +-----------------+ DECA, DECB
                              | input_select |----------->| preamp |---------->| strongarm, two  |-----------+
                 | CODEB[5:0] +------^-------+            +---^----+           | decision latches|           |
                 v PH1B, PH2B, HYSB  | SELA, IRST, SELB       | PHC            +--------^--------+           |
    VINB ---> core B (TOPB, REFPB) --+                        |                         | PHC, WRITEA, WRITEB|
                                     |                        |                         |                    |
    CLK ---------------------------> phase_gen ---------------+-------------------------+                    |
                                       ^ RUN, RUNB     | TICK                                                |
    EN, ENB ----------------------> controller (SystemVerilog, kit cells) <----------------------------------+
                                       |
                                       +-----> PG, PGB

## Results

The figures below come from the two sign-off runs that `.ci/run` made on a clean clone of commit 2a42df0, `signoff run signoff/seventh_rail.toml` and `signoff run signoff/core.toml`. In both, each core is its extracted layout and the other blocks are their schematics, with the controller as sky130_fd_sc_hd cells, so signoff marks the rows "on the schematic". Every bench that includes the analog top runs both channels, and each figure is the worse of the two. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). In that run the model bench stopped at ss_cold and ff_hot on a bound of its own attenuation fit (a gain of 1.004 against at most 1), so dnl and model_agreement were judged at tt alone there. The bound is now 1.02, and that change has not yet been through a whole sign-off run.

Every figure here holds with VREF driven as the port table gives, through at most 1 kohm with 20 pF to VSS at the pin, as every bench drives it.

| Row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| PG and PGB errors at settled rail levels (function, function_typical) | 0 | 0 at every corner | | function |
| Cycles without exactly one conversion (conversion_errors) | 0 | 0 | | function |
| Flag edges with a rail exactly at its threshold for six cycles (trip_toggles) | at most 1 | 1 | every corner | function |
| PG, HYS, PGB or HYSB edges not within 100 ns of a rising TICK (pg_timing_function, pg_timing_wake) | 0 | 0 | | function, wake |
| Average VDD current, both channels, 32.768 kHz, the logic's kit cells without junction areas or wiring (idd_avg) | at most 0.5 uA | 0.103 uA | tt | current |
| Average VREF current, reported apart (iref_avg) | | 80.7 nA | tt | current |
| Average VIN current, reported apart (irail_avg) | | 40.0 nA | tt | current |
| VDD current with ENB low, within 10% of the one-channel macro (idd_enb_low_tt, _ss_cold, _ff_hot, project rows) | 47.5, 40.7, 61.8 nA | 48.5, 41.2, 69.5 nA, missed, in `signoff/pending` | every corner | current |
| Power-down VDD current, CLK running, the logic's kit cells without junction areas or wiring (idd_pd) | at most 20 nA | 3.16 nA | tt | powerdown |
| Power-down VDD current, fast and hot (idd_pd_hot, stretch) | at most 100 nA | 15.4 nA | ff_hot | powerdown |
| Cycles from EN, or the later of EN and ENB, rising to PG or PGB valid (wake_cycles, pgb_wake_cycles) | at most 8 | 3.5 to 4.5 cycles by EN's phase, the most when EN rises just after a rising CLK edge (4.03 at the wake bench's phases, with EN at a falling CLK edge, in the clean-clone sign-off run of commit 507ebf4) | ss_cold | wake |
| Highest PG or PGB while it must be low (pg_low, pgb_low) | at most 0.15 V | 0.0001 V | ss_cold | wake |
| PG edges after PG is valid, about ENB edges (pg_untouched_by_enb, project row) | 0 | 0 | | wake |
| Trip-point error at codes 0, 32 and 63 (trip_error) | at most 25 mV | 2.0 mV | ff_hot | trip |
| Trip-point error, 10 mismatch samples (trip_error_mismatch) | at most 25 mV | 10.0 mV | tt, sample 10 | trip |
| Trials in which either latch did not resolve (latch_resolution, and over the samples) | 0 | 0 | | trip |
| Hysteresis at codes 0 and 32 (hysteresis, project row) | 14.29 to 23.81 mV | 18.55 to 19.55 mV | ff_hot | trip |
| Shift of either channel's trip point by the other channel (crosstalk, project row) | at most 1 mV | 0.011 mV | ff_hot | crosstalk |
| Comparator offset at the preamp, sigma of 30 samples (offset_sigma) | at most 2 mV | 1.00 mV | tt | offset |
| Decision time, 1 mV at TOP or TOPB about the trip point of code 63 (decision_time) | at most 200 ns | 29.8 ns | ss_cold | decision |
| DEC wrong for exactly +1 or -1 mV, kit capacitors (decision_polarity, project row) | 0 | 0 | | comparator |
| Noise referred to the rail, estimate (noise_rail, stretch) | at most 1 mVrms | 0.88 mVrms | ff_hot | noise |
| Core alone, trip error and code weights (signoff/core.toml) | 25 mV, 3 mV, 0.25 unit | met | | core_transfer |
| DRC and LVS of the core | 0 errors, match | 0 errors, match | | signoff/core.toml |
| Trip-point DNL, model (dnl) and model against transistors (model_agreement) | 0.5 LSB, 5 mV | 0.009 LSB, 0.38 mV at tt | tt | model |
| DNL on the model over ten mismatch samples of both cores (dnl_mismatch, project row) | below 0.5 LSB | 0.022 LSB | tt, sample 10 | weights |
| Controller bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 | | logic |
| Worst setup and hold slack, slow and fast corners, 5% derate (flow_setup, flow_hold) | at least 0 ns | 1.72 ns, 0.10 ns | | flow |
| Violations after detailed routing (flow_routing) | 0 | 0 | | flow |
| Average VDD, VREF, VIN and VINB current at every corner (stretch, no limit) | | 86.8 to 138.9 nA, 73.7 to 89.6 nA, 37.0 to 43.0 nA, 30.9 to 36.3 nA | | current |

The kit cells of the logic (the phase generator's, the StrongARM latch's and the controller's) are simulated from the kit's netlists, which carry no junction areas and no internal wiring, so drawn cells draw more than the idd_avg and idd_pd rows give, most of all in power-down at tt.

The seven planted faults are each caught in the same run: an unequal input pair in the preamp (decision_polarity), CODE3's and CODE4's banks exchanged in the bank table (dnl_mismatch), the preamp input reset switches wired to VSS instead of IRST (crosstalk, 88.8 mV at tt in a hand run), three controller mutations (the vote toggling after two disagreeing decisions, the count kept through power-down, channel B's decision counted in channel A's vote; logic_bench, 196, 16 and 526 failures in hand runs), and TOP routed over the rail bank's bus (core_trip_error_drawn).

The one-channel macro drew 43.2 nA, about 2.4 pJ a conversion, and the figures of this paragraph are from it. The same current bench with the core's schematic (`signoff sim signoff/seventh_rail.toml current --corner tt --schematic`) reads 25.8 nA, 22.2 nA from VREF and 18.2 nA from VIN, so most of the rise comes from the extracted wiring, which every switch driver and both references charge once a conversion. The extraction of `make pex` puts 514 fF on the rail bank's bottom plate (256 fF of it to VSS and 191 fF to the offset bank's) and 513 fF on the offset bank's, against the 55 and 71 fF that the first cut estimated.

The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench adds the kT/C noise of TOP and REFP to the preamplifier's input noise integrated over its measured integration window.

The block benches of the one-channel macro were also run once at the crossings of process, supply, temperature and passives that the ranges allow, outside CI (`make -j3 crossings`), and every row those benches carry was met there, with the extracted core. The results are in `doc/crossings.md`. For the second channel only the phase generator's check has been run at a crossing so far (`signoff sim benches/crossings.toml phase_gen_check --corner ff_high_rc`): the wait before strobe B is 284 ns at ff, 1.98 V, -40 C with high R and C (425 ns at tt), IRST lasts 10 ns, and SELA, IRST and SELB are each apart by 3.2 ns. The other crossings of the two-channel macro are not run yet.

Items that are not met or not built are listed in `signoff/pending`, which CI prints after every run: the three ENB-low current rows, the CI's CPU budget, the drawn comparator and the hardened macro.

## Model

The model (`model/seventh_rail.sv`, module `seventh_rail`) has the macro's pins, with VIN, VINB and VREF as reals, and contains the controller's RTL. After each transfer it computes each channel's plate difference from the charge balance

    dV = (VREF x (w_offset + w_hysteresis x (1 - HYS) + sum of w_i x CODEi) - VIN x w_rail) / C_total

with that channel's own weights, and a decision is high where dV lies below that channel's offset term. Channel B's difference reaches the comparator attenuated by the charge it shares with the preamp's inputs (attenuation_b). The model adds the noise at the comparator's input (an estimate from `.noise`) where a noise level is given, counts the energy of every strobe, and leaves a cycle without a decision where the latch would not resolve in the low half of CLK. The phases follow the phase generator: CLK gated by RUN, the rails sampled as PH1 falls, strobe A as CLK falls, the second slot after DONE when RUNB is high (a wait of at least 200 ns), and TICK after the last DONE. The decision time is the fitted delay of strobe A plus the fitted regeneration time for each factor of e less input than 1 mV, for both strobes (the fit reports strobe B's own delay, about 2 ns shorter at tt, which the model does not use).

Its parameters come from block simulations that each sign-off run makes at the same corner, on both extracted cores (`tools/model_bench.py`, the benches weights and model). Both cores are driven by the same 20 conversions of the core transfer deck in one transient. Each CODE bit's weight and the hysteresis bank's are the step of the plate difference when that one pin toggles, divided by a measured unit (C_total fitted to all 20 conversions). The rail bank's weight comes from two conversions at two rail levels, and the offset bank carries what is left, with the core's own static offset. Each channel's offset term is the shift of the analog top's trip point at code 21 from the model's, found for both channels in one search. The model bench then finds the transistor trip points of both channels in the same trials, each within 6 mV of the model's prediction in four one-conversion trials, so a point outside that span reads 5.6 mV or more: channel A at codes 0, 15, 16, 32 and 63 and channel B at codes 0, 32, 47, 48 and 63, where codes 15, 16, 47 and 48 sit at no fit conversion. It takes the latch's regeneration time from eight single strobes of the comparator on kit capacitors, at 0.03 to 1 mV of either sign at TOP, where the preamp is still linear, and each strobe's delay at 1 mV from the decision times of its own trials with that regeneration time. It then sweeps all 64 codes of both channels through the model by bisection. Fitted parameters are written into `build/` and never committed.

| Corner | w_rail | w_offset | w_hysteresis | w_0 to w_5 | C_total | Offset at TOP | Noise at TOP (estimate) | Energy a conversion | DNL | INL | Model against transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 62.971 | 81.972 | 2.000 | 1.000, 2.000, 4.000, 8.002, 15.994, 32.003 | 232.9 | 0.44 mV | 186 uVrms | 2.50 pJ | 0.009 LSB | 0.006 LSB | 0.63 mV |
| ss_cold | 62.970 | 81.963 | 2.000 | 1.000, 2.000, 4.000, 8.002, 15.995, 32.002 | 229.1 | 0.24 mV | 137 uVrms | 1.93 pJ | 0.007 LSB | 0.005 LSB | 0.38 mV |
| ff_hot | 62.966 | 81.985 | 2.000 | 1.000, 2.000, 4.000, 8.002, 15.993, 32.003 | 237.9 | 0.83 mV | 233 uVrms | 3.35 pJ | 0.010 LSB | 0.007 LSB | 0.87 mV |

Weights are in units of the fitted C_total, from the model bench of `signoff run signoff/seventh_rail.toml` on the extracted core. The energy is drawn from VDD by the analog top in one conversion, the first after RUN rises, with the DEC flop as its load. Note that the kit's MIM model gives a 2 x 2 um unit about 0.24% sigma, so the DNL over the mismatch samples stays below 0.03 LSB (`doc/failures.md`).

`make model CORNER=tt` (or ss_cold, ff_hot) runs the model bench at one corner and leaves `parameters.json`, the 64 trip points (`trip_points.csv`, rising and release, with the transistor points at codes 0, 32 and 63) and the model's plusargs (`model.plusargs`) in `build/model/CORNER/`. The plusargs file sets the fitted parameters of the model in any Icarus run (`vvp IMAGE $(cat build/model/tt/model.plusargs)`).

## Layout of the core

![Core layout](doc/figures/core_layout.png)

The core measures 135.1 x 99.0 um (13,379 um2, from LVS in `signoff run signoff/core.toml`). The picture is generated by `make layout-png` from the layout that `make layout` draws. The array holds 506 MIM units of 2 x 2 um (sky130_fd_pr__cap_mim_m3_1) at a 4 um pitch: 21 rows of 20 active units and a ring of dummies on VSS. TOP units fill the even columns and REFP units the odd ones, so that each column's metal 4 strap carries one net and every unit has the same metal over it. Within the TOP columns, each bank is placed in pairs that are point-symmetric about the centre, so a linear gradient in either axis leaves the ratio (84 + CODE) / 63 unchanged to first order. The one unpaired cell at the centre is split between the 1-unit bank and the rail bank. The bottom plates leave on metal 1 tracks under the plates and metal 2 buses beside the array, and TOP and REFP leave on metal 5. The sampling switches are drawn beside the array, with their select logic in sky130_fd_sc_hd cells that the schematic instantiates too.

The layout script (`layout/core.py`) reads the bank table and the floor plan from the same Python modules as the netlist generator (`tools/banks.py` and `tools/gen_cap_array.py`), so the schematic and the layout cannot disagree on which unit belongs to which bank, and LVS holds them to each other.

The extracted netlist (`make pex`) holds 506 sky130_fd_pr__cap_mim_m3_1 instances, one for each unit with no m= merging, so each unit draws its own mismatch. It carries 1,954 fF of wiring capacitance. A tabulation of that extraction net by net (in the design review of the drawn core) gives TOP 0.68 to 0.73 fF of coupling a unit to the banks' bottom plates, and the bit 5 bank 1.55 fF beyond its share, which alone would move the trip point at code 63 by about 1.5 mV. REFP couples to the same switched plates (1.3 fF to BRAIL, 1.5 fF to BOFF and 2.0 fF to B5 at most), and the comparator sees TOP minus REFP, whose coupling is 0.66 fF a unit for every bank. The ratio therefore holds to first order, which is why the extracted core alone trips within 1 mV of the ideal points (`core_trip_error_drawn`). The balance is a property of this floor plan and not a rule of the layout, so a redrawn core must be checked the same way.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| VIN | analog input | 0 to VDD, monitored 0.8 to 1.4 V | channel A's rail, driven through about 10 kohm |
| VINB | analog input | 0 to VDD, monitored 0.8 to 1.4 V | channel B's rail, driven through about 10 kohm |
| VREF | analog input | 0.6 V | reference, charged once per conversion: 0.6 V, driven through at most 1 kohm with 20 pF to VSS at the pin, as every bench drives it; it must be settled within 1 mV before EN rises |
| CLK | input | 32.768 kHz | conversion clock |
| EN | input | | high runs the monitor, low is power-down for both channels and resets the logic; EN must be low while VDD ramps |
| ENB | input | | high runs channel B while EN is high; low holds channel B's core in its sample state, skips its strobe and holds PGB low |
| CODE0 to CODE5 | input | | channel A's threshold code, applied directly to its bank select gates |
| CODEB0 to CODEB5 | input | | channel B's threshold code, same law |
| PG | output | | channel A's power-good, low in power-down and during wake until it is valid |
| PGB | output | | channel B's power-good, low in power-down, while ENB is low, and after ENB rises until it is valid |

A code change during a strobe can upset one decision, which the vote absorbs. ENB may rise or fall at any time while EN is high, and PG is not disturbed. Channel B's vote counts only decisions made after ENB has passed its two-flop synchroniser, so PGB is valid within 8 cycles of the later of EN and ENB rising. PGB falls as soon as EN or ENB falls, while channel B's core stops only at the next start of the sample phase. ENB must be low while VDD ramps, like EN. Below about 0.45 V of supply, PG is undefined, as any CMOS output is (0.21 V at a supply of 0.37 V, tt, hand run of the power-down bench of the one-channel macro with a 100 us ramp).

## Getting started

On a fresh machine with the tools below, run these two commands from the project root:

    bash .ci/run
    make sim CORNER=ss VDD=1.62 TEMP=-40

The first installs the Python packages into `build/venv`, synthesises the controller, draws the core, runs the tests of the measurement scripts and then both sign-off runs. The second simulates the whole macro at one corner with channel A's rail stepped a few cycles per step across the rising and release thresholds of code 32, and appends its result to `doc/sim_results.md`. Channel B is held off (ENB low) and the core is its schematic, so the sweep is a quick check of channel A, not a sign-off figure. It runs for many minutes and is not part of CI. The results recorded in `doc/sim_results.md` are from the one-channel macro and have not been run again.

The layout has make targets of its own. Each calls signoff's own checks, and the project has no DRC, LVS or extraction of its own.

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/core.gds` |
| `make drc` | `signoff run signoff/core.toml --only drc`: the kit's KLayout deck and Magic's full rules |
| `make lvs` | `signoff run signoff/core.toml --only lvs`: Magic's extraction against the schematic in netgen |
| `make pex` | `signoff extract signoff/core.toml core`: the extracted netlist in `build/extracted/core.spice` |
| `make layout-png` | the picture of the layout in `doc/figures/core_layout.png` |
| `make crossings` | every block bench at the four crossings of `doc/crossings.md` (about 11 CPU minutes, `make -j3` runs three at a time) |

The model, the controller's flow and the datasheet have targets too.

| Command | What it does |
|---|---|
| `make model CORNER=tt` | fits the model at one sign-off corner (tt, ss_cold or ff_hot) and leaves its parameters and trip points in `build/model/CORNER/`, about 2 minutes |
| `make flow` | runs the controller through OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd, slow and fast corners, 5% derate) into `build/flow/`, about 1 minute |
| `make datasheet` | writes `doc/datasheet.md` and its figures from the last `make signoff` and the model at the three corners |

While you work on one bench, run it at one corner and with no mismatch samples:

    . build/venv/bin/activate
    signoff sim signoff/seventh_rail.toml trip --corner tt --samples 0

The same command runs any bench of the sign-off configuration (function, current, powerdown, wake, trip, decision, comparator, offset, noise, weights, model, logic, flow). The other benches are run by hand in the same way, through the configuration that holds them:

| Bench | Command |
|---|---|
| core_transfer, the extracted core alone | `signoff sim signoff/core.toml core_transfer --corner tt` |
| phase_gen_check, the phase generator | `signoff sim benches/crossings.toml phase_gen_check --corner tt --samples 0` |
| controller_check, the controller in kit cells | `signoff sim benches/crossings.toml controller_check --corner tt --samples 0` |

Add `--schematic` to simulate the core's schematic instead of its layout. Every deck leaves the models, the corner and the kit cells to signoff, so none of them names a path of the kit.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK under `$PDK_ROOT` (sky130A, sky130_fd_sc_hd) | device models, kit cells and their layouts |
| yosys 0.69 with read_slang | synthesis of the controller to kit cells |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and OpenSTA | place and route of the controller on sky130hd, and its timing at each corner |
| KLayout 0.30 (the klayout module of the Python that `$PYTHON_EXE` names) | the layout script and its picture |
| Magic and netgen | DRC, LVS and extraction, run by signoff |
| Python 3.11 with numpy, scipy, pytest and matplotlib | measurement scripts and their tests, installed by `make setup` |
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. |

`make check` is the test command. It runs the tests of the project's own scripts with pytest.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the two levels above them. cap_array.sp and array_units.sp are generated by tools/gen_cap_array.py |
| layout/ | the layout script of the core and the script of its picture |
| rtl/, synth/ | the controller and its yosys script |
| model/ | the real-number model of the macro |
| flow/ | the controller's OpenROAD flow configuration, its constraints and the script that times each corner |
| benches/ | ngspice decks: the sign-off benches, the block checks phase_gen_check and controller_check, and the configuration of the crossings; the model's sweep, the logic bench and the reset test in SystemVerilog |
| tools/ | the bank table, the cap_array generator, the netlist writer of the controller, the model fit, the runners of the logic benches and the flow, the datasheet writer and the measurement scripts |
| tests/ | tests of the scripts, their cases and the planted faults |
| signoff/ | the two sign-off configurations (the macro, and the drawn core), the locked limits and the list of open items |
| doc/ | the design review, the design failures, the crossings, the recorded sweeps and the figures |

The netlist writer (tools/netlist_to_spice.py) stands in for yosys's write_spice, which takes the Liberty pin order and drops the kit cells' supply pins.

## CPU time

The table gives the time of each run of `signoff run signoff/seventh_rail.toml` in the clean-clone CI run of commit b50362a on 8 cores, with nothing else running on the machine (`python3 tools/cpu_table.py build/signoff/seventh_rail`). Every run uses one thread, except the flow, which runs OpenROAD on two. The run took 3848 s for its rows and 1022 s for its six faults, and the whole of `.ci/run` 85.5 minutes and 525 CPU minutes. That is far beyond the 30 minutes on 8 cores and 150 CPU minutes that CI aims at: a conversion of the two-channel analog top costs about 3.7 times the one-channel one, and a cycle of the whole macro more (`doc/failures.md`). On a machine of 2 cores the same run would not end within CI's 120 minutes. It is listed in `signoff/pending`.

| Bench | Runs | Seconds a run | Total minutes |
|---|---|---|---|
| comparator | 3 | 7 to 8 | 0.4 |
| crosstalk | 3 | 365 to 412 | 19.2 |
| current | 3 | 1090 to 1236 | 59.0 |
| decision | 1 | 334 | 5.6 |
| flow | 1 | 92 | 1.5 |
| function | 3 | 2389 to 2520 | 122.5 |
| logic | 1 | 0 | 0.0 |
| model | 3 | 1175 to 1220 | 59.8 |
| noise | 3 | 26 to 29 | 1.4 |
| offset | 30 | 9 to 17 | 6.1 |
| powerdown | 2 | 143 to 183 | 5.4 |
| trip | 13 | 317 to 673 | 91.3 |
| wake | 3 | 1877 to 2138 | 100.5 |
| weights | 10 | 97 to 134 | 19.8 |
| all | 79 | | 492.3 |
