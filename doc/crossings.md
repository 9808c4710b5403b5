# Crossings

The sign-off corners move process, supply, temperature and passives together: ss_cold is slow, 1.62 V, -40 C with high R and C, and ff_hot is fast, 1.98 V, 85 C with low R and C. A crossing pulls them apart into a combination that the ranges of the specification still allow (supply 1.62 to 1.98 V, -40 to 85 C). Each block's shortest bench is run once at every crossing, by hand and outside CI, before the corners count as closed.

| Crossing | Process | Supply | Temperature | R and C | What it stresses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | slowest transistors with the largest capacitors, the sign-off corner itself |
| ff_hot_low_supply | ff | 1.62 V | 85 C | typical | fast and leaky transistors with the least supply headroom |
| ff_high_rc | ff | 1.98 V | -40 C | high | the shortest non-overlap of the phases (ff, high supply and cold) against the slowest bank plates |
| ss_low_rc | ss | 1.62 V | -40 C | low | the slowest switches and comparator against the smallest units, where the fixed device capacitance on TOP takes the largest share and the top-plate gain is lowest |

The hot side of the passive crossings is left out, because ff_hot and ff_hot_low_supply already cover it, and cold is where the transistors of these blocks are fastest (ff) or slowest (ss).

## Running a crossing

The crossings are corners of `benches/crossings.toml`, which includes the sign-off configuration and adds the block checks phase_gen_check and controller_check and the core's own bench, core_transfer. It lies outside `signoff/`, so CI never runs it. Never give it to `signoff run`, which would run every bench at all seven corners. Because the sign-off configuration gives the core its layout, every bench that includes the core simulates its extracted netlist, so run `make all` first (it builds the controller netlist and the core's layout). To run every bench of the table below at every crossing, three at a time:

    make -j3 crossings

Each run leaves its log in `build/crossings/BENCH.CROSSING.log`. To run one bench at one crossing:

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 --out build/crossings/BENCH.CROSSING

`--samples 0` leaves out the mismatch rows of the included configuration. The phase generator and controller checks contain no kit resistor or capacitor, so their figures at ss_low_rc repeat those at ss_cold exactly.

The configuration adds project rows that signoff prints with each run: PH1 and PH2 never both up (below 0.1 V), PHC low before PH1 falls, no PH1 glitch and no TICK in a cycle without DONE (below 0.1 V), exactly five TICK edges, and no vote error in the controller check. The DONE delay of the phase generator check is that of the bench's stand-in for the comparator, and is printed for reference only.

## Results

Every figure below is from one run of `make -j3 crossings` on the commit that added this table. The core (cap_array and sample_switches) is its extracted layout, and every other block is its schematic. The comparator bench loads the comparator with kit capacitors, so it involves no core. The lowest BRAIL, BOFF and TOP are the lowest values over every conversion of the bench. A result of met means that every figure is within the rows that its bench carries in sign-off (for core_transfer, the 3 mV and 0.25 unit rows of `signoff/core.toml`, which the crossing configuration does not include, so they were compared by hand).

| Block | Bench | Crossing | Figures | Result |
|---|---|---|---|---|
| core | core_transfer | ss_cold | trip error 0.02 to 0.32 mV at codes 0, 32 and 63, worst weight error 0.005 unit, rail weight 62.97 units, lowest BRAIL -0.095 V, lowest TOP 0.194 V | met |
| core | core_transfer | ff_hot_low_supply | trip error 0.05 to 0.41 mV, worst weight error 0.006 unit, rail weight 62.96 units, lowest BRAIL -0.130 V, lowest TOP 0.204 V | met |
| core | core_transfer | ff_high_rc | trip error 0.19 to 0.43 mV, worst weight error 0.005 unit, rail weight 62.98 units, lowest BRAIL -0.119 V, lowest TOP 0.115 V | met |
| core | core_transfer | ss_low_rc | trip error 0.03 to 0.47 mV, worst weight error 0.007 unit, rail weight 62.95 units, lowest BRAIL -0.076 V, lowest TOP 0.197 V | met |
| comparator | comparator | ss_cold | 0 DEC errors, decision 27.7 and 28.2 ns, 0.37 pJ a decision | met |
| comparator | comparator | ff_hot_low_supply | 0 DEC errors, decision 4.9 and 5.0 ns, 0.47 pJ a decision | met |
| comparator | comparator | ff_high_rc | 0 DEC errors, decision 11.9 and 12.0 ns, 0.57 pJ a decision | met |
| comparator | comparator | ss_low_rc | 0 DEC errors, decision 28.5 and 29.0 ns, 0.37 pJ a decision | met |
| phase_gen | phase_gen_check | ss_cold | non-overlap 7.53 and 7.54 ns, PHC to PH1 1.06 ns, power-down 0.036 nA, PH1 glitch 0.12 mV, overlap 0.31 mV, 5 TICKs, 0.40 pJ a conversion | met |
| phase_gen | phase_gen_check | ff_hot_low_supply | non-overlap 4.91 and 4.92 ns, PHC to PH1 0.51 ns, power-down 0.236 nA, PH1 glitch 0.17 mV, overlap 0.46 mV, 5 TICKs, 0.45 pJ | met |
| phase_gen | phase_gen_check | ff_high_rc | non-overlap 2.72 and 2.73 ns, PHC to PH1 0.32 ns, power-down 0.070 nA, PH1 glitch 0.25 mV, overlap 0.55 mV, 5 TICKs, 0.65 pJ | met |
| phase_gen | phase_gen_check | ss_low_rc | as ss_cold | met |
| controller | controller_check | ss_cold | 0 vote errors, PG 0, 0, 1 and 0 after agree, two disagree, three disagree and release, HYS 1 with PG, power-down 0.88 nA | met |
| controller | controller_check | ff_hot_low_supply | 0 vote errors, PG and HYS as ss_cold, power-down 2.36 nA | met |
| controller | controller_check | ff_high_rc | 0 vote errors, PG and HYS as ss_cold, power-down 1.84 nA | met |
| controller | controller_check | ss_low_rc | as ss_cold | met |
| analog top | trip | ss_cold | trip error 0.75 mV, hysteresis 19.05 mV, 0 unresolved trials, lowest BRAIL -0.096 V, BOFF -0.254 V, TOP 0.220 V | met |
| analog top | trip | ff_hot_low_supply | trip error 2.75 to 4.25 mV, hysteresis 19.05 mV, 0 unresolved trials, lowest BRAIL -0.128 V, BOFF -0.231 V, TOP 0.218 V | met |
| analog top | trip | ff_high_rc | trip error 0.75 to 1.25 mV, hysteresis 19.05 mV, 0 unresolved trials, lowest BRAIL -0.113 V, BOFF -0.275 V, TOP 0.196 V | met |
| analog top | trip | ss_low_rc | trip error 0.75 mV, hysteresis 19.05 mV, 0 unresolved trials, lowest BRAIL -0.074 V, BOFF -0.241 V, TOP 0.228 V | met |

Every bank plate stays above -0.35 V at every crossing, so no junction of the bank switches is forward biased enough to matter. The first cut did not: its rail bank floated while the reference banks fell at the start of the sample phase, and its trip bench read BRAIL at -0.43 V at ff_high_rc, -0.40 V at ss_cold and -0.38 V at ff_hot_low_supply (schematic). The rail bank is now held at VSS by a latch from PH2 until the reference banks have fallen (the design failures list the fix).
