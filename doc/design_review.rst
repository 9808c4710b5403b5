Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirement and the plan. They worked concrete cases through it by hand from the kit's model files and Liberty data and ran no simulation. A second review of the plan added cases C1 and C2. Each finding below names the case that fails, its severity, the fix now in the design and the bench or run that covers it. Where a covering run is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - The trip, mismatch, decision and model-parameter benches must instantiate the extracted core with the comparator as schematic. Until the core is drawn, those rows are marked in ``signoff/pending`` as not yet extracted.
     - Not built. Listed in ``signoff/pending`` (``layout``).
   * - C2
     - Swapping CODE3 and CODE4 between the select gates and the 8-unit and 16-unit banks moves code 8 by 76 mV. Codes 0, 32 and 63 set CODE0 to CODE4 all equal, so the transistor benches cannot see any swap among them.
     - serious
     - The model must take its six code weights from the core, by toggling each CODE pin and measuring the step on TOP, not from the bank capacitances. The DNL row then sees a swap.
     - Not built. Listed in ``signoff/pending`` (``model``).
