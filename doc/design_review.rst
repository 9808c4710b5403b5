Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirement and the plan. They worked concrete cases through it by hand from the kit's model files and Liberty data and ran no simulation. A second review of the plan added cases C1 and C2. The first cut was then read as a whole at a design review, with a probe of one conversion of the analog top (R11 to R15), and the plan for the layout and the model was reviewed by hand (R16 to R20, and M1 to M3 in the plan). Each finding below names the case that fails, its severity, the fix now in the design and the bench or run that covers it. Where a covering run is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A decision window made by a delay line needs about 420 kit stages at ss_cold for 400 ns, which costs about 23 pJ a conversion (0.42 uA at tt) and 3,300 simulated transistors a cycle.
     - serious
     - No delay line. The sample phase (PH1) starts when the latch reports DONE while CLK is low, so the comparator has the whole low half of CLK. A cycle whose latch never resolves takes no sample and keeps the last decision.
     - Decision bench at ss_cold (``decision_time``). Function bench: the rail is held exactly at the rising threshold for six cycles and the bench counts cycles without exactly one TICK (``conversion_errors``) and PG edges (``trip_toggles``).
   * - R2
     - With EN low and CLK running, twelve flops at 41 fJ and a clocked delay line draw about 27 nA at tt against the 20 nA power-down limit.
     - serious
     - CLK is gated by RUN at the input of phase_gen. Only the two synchroniser flops of the controller run on CLK, the rest on TICK, which stops in power-down.
     - Power-down bench at tt (``idd_pd``) and ff_hot (``idd_pd_hot``, stretch).
   * - R3
     - Kickback of the preamp input pair lands on the floating top plate but not on a driven VREF input. It moves the trip point by 2.2 to 17.3 mV at the rail over the corners.
     - serious
     - The preamp compares TOP with a reference plate REFP of equal capacitance, reset to VREF by a matched switch on PH1 and floating through transfer and strobe.
     - Trip bench at every corner and over ten mismatch samples (``trip_error``, ``trip_error_mismatch``). Offset bench.
   * - R4
     - The hysteresis was never measured on transistors. A hysteresis bank driven with the wrong polarity swaps the rising and release thresholds at code 32 (1.0857 and 1.1048 V), and the function levels of 1.05 and 1.16 V still read 0, 1, 0.
     - serious
     - The trip bench also bisects the release thresholds (HYS high) at codes 0 and 32 and prints ``hysteresis_mv``. The function bench counts an error wherever HYS differs from PG at a settled level.
     - Trip bench (``hysteresis``, 19.05 mV within 4.76 mV). Function bench (``pg_errors``).
   * - R5
     - The planned CPU rate was ten times too high and the trip bench spent two conversions a trial, so the CI run would have cost 124 to 140 CPU minutes against 80.
     - serious
     - The rate is 0.1 s a kit flop and cycle. The trip bench takes one conversion a trial. The offset bench drives TOP and REFP from kit capacitors instead of the switched core. One cycle of each top level is measured first and every bench is costed from it.
     - CPU table in the README, from the CI run.
   * - R6
     - The offset allowance was given twice, once to the input pair and once to the whole comparator. A StrongARM of 1 x 0.5 um devices behind a preamp gain of 5 adds enough to reach 2.3 mV against the 2 mV limit.
     - minor
     - The input pair is sized for 1.2 mV and the latch and loads for 0.9 mV at TOP, 1.5 mV in all. The pair is drawn 20 x 1 um (20 um2) per device.
     - Offset bench over 30 mismatch samples (``offset_sigma``). The split was measured by hand with the offset bench at tt, shifting the threshold of one device at a time by 10 mV and weighting each sensitivity with the kit's mismatch coefficient: the pair accounts for 1.07 mV sigma at TOP and the latch and its loads for 0.26 mV. That run is not part of CI.
   * - R7
     - A reference that rises with a 100 us time constant from EN reads trip points of 0.59 to 0.83 V at edges 3 to 5 at code 32, and PG rises on a rail of 1.00 V.
     - minor
     - VREF must be settled within 1 mV before EN rises. This is a port rule of the datasheet.
     - Wake bench, with VREF settled from the start and VDD ramped with EN low. EN rises 5 ns before a CLK edge, at the edge and half a cycle later with the rail 95 mV above the threshold of code 32, and at the edge with the rail 105 mV below it (``wake_cycles``, ``pg_low``).
   * - R8
     - Kit flop leakage at ff_hot nears the 100 nA stretch row, with 12 flops and their gates giving 95 to 140 nA.
     - minor
     - The code register is dropped, because a code change during a strobe upsets at most one decision, which the vote absorbs. A header on the logic other than the synchroniser, driven by EN, is the remedy if the row is still missed.
     - Power-down bench at ff_hot (``idd_pd_hot``, stretch).
   * - R9
     - A second channel on alternate cycles takes its third decision at the ninth edge when EN rises inside the setup window of the first.
     - minor
     - The later second channel keeps its own top plate and decides in the same cycle, with two strobes in the low half of CLK.
     - Wake bench of that later work. Not built.
   * - R10
     - The controller switched at the sampling instant. Twelve flops draw about 0.15 pC while PH1 opens, and a shared return of 3 ohm uses the last 4.8 mV of the trip budget.
     - minor
     - The vote counter, PG and HYS run on TICK, the rising edge of PH1, when the reference banks sit at VSS and TOP has 15 us to settle. Only the synchroniser runs on CLK.
     - Function bench at every corner, which runs the controller in kit cells on the same supply as the core. The threshold sweep of ``make sim`` at tt, with the controller, brackets the rising threshold of code 32 between 1.1028 and 1.1048 V, and the trip bench, without it, reads 1.1030 V (both on the schematic).
   * - C1
     - The trip, decision and DNL rows run on the schematic array, so a layout that adds 9 fF (1 Cu) between TOP and the rail bank's wiring moves the 1.4 V trip point by 22 mV without any schematic row noticing.
     - serious
     - The core is drawn and extracted, and the sign-off configuration gives it its layout, so the trip, mismatch, decision, function, current, power-down, wake and noise benches all simulate the extracted core with the comparator as schematic. The core alone is held within 3 mV of the ideal trip points by a row of its own.
     - ``core_trip_error_drawn`` and ``code_weights`` in ``signoff/core.toml``; ``trip_error``, ``trip_error_mismatch`` and ``decision_time`` on the extracted core. ``dnl`` and ``model_agreement`` from the model bench, whose weights come from the extracted core at each corner.
   * - C2
     - Swapping CODE3 and CODE4 between the select gates and the 8-unit and 16-unit banks moves code 8 by 76 mV. Codes 0, 32 and 63 set CODE0 to CODE4 all equal, so the transistor benches cannot see any swap among them.
     - serious
     - The model takes its six code weights from the extracted core, from the step of TOP minus REFP when one CODE pin toggles, divided by a unit measured as the fitted C_total, never from the bank capacitances. The DNL row then sees a swap.
     - ``dnl`` at every corner (model bench) and ``dnl_mismatch`` over ten samples (weights bench). The planted fault ``swapped_bit_banks`` (CODE3 and CODE4 banks exchanged in the bank table, netlist and layout regenerated) reads 16.0 LSB of DNL in every sample of ``signoff run signoff/seventh_rail.toml``, against 0.029 LSB at most without it.
   * - R11
     - Six decks named the kit by one machine's absolute path, so a hand run failed on any machine whose kit lay elsewhere.
     - serious
     - No deck carries a ``.lib`` or a kit ``.include``. signoff supplies the models, corner, temperature and cells, and every hand bench runs through ``signoff sim``: the core's bench through ``signoff/core.toml``, the block checks through ``benches/crossings.toml``.
     - Every bench of both configurations in the CI run, on a fresh clone. The commands of the hand benches are in the README.
   * - R12
     - The decision row was taken on the comparator loaded by kit capacitors, while the specification sets the decision time on the extracted top plate.
     - serious
     - The bench named decision drives the analog top with the extracted core, bisects its own trip point at code 63, measures the gain from the rail to TOP minus REFP, and applies +1 and -1 mV at TOP through the rail.
     - ``decision_time`` at ss_cold on the extracted core.
   * - R13
     - No bench checked when PG and HYS change, so a PG edge half a cycle early passed every row.
     - serious
     - The function and wake measurements count PG and HYS edges while EN is high that do not follow a rising TICK within 100 ns.
     - ``pg_timing_function`` and ``pg_timing_wake`` at every corner.
   * - R14
     - The trip bench read DEC 5 us after the strobe without checking that the latch had resolved.
     - serious
     - The trip bench counts trials in which DONE was not low before the strobe or not high when DEC is read.
     - ``latch_resolution`` at every corner and ``latch_resolution_mismatch`` over ten samples.
   * - R15
     - At the start of the sample phase the reference banks fall in about 0.1 ns, TOP dips, and the rail bank, floating in the non-overlap, follows it. In the trip bench of the first cut (schematic) BRAIL reached -0.43 V at the crossing ff, 1.98 V, -40 C with high R and C, below the -0.35 V at which the switching order had to change.
     - minor
     - The rail bank is held at VSS by a latch that PH2 sets and a delayed PH1 clears, and the rail gate opens only once the hold is off (``sample_switches``).
     - The trip bench prints the lowest BRAIL, BOFF and TOP, at every corner and at each crossing (``doc/crossings.md``).
   * - R17
     - A decision bench centred on its own trip point cannot judge polarity, and one centred on the ideal point fails a good design at ff_hot, code 63.
     - serious
     - ``decision_time`` is taken on the extracted core about the deck's own trip point. ``decision_polarity`` and its planted fault (an unequal input pair) stay on the comparator bench, with kit capacitors and exactly +1 and -1 mV at TOP.
     - ``decision_time`` at ss_cold; ``decision_polarity`` at every corner and the planted fault ``unequal_input_pair``.
   * - R16
     - A model bench that bisects the transistor trip points in every run breaks the CPU budget: three corners, ten samples and a fault's reruns of a full bisection make 16 runs and about 22 CPU minutes.
     - serious
     - Two benches. The weights bench measures the core's weights (one transient of 20 conversions of the extracted core) and sweeps the model, for the mismatch row and the model fault. The bench named model adds the offset term and the transistor trip points at codes 0, 32 and 63 at the three corners only, each bisected over 8 mV either side of the model's prediction in six one-conversion trials.
     - CPU table of the README, from ``signoff run signoff/seventh_rail.toml``: the weights bench takes 23 to 28 s a run (10 runs, 4.2 minutes), the model bench 106 to 120 s a run (3 runs, 5.6 minutes).
   * - R18
     - The model cannot see the kickback residue of the analog top or REFP's coupling to the switched bottom plates, which together put the model against the transistors near 5.2 mV at ff_hot.
     - serious
     - Each weight is a step of TOP minus REFP, so REFP's coupling is in it. The comparator's offset term is taken on the analog top with the extracted core at code 21, a code that the agreement row does not use, and applied at TOP for every code.
     - ``model_agreement`` at every corner: 0.63 mV at tt, 0.38 mV at ss_cold and 0.87 mV at ff_hot (code 63), with offset terms of 0.44, 0.24 and 0.83 mV at TOP.
   * - R19
     - A swap planted in the schematic alone cannot move a figure taken from the extracted layout.
     - serious
     - The bank table lives in one module (``tools/banks.py``). The cap_array generator and the layout script both read it and the floor plan, so the schematic and the layout cannot disagree on which unit belongs to which bank, and LVS holds them to each other. The model fault is planted in that table, and its build step regenerates the netlist and the layout.
     - LVS of the core in ``signoff/core.toml``. The fault ``swapped_bit_banks``, caught by ``dnl_mismatch`` through the weights measured on the regenerated layout.
   * - R20
     - The suggested layout fault, one met4 crossing of a BRAIL strap, adds 0.1 to 0.2 fF and fails nothing, and the core bench probed inner nets that a layout fault cannot reach.
     - serious
     - The planted layout fault brings TOP down on metal 3 over the BRAIL bus, which adds 3.15 fF from TOP to BRAIL and 1.37 fF to BOFF in the extraction of the patched layout. Every inner net that a bench probes (BRAIL, BOFF, BHYS, B0 to B5) is labelled in the core's top cell.
     - The fault ``top_over_rail_bus`` fails ``core_trip_error_drawn`` in ``signoff/core.toml``.

The first review also checked the controller's sequences by hand and found them sound: the wake count, short EN pulses and random logic state at power-up with EN low. They are now run in Icarus by a self-checking bench around the real-number model (wake at five phases of CLK, power-down, the vote in both directions, the hysteresis, EN falling inside a conversion, a code change and a slow rail ramp) and by a reset test that drives every input unknown and then EN low. ``signoff run signoff/seventh_rail.toml`` reads 0 failures (``logic_bench``) and 0 unknown outputs (``logic_reset``), and the planted fault ``logic_two_votes`` (PG toggles after two disagreeing decisions) gave 32 failures in the one-channel controller and gives 196 in the two-channel one. The bench also found a fault in the model itself, which is recorded in ``doc/failures.md``. The controller goes through the stock OpenROAD flow on sky130hd with 1.72 ns of setup and 0.10 ns of hold slack (two-channel controller; 1.76 and 0.17 ns before) at the worst of the slow and fast corners with a 5% derate, and no violation after detailed routing (``flow_setup``, ``flow_hold``, ``flow_routing``).

Review of the model, the logic and the drawn core
-------------------------------------------------

The signed-off one-channel macro was read again by two reviewers, one on the model, the controller's benches, the flow and the datasheet, and one on the layout and its extraction. The rows R24, R25, R28 and L1 to L6 belong to the drawn and hardened macro and are not built yet. They stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The logic bench never dropped EN in the middle of a vote. A controller that keeps its disagree count through power-down read 0 failures.
     - serious
     - The logic bench checks PG, PGB, HYS, HYSB and RUNB 1 ns after every TICK against a reference of the vote written in the bench from the decisions and the enables, independent of the RTL. It drops EN, and ENB for channel B, after one and after two disagreeing decisions with the flag low and high.
     - ``logic_bench``: 0 failures. The planted fault ``logic_keeps_count`` (the count not cleared by EN) fails it.
   * - R22
     - ``model_agreement`` was judged only at codes where the fit is anchored.
     - serious
     - The model bench also compares the model with the transistors at codes 15, 16, 47 and 48, which no fit conversion sits at.
     - ``model_agreement`` at every corner, both channels.
   * - R23
     - The noise bench referred TOP's noise to the rail with a typed gain of 0.288, and the model's latch terms were typed.
     - minor
     - The noise bench measures the gain from each rail to its plates and to the preamp's inputs in the same run. The model bench takes the latch's regeneration time from single strobes of the comparator at 0.03 to 1 mV, and the decision delay of each strobe from the decision times of its own trials.
     - ``noise_rail`` at every corner; the model bench.
   * - R26
     - Resetting the preamp inputs draws channel A's charge from VREF just before strobe B, which would move channel B's trip point by about 2.8 mV at code 63 if strobe B followed within 10 ns.
     - serious
     - Strobe B waits for a starved delay after IRST ends. The phase generator's check reads 425 ns at tt and 284 ns at ff, 1.98 V, -40 C with high R and C (``signoff sim benches/crossings.toml phase_gen_check``).
     - ``crosstalk`` at every corner, with VREF through 1 kohm and 20 pF. The planted fault ``preamp_reset_unwired`` (the reset switches' gates on VSS) reads 88.8 mV at tt.
   * - R27
     - Channel B's counter could count stale decisions from before ENB rose, so one upset decision after ENB rose could raise PGB.
     - serious
     - Channel B's vote is cleared while EN or ENB is low and at every TICK while RUNB is low.
     - ``logic_bench``: ENB rising with a stale DECB of 1 and one upset decision after it. Wake bench: ``pgb_wake_cycles``.
   * - R29
     - ENB falling asynchronously could stop core B in the middle of its transfer.
     - minor
     - RUNB falls only at a rising TICK, when both cores are in their sample state. PGB still falls at once with ENB.
     - ``logic_bench`` (RUNB against every TICK, ENB falling in five phases of CLK). Wake bench: ENB falling between the two strobes and in the middle of the transfer, with ``pg_untouched_by_enb`` and ``pg_timing_wake``.
   * - R30
     - Without RUNB in the phase generator, a disabled channel still costs its strobe.
     - minor
     - The phase generator opens the second slot only while RUNB is high, and holds core B in its sample state while RUNB is low.
     - ``idd_enb_low_tt``, ``idd_enb_low_ss_cold`` and ``idd_enb_low_ff_hot``.
   * - R31
     - The two-channel VDD budget was low.
     - minor
     - Budget corrected in the plan.
     - ``idd_avg``: 0.114 uA at tt with both channels running (current bench at tt).
   * - R32
     - The CPU budget of the two-channel benches was not supported.
     - minor
     - Multi-copy decks are split into one copy a deck (the wake bench runs its four cases one after another on one macro). Each analog-top trial stops at TICK and starts its transfer with RUN, the trip bench searches all but one threshold near a predicted point, and every deck runs with ngspice's device bypass.
     - CPU table in the README: 492 CPU minutes for the rows of the macro. The whole CI run is not within 150 CPU minutes, and the item stands in ``signoff/pending``.
   * - R33
     - VREF through 10 kohm with no pin capacitor is dragged below VSS by both cores at each transfer.
     - minor
     - Port tables require at most 1 kohm with 20 pF at the pin.
     - Every bench's VREF source.
