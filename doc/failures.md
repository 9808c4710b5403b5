# Design failures

Each entry is a failure met while designing the macro, with its cause and its fix. Figures are from the schematic netlists unless an entry says otherwise.

## Core

**Rail gate too resistive at ss_cold.** A standard-threshold transmission gate reached about 3 Mohm near a 0.8 V rail at ss, 1.62 V, -40 C. The rail gate now uses nfet_01v8_lvt and pfet_01v8_lvt devices, 34 kohm at worst.

**Power-down leakage of the switch logic.** Minimum-length pfet_01v8 devices leaked 3.7 nA each at ff_hot, 33 nA for the core. Every logic pfet of the core is now pfet_01v8_hvt, which gives 0.4 to 0.5 nA.

**Reset and rail settling at ss_cold.** With 0.42 um switches the top-plate reset took 0.62 us and the rail bank 0.53 us. Both switches are now 0.84 um wide and settle to 0.1 mV within 0.25 us.

**Trip points 15 mV low on the analog top.** The first trip bench of the whole analog top read the rising thresholds 14 to 16 mV low at tt, while the core alone was within 0.1 mV. The preamp kicks TOP and REFP alike when the strobe starts, but TOP reached its bank bottom plates through minimum switches, so for the first nanoseconds TOP was softer than REFP, whose plates sit on VSS. The bank switches now scale at 0.1 um a unit (8.2 um for the offset bank, 6.3 um for the rail bank to VSS), and the same bench reads 1.75 to 2.25 mV at tt.

**Rail bank plate below VSS at the start of the sample phase.** In the trip bench of the schematic analog top, BRAIL fell to -0.43 V at ff, 1.98 V, -40 C with high R and C, -0.40 V at ss_cold and -0.39 V at tt, against the -0.35 V at which the switching order had to change. When DONE starts the sample phase the reference banks fall 0.6 V in about 0.1 ns through their wide pull-downs. The 0.84 um top-plate reset cannot hold TOP that fast, and the rail bank, released by PH2 and not yet on its rail gate, floated and followed TOP down. A fixed delay chain that kept the bank grounded past the edge of PH1 was tried first and failed at ss_cold, where the non-overlap is longer than the chain. The rail bank is now held at VSS by a latch that PH2 sets and a delayed PH1 clears, and the rail gate opens only once the hold is off. The latch is set by PH2 itself, because a set through the phase buffers left the rail bank floating while the reference banks rose, which lifted BRAIL to 1.99 V. In the crossing runs (`make -j3 crossings`, extracted core) BRAIL stays above -0.13 V and the offset bank's plate above -0.28 V.

**Bench fault in the core check.** The first core bench saved no v(VDD), so the code sources read a zero supply and every code bit was driven low, which showed as a 305 mV trip error. The bench saves the supply now.

**Crowbar current in the power-down bench.** The first power-down bench started from a DC operating point at the full supply, which put the comparator's SR latch at its metastable point (both sides at 0.77 V) and read 10.6 uA at tt. Nothing in power-down disturbs that latch, so the transient kept it there. The bench now ramps VDD from 0 V with EN low, as the macro is powered in use, and reads 1.4 nA.

## Core layout

**Off-grid pin tap.** A tap on a kit-cell pin at x = 0.2625 um put the contact and via vertices off the 5 nm grid. KLayout reported off-grid errors and Magic read the via as narrower than 0.26 um. The tap is now on the grid.

**met1 spacing on the bottom-plate tracks.** The first layout gave 253 errors in KLayout and 898 in Magic, because via landing pads 0.34 um tall on 0.26 um tracks at a 0.4 um pitch left 0.10 um between tracks. The pads are now 0.32 x 0.26 um along the tracks and 0.26 x 0.32 um along the risers.

**Contacts too near the end of the n-tap strip.** li.5 and licon.7 failed because the contacts started 0.06 um from the end of the tap. The strip was redrawn with 0.12 um of tap and 0.08 um of li beyond each contact.

**Latch-up rule.** Magic's LU.2 failed because the offset-bank nfets lay more than 15 um from any substrate tap, when only the kit-cell rows had taps. A substrate tap strip now runs beside the column of switch nfets, tied to every VGND rail.

**Contact off the li strip.** ct.4 failed where the mcon of the n-tap sat past the end of its li strip. The strip was lengthened.

**No room for the hold latch in one row.** The six kit cells of the rail bank's hold latch need 10.1 um with their taps, and the cell column of a slice has 8.4 um. They are split between the rail and offset slices and joined by three metal 2 risers.

**nor2_1 output too near its B input.** Taken on its upper leg, the output pad of nor2_1 came 0.12 um from the B input pad against 0.14 um of met1 spacing. The output is tapped on its lower leg.

## Comparator

**Latch held metastable by the integrator.** In the comparator benches, with time steps of 2 to 50 ns through the strobe, the gear method damped the latch's regeneration and left LA and LB at 0.75 V, and the trapezoidal rule rang instead. The comparator benches force steps of 0.2 ns or less through each strobe with a 1 mV pulse train on a separate 1 Mohm resistor. In the analog top the CLK and phase edges keep the steps short enough, and the latch resolved within 10 ns in every trial that was inspected.

**Decision energy 0.64 pJ.** The first latch had a 4/1 um input pair and 2 um cross-coupled pfets. With a 2/1 um pair, 1/0.3 um cross-coupled devices and a 2 um tail the comparator takes 0.50 pJ a decision at tt.

**Idle current of 0.9 to 1.4 nA.** pfet_01v8 at l = 0.15 um leaks heavily when off. Every pfet of the comparator that is off at rest now has l = 0.25 um or more.

**DONE before DEC.** DONE was first a NAND of the two buffered latch sides, and rose 0.24 ns before DEC settled at ss_cold. DONE now waits until DEC agrees with the winning side.

**Noise estimate five times kT/C.** The noise bench first drove the plate capacitors through the bench's source resistance, whose wideband noise reached TOP through the wire load. The bottom plates are driven directly in the noise bench.

## Phase generator

**Latches flipped by the solver.** With ngspice's default charge tolerance the phase latch flipped with no cause and PH1 rose 12 ns before DONE. A 5 ns largest step did not help. The phase generator benches run with method=gear, trtol=1 and chgtol=1e-16, checked against a run with a 0.25 ns largest step.

**Model error on a long hvt device.** A single pfet_01v8_hvt of l = 8 um hits a negative parameter in the kit's model bin at ss. The non-overlap delay uses two l = 3 um devices in series.

**Power-down leakage.** Standard pfets at l = 0.15 um put the phase generator at 87 nA at ff_hot with RUN low. All its pfets are hvt now, 0.36 nA.

**Non-overlap too short at ff.** One starved pull-up gave 1.45 to 1.8 ns of non-overlap at ff. Two in series give 3.0 ns at ff_hot and 2.7 ns at ff, 1.98 V, -40 C.

## Controller

**Vote counter stuck with a looser tolerance.** The wake bench was first run with reltol = 1e-3 to save time. At ff_hot the kit flops of the vote counter then missed TICK edges: the count stopped at 1 and PG never rose on a rail 95 mV above the threshold. With reltol = 1e-4, as in every other bench, the same deck counts three decisions and raises PG. Every bench keeps reltol = 1e-4.

**Flag toggled on a falling TICK.** After the wake bench was cut to four macros, its ff_hot run raised PG at a CLK rising edge, where TICK falls, one decision early, and a single-macro copy of the same deck never raised PG at all. Both are errors of the integration, not of the logic: with the truncation tolerance tightened (trtol = 1) the same decks raise PG at the third TICK, and so does a run with chgtol = 1e-16. The benches that run the controller (function, current, power-down, wake and make sim) set trtol = 1, which costs about 1.4 times the CPU time.

**Yosys does not expand $PDK_ROOT.** The synthesis script names the Liberty file through $PDK_ROOT, so the Makefile substitutes it with sed before yosys reads the script.

**An open output with no direction.** The unused LO pin of conb_1 had no direction in yosys's JSON. The SPICE writer takes pin directions from the kit's cell definitions and names open outputs.

## Model

**PH1 left low through power-down.** The model's sample phase started 2 ns after the gated clock rose and did not look at RUN again after that delay. With EN falling within those 2 ns, TICK (PH1) stayed low through the whole power-down, where the phase generator holds PH1 high. At the next wake the first gated clock edge then took no sample, the first decision used the rail sampled before power-down, and PG rose at the fourth decision instead of the third. The logic bench caught it (5 failures, EN low 1 ns after CLK rose). The model now samples only if RUN is still high after the delay, and the bench counts no failure.

**Two mismatch figures for one MIM unit.** The DNL budget assumed about 1.4% sigma for a 2 x 2 um MIM unit, the figure of the kit's libs.tech/ngspice models. signoff simulates the sky130A combined models, whose MIM model scales the area by 0.47% over the square root of the area in um2 (sw_mm_cmim = 4.7e-3), about 0.22 to 0.24% for one unit. Over the ten mismatch samples of the weights bench in `signoff run signoff/seventh_rail.toml` the 1-unit bank's weight spread by 0.19% and the 2-unit bank's by 0.15% (sigma), as that model predicts, so the DNL over mismatch is far smaller than the budget and the trip error over mismatch comes mostly from the comparator. With the larger figure, by hand: the step at the carry from code 31 to 32 has a sigma of 1.4% x sqrt(63) = 0.11 LSB, 0.33 LSB at 3 sigma against the 0.5 LSB limit, and the ratio (84 + CODE) / 63 at code 63 has a sigma of 1.4% x sqrt(1/147 + 1/63) = 0.21%, 2.95 mV at 1.4 V, which with the comparator's 1 mV sigma at TOP (3.7 mV at the rail) gives about 14 mV at 3 sigma against the 25 mV limit. Both rows would still hold, with less margin.

## Second channel

**Channel A's decision not written.** The first latch gate of channel A was DONE with PH1 low and SELB low. With channel B on, the second slot opens as soon as DONE rises, which drops PHC and so DONE again, and the gate stayed open for 1.1 ns. In a probe of one conversion at tt (code 32, rail 1.11 V) DECA stayed low while TOP was 1.48 mV below REFP. The strongarm's SR latch holds channel A's decision until strobe B resolves, so WRITEA now stays open from DONE through the gap until SELB rises, or until PH1 rises when channel B is off.

**Slower detector, more energy.** The end of the 200 ns wait is detected by an inverter on a node that a starved pull-up charges over about 400 ns. Lengthening that inverter's channels from 1 to 4 um to cut its crowbar current raised the phase generator's energy in its check at tt from 2.11 to 2.64 pJ a conversion and stretched the wait from 425 to 483 ns, because the weaker inverter switched later on the slow edge and the feedback pfet that snaps the node high turned on later. The inverter is back at 1 um. The second slot's share of the phase generator's energy is still large and is not reduced yet.

**VDD current with channel B off.** The first two-channel macro drew 48.4 nA at tt with ENB low, against 47.5 nA (10% above the one-channel macro's 43.2 nA), in the current bench of `signoff sim signoff/seventh_rail.toml current --corner tt`. The two flops of channel B's synchroniser run on CLK and the three of its vote on TICK whatever ENB is, about 0.75 nA each. A second attempt gated the clocks of those five flops with latch-based clock gates enabled by EN and ENB, and read 47.44 nA at tt with the same bench (about 46.8 nA over whole cycles with ENB low, because the bench's window ends half a cycle after ENB rises), with the logic bench, the reset test, the controller check and the flow all clean. That controller is not in the design yet. In its first wake runs at ff_hot PG rose one decision early, which was later traced to long solver steps through the second slot (entry below) and struck the controller without the gates as well, and it has not been run again with the finer steps. The rows idd_enb_low_tt, idd_enb_low_ss_cold and idd_enb_low_ff_hot stand in `signoff/pending` where they are missed.

**Simulation cost of the second channel.** The plan costed a conversion of the two-channel analog top at 1.9 times the one-channel one. One conversion of each, run side by side at tt with the same options, took 21.6 and 5.9 s of CPU (7097 and 3360 Newton iterations): 3.7 times, because the second strobe and its selector sequence nearly double the time points and the second extracted core and the added logic more than double the work of each iteration. A cycle of the whole macro with both channels costs more again, because the controller's kit cells and trtol = 1 add to it, and the first two-channel function bench did not finish its 28 cycles at tt within signoff's 30 minutes. Every deck now runs with ngspice's device bypass (`bypass=1` in the sign-off options), which cut a conversion of the two-channel analog top from 34.2 to 20.8 s of CPU while TOP minus REFP at the strobe moved by 1.4 uV on channel A and 0.6 uV on channel B. The macro benches run with a longer time limit.

**Parameter changes that re-read the netlist.** The first crosstalk deck changed the codes and rails with `alterparam`, which needs `reset`. Each reset expands the netlist again, which takes about 14 s of CPU with two extracted cores. The decks now `alter` the sources themselves.

**Stopping a trial too early.** To save the sample phase, the first short trials stopped when WRITEB rose. The last saved point then came before that crossing, and WRITEB read 0.68 V at the stop, so the bench counted resolved trials as unresolved. The trials stop at TICK, after both decisions are latched.

**Uninitialised threshold table.** `vector(5)` in ngspice's control language counts 0 to 4, so the first trip deck with a threshold table searched HYS values of 1 and 2 for the rising thresholds at codes 0 and 63. The table is cleared with `vector(5) * 0`.

**Sample phase without DONE.** The first second slot made PH1's low detector wait for PH1B as well, through an extra nfet on ph1_low. Through the second slot ph1_low is held high only by its starved pull-up, for up to 1 us at ss_cold. In a trip trial at ss_cold (code 32, both rails 8 mV below the threshold) PH2 fell and PH1 rose about 750 ns after IRST, as the wait ended, with no DONE from strobe B, so channel B was never decided and the bench counted an unresolved trial. The same trial ran correctly with trtol = 1 or with chgtol = 1e-16, so the simulator's step control had a part in it, but no bench may rely on that. The PH1 detector now watches PH1 alone, and keepers hold both detectors once the other phase has followed. That alone did not cure it: the first clean-clone run of the sign-off showed the same trial unresolved and channel A's trip point at code 32 8.5 mV low. The cure is the next entry.

**Long solver steps through the second slot.** Through the second slot nothing moves for up to 1 us after strobe A but slow delay nodes, and ngspice lengthens its steps there to 100 ns and more. In the wake bench at ff_hot, PG then rose 154 ns before the third TICK, with TICK and CLK low, after one step of 164 ns: a kit flip-flop of the controller changed state with no clock edge. The trip trial of the entry above is the same failure in the phase generator. Every bench that runs the phase generator now includes `benches/fine_steps.sp`, a source on a resistor of its own that places a time point every 25 ns for 1.25 us after each falling CLK edge. With it, the trip trial at ss_cold and the first wake case at ff_hot run correctly, each in a hand run of one case.

**Regeneration time fitted from too narrow a spread.** The model bench first fitted the latch's regeneration time to the decision times of its own bisection trials. Those strobes sit at a few levels near each threshold, and the timing of DONE in the analog top scatters by 0.2 to 0.6 ns rms, so at tt the fit gave 0.225 ns with 0.176 ns of residual, and in the clean-clone sign-off at ff_hot it gave -0.058 ns, which the bench refused, leaving dnl and model_agreement without a value. The regeneration time now comes from eight single strobes of the comparator on kit capacitors at 0.03, 0.1, 0.3 and 1 mV of both signs, with steps of 0.1 ns or less through the strobe. Run alone on the model bench's own netlists, that deck gives 0.221 ns at tt (0.027 ns rms residual) and 0.95 ns at ss_cold (0.27 ns, the two signs regenerating unequally there). The trials still give each strobe's delay. `signoff sim signoff/seventh_rail.toml model --corner ff_hot` then read 0.098 ns (0.008 ns residual) and trip_model_error 0.379 mV.

**Strobe B missing at ff_high_rc (open).** The trip bench at the crossing ff_high_rc (ff, 1.98 V, -40 C, high R and C), run as `signoff sim benches/crossings.toml trip --corner ff_high_rc --samples 0` on the commit that took the regeneration time from single strobes, had one trial in which DONE did not rise in both slots: code 32 with both rails at 1.08876 V, where WRITEB never rose (0.5 mV at most). The bisection of code 32 then ended 16.5 mV low on both channels, and the release search at code 32 left a hysteresis of 3.05 mV. The same bench at ss_cold, ff_hot_low_supply and ss_low_rc resolved all 18 trials (trip error at most 3 mV, hysteresis 18.55 to 19.55 mV), and phase_gen_check at ff_high_rc read 2.9 and 3.39 ns of non-overlap. The cause in the second slot has not been found yet, so the crossing stands open in `signoff/pending`. The sign-off corners are not affected by this run, but the crossing is in the specification's range.

**CPU time under a full machine.** The CPU table of the README was read with eight runs at once. Seven copies of a 4.2-cycle deck of the whole macro run together with two other simulations took 98 to 129 s of CPU each, against 78 s for one copy alone, and `signoff sim signoff/seventh_rail.toml model --corner ff_hot -j 1` took 13 minutes with three or four other runs on the machine, against 1409 s in the clean-clone CI run. Part of the 603 CPU minutes is therefore contention, but even uncontended the two-channel sign-off needs roughly 300 CPU minutes, beyond the 150 that CI aims at and beyond 120 minutes on two cores. Removing trtol = 1 from the macro decks would save about 1.4 times on those decks (a 6.5-cycle function probe at tt took 127 s of analysis against 178 s), but trtol = 1 cured a real flag error, so it stays. The item stays open in `signoff/pending`.
