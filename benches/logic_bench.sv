// Controller bench around the model
`timescale 1ns / 1ps

module logic_bench;

    localparam real    PERIOD    = 30517.578125;  // ns, 32.768 kHz
    localparam real    HALF      = PERIOD / 2.0;
    localparam real    REFERENCE = 0.6;
    localparam real    LSB       = REFERENCE / 63.0;
    localparam real    RAMP_STEP = 1000.0;        // ns between updates of a ramped rail
    localparam integer CHANNEL_A = 0;
    localparam integer CHANNEL_B = 1;

    real        rail = 0.9;
    real        rail_b = 0.9;
    real        reference = REFERENCE;
    logic       clock = 1'b0;
    logic       enable;
    logic       enable_b;
    logic [5:0] code = 6'd32;
    logic [5:0] code_b = 6'd32;
    wire        power_good;
    wire        power_good_b;

    integer  failures = 0;
    integer  decisions = 0;          // since EN last rose
    integer  decisions_total = 0;
    integer  decisions_b = 0;        // channel B's, since EN or ENB last rose
    integer  decisions_b_total = 0;
    integer  decisions_b_seen = 0;   // the model's count at the last TICK
    integer  rise_decision = 0;      // decisions_total at the last PG rise
    integer  fall_decision = 0;
    integer  rises = 0;
    integer  falls = 0;
    integer  rises_b = 0;
    integer  falls_b = 0;
    integer  clock_edges = 0;        // rising CLK edges since EN or ENB last rose
    realtime decision_time = -1.0;
    realtime clock_rise_time = 0.0;
    realtime tick_rise_time = -1.0;
    realtime enable_rise_time = 0.0;
    realtime enable_fall_time = 0.0;
    realtime enable_b_rise_time = 0.0;
    realtime enable_b_fall_time = 0.0;
    event    decided;
    event    decided_b;

    // reference vote, one entry a channel
    integer  reference_count [2] = '{0, 0};
    logic    reference_flag [2] = '{1'b0, 1'b0};

    seventh_rail dut (
        .VIN   (rail),
        .VREF  (reference),
        .CLK   (clock),
        .EN    (enable),
        .CODE0 (code[0]),
        .CODE1 (code[1]),
        .CODE2 (code[2]),
        .CODE3 (code[3]),
        .CODE4 (code[4]),
        .CODE5 (code[5]),
        .PG    (power_good),
        .VINB  (rail_b),
        .ENB   (enable_b),
        .CODEB0(code_b[0]),
        .CODEB1(code_b[1]),
        .CODEB2(code_b[2]),
        .CODEB3(code_b[3]),
        .CODEB4(code_b[4]),
        .CODEB5(code_b[5]),
        .PGB   (power_good_b)
    );

    always #(HALF) clock = ~clock;

    // ideal thresholds, independent of the model
    function automatic real rising_threshold(input integer value);
        return REFERENCE * (84 + value) / 63.0;
    endfunction

    function automatic real release_threshold(input integer value);
        return REFERENCE * (82 + value) / 63.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("logic_bench: FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic expect_pg(input logic expected, input string what);
        if (power_good !== expected)
            fail($sformatf("%s: PG is %b, expected %b", what, power_good, expected));
    endtask

    task automatic expect_pgb(input logic expected, input string what);
        if (power_good_b !== expected)
            fail($sformatf("%s: PGB is %b, expected %b", what, power_good_b, expected));
    endtask

    // Reference vote
    // It counts consecutive decisions that differ from its flag and takes the decision as its flag at
    // the third. EN low clears both channels, ENB low clears channel B, and a TICK without a
    // decision of channel B in its cycle clears channel B.

    task automatic reference_vote(input integer channel, input logic decision);
        if (decision === reference_flag[channel]) begin
            reference_count[channel] = 0;
        end else begin
            reference_count[channel]++;
            if (reference_count[channel] == 3) begin
                reference_flag[channel]  = decision;
                reference_count[channel] = 0;
            end
        end
    endtask

    task automatic reference_clear(input integer channel);
        reference_flag[channel]  = 1'b0;
        reference_count[channel] = 0;
    endtask

    // Monitors

    always @(posedge clock) begin
        clock_rise_time = $realtime;
        clock_edges++;
    end

    // count decisions and feed the reference
    always @(posedge dut.tick) begin : count_decisions
        logic decided_on_b;
        tick_rise_time   = $realtime;
        decided_on_b     = dut.decisions[CHANNEL_B] != decisions_b_seen;
        decisions_b_seen = dut.decisions[CHANNEL_B];
        if (enable === 1'b1)
            reference_vote(CHANNEL_A, dut.deca);
        if (enable === 1'b1 && enable_b === 1'b1 && decided_on_b)
            reference_vote(CHANNEL_B, dut.decb);
        else
            reference_clear(CHANNEL_B);
        if (decided_on_b) begin
            decisions_b++;
            decisions_b_total++;
        end
        if (dut.run === 1'b1) begin
            decisions++;
            decisions_total++;
            decision_time = $realtime;
            -> decided;
        end
        if (decided_on_b)
            -> decided_b;
    end

    // compare PG, PGB, HYS, HYSB and RUNB 1 ns after every TICK
    always @(posedge dut.tick) begin
        #1;
        if (power_good !== (reference_flag[CHANNEL_A] & enable))
            fail($sformatf("PG is %b after a TICK, the reference vote gives %b", power_good,
                           reference_flag[CHANNEL_A] & enable));
        if (power_good_b !== (reference_flag[CHANNEL_B] & enable & enable_b))
            fail($sformatf("PGB is %b after a TICK, the reference vote gives %b", power_good_b,
                           reference_flag[CHANNEL_B] & enable & enable_b));
        if (enable === 1'b1 && (dut.hys !== power_good || dut.control.HYS !== power_good))
            fail($sformatf("HYS is %b after a TICK, PG is %b", dut.control.HYS, power_good));
        if (enable === 1'b1 && enable_b === 1'b1 &&
            (dut.hysb !== power_good_b || dut.control.HYSB !== power_good_b))
            fail($sformatf("HYSB is %b after a TICK, PGB is %b", dut.control.HYSB, power_good_b));
        if (enable_b !== 1'b1 && dut.runb !== 1'b0)
            fail($sformatf("RUNB is %b after a TICK with ENB low", dut.runb));
    end

    // track EN and ENB
    always @(posedge enable) begin
        enable_rise_time = $realtime;
        decisions   = 0;
        decisions_b = 0;
        clock_edges = 0;
    end

    always @(negedge enable) begin
        enable_fall_time = $realtime;
        reference_clear(CHANNEL_A);
        reference_clear(CHANNEL_B);
    end

    always @(posedge enable_b) begin
        enable_b_rise_time = $realtime;
        decisions_b = 0;
        clock_edges = 0;
    end

    always @(negedge enable_b) begin
        enable_b_fall_time = $realtime;
        reference_clear(CHANNEL_B);
    end

    // PG and PGB fall at once with their enables
    always @(negedge enable) begin
        #1;
        if (power_good !== 1'b0)
            fail($sformatf("PG is %b 1 ns after EN fell", power_good));
        if (power_good_b !== 1'b0)
            fail($sformatf("PGB is %b 1 ns after EN fell", power_good_b));
    end

    always @(negedge enable_b) begin
        #1;
        if (power_good_b !== 1'b0)
            fail($sformatf("PGB is %b 1 ns after ENB fell", power_good_b));
    end

    // ENB never moves PG, unless EN moves with it
    always @(enable_b) begin : enable_b_leaves_pg
        logic    previous;
        realtime moved;
        previous = power_good;
        moved    = $realtime;
        #1;
        if (moved > 0.0 && enable_fall_time < moved && enable_rise_time < moved && power_good !== previous)
            fail($sformatf("PG went from %b to %b within 1 ns of an ENB edge", previous, power_good));
    end

    // RUNB rises at the second rising CLK with EN and ENB high, and falls at a rising TICK or with EN
    always @(posedge dut.runb) begin
        if (enable !== 1'b1 || enable_b !== 1'b1)
            fail($sformatf("RUNB rose with EN %b and ENB %b", enable, enable_b));
        else if ($realtime - clock_rise_time > 1.0)
            fail($sformatf("RUNB rose %.3f ns after the last rising CLK", $realtime - clock_rise_time));
        else if (clock_edges != 2)
            fail($sformatf("RUNB rose at rising CLK edge %0d after EN and ENB were both high", clock_edges));
    end

    always @(negedge dut.runb) begin
        if (enable === 1'b1 && $realtime - tick_rise_time > 1.0)
            fail($sformatf("RUNB fell %.3f ns after the last rising TICK", $realtime - tick_rise_time));
        else if (enable !== 1'b1 && $realtime - enable_fall_time > 1.0)
            fail("RUNB fell more than 1 ns after EN fell");
    end

    // check every PG edge
    always @(power_good) begin
        if (power_good === 1'b1) begin
            rises++;
            rise_decision = decisions_total;
        end else if (power_good === 1'b0) begin
            falls++;
            fall_decision = decisions_total;
        end
        if (power_good !== 1'b0 && power_good !== 1'b1)
            fail($sformatf("PG went to %b", power_good));
        else if (power_good && enable !== 1'b1)
            fail("PG rose with EN low");
        else if (power_good && decisions < 3)
            fail($sformatf("PG rose at decision %0d after EN rose", decisions));
        else if (enable === 1'b1 && $realtime - decision_time > 1.0)
            fail("PG moved more than 1 ns after a decision TICK");
        else if (enable === 1'b0 && $realtime - enable_fall_time > 1.0)
            fail("PG fell more than 1 ns after EN fell");
    end

    // check every PGB edge
    always @(power_good_b) begin
        if (power_good_b === 1'b1)
            rises_b++;
        else if (power_good_b === 1'b0)
            falls_b++;
        if (power_good_b !== 1'b0 && power_good_b !== 1'b1)
            fail($sformatf("PGB went to %b", power_good_b));
        else if (power_good_b && (enable !== 1'b1 || enable_b !== 1'b1))
            fail("PGB rose with EN or ENB low");
        else if (power_good_b && decisions_b < 3)
            fail($sformatf("PGB rose at channel B's decision %0d after EN and ENB rose", decisions_b));
        else if (enable === 1'b1 && enable_b === 1'b1 && $realtime - decision_time > 1.0)
            fail("PGB moved more than 1 ns after a decision TICK");
        else if ((enable !== 1'b1 || enable_b !== 1'b1) &&
                 $realtime - (enable_fall_time > enable_b_fall_time ? enable_fall_time : enable_b_fall_time) > 1.0)
            fail("PGB fell more than 1 ns after EN or ENB fell");
    end

    // Steps

    // wait for the next decision and 1 ns more, or fail after a number of clock periods
    task automatic next_decision(input string what, input real periods = 1.5);
        fork
            @(decided);
            begin
                #(periods * PERIOD);
                fail($sformatf("%s: no decision within %.1f clock periods", what, periods));
            end
        join_any
        disable fork;
        #1;
    endtask

    // the same for a decision of channel B
    task automatic next_decision_b(input string what, input real periods = 1.5);
        fork
            @(decided_b);
            begin
                #(periods * PERIOD);
                fail($sformatf("%s: no decision of channel B within %.1f clock periods", what, periods));
            end
        join_any
        disable fork;
        #1;
    endtask

    // wait until a time after a rising CLK edge, in this cycle or the next
    task automatic at_phase(input real phase);
        if ($realtime - clock_rise_time < phase) begin
            #(phase - ($realtime - clock_rise_time));
        end else begin
            @(posedge clock);
            #(phase);
        end
    endtask

    // set the rail for the next conversion and check PG after its decision
    task automatic convert(input real level, input logic expected, input string what);
        rail = level;
        next_decision(what);
        expect_pg(expected, $sformatf("%s, rail %.4f V", what, level));
    endtask

    // hold a level for three conversions
    task automatic settle(input real level, input logic expected, input string what);
        rail = level;
        repeat (3) next_decision(what);
        expect_pg(expected, {what, ", settled"});
    endtask

    // the same for both rails
    task automatic convert_both(input real level, input real level_b, input logic expected,
                                input logic expected_b, input string what);
        rail   = level;
        rail_b = level_b;
        next_decision(what);
        expect_pg(expected, $sformatf("%s, rail %.4f V", what, level));
        expect_pgb(expected_b, $sformatf("%s, rail B %.4f V", what, level_b));
    endtask

    task automatic settle_both(input real level, input real level_b, input logic expected,
                               input logic expected_b, input string what);
        rail   = level;
        rail_b = level_b;
        repeat (3) next_decision(what);
        expect_pg(expected, {what, ", settled"});
        expect_pgb(expected_b, {what, ", settled"});
    endtask

    // EN low with CLK running: no conversion, TICK (PH1) held high, RUN, RUNB, PG and PGB low
    task automatic power_down(input integer cycles, input real level, input string what);
        integer decisions_before;
        enable = 1'b0;
        rail   = level;
        decisions_before = decisions_total;
        repeat (cycles) begin
            @(posedge clock);
            #5;
            expect_pg(1'b0, {what, ", power-down"});
            expect_pgb(1'b0, {what, ", power-down"});
            if (dut.run !== 1'b0 || dut.runb !== 1'b0)
                fail($sformatf("%s: RUN is %b and RUNB %b in power-down", what, dut.run, dut.runb));
            if (dut.tick !== 1'b1)
                fail($sformatf("%s: TICK (PH1) is %b in power-down", what, dut.tick));
            @(negedge clock);
            #5;
            expect_pg(1'b0, {what, ", power-down"});
            expect_pgb(1'b0, {what, ", power-down"});
        end
        if (decisions_total != decisions_before)
            fail($sformatf("%s: %0d decisions in power-down", what, decisions_total - decisions_before));
    endtask

    // EN rises at a phase after a CLK rising edge; PG is low until the third decision
    task automatic wake(input real phase, input real level, input string what);
        logic expected;
        expected = level > rising_threshold(code);
        @(posedge clock);
        #(phase);
        enable = 1'b1;
        for (int count = 1; count <= 3; count++) begin
            next_decision(what, count == 1 ? 3.0 : 1.5);
            expect_pg(count == 3 ? expected : 1'b0, $sformatf("%s, decision %0d", what, count));
        end
        if ($realtime - enable_rise_time > 8.0 * PERIOD)
            fail($sformatf("%s: third decision %.2f cycles after EN rose", what,
                           ($realtime - enable_rise_time) / PERIOD));
        if ($realtime < enable_rise_time + 8.0 * PERIOD)
            #(enable_rise_time + 8.0 * PERIOD - $realtime);
        expect_pg(expected, {what, ", 8 cycles after EN rose"});
        next_decision(what);
        expect_pg(expected, {what, ", after 8 cycles"});
    endtask

    // ENB rises at a phase with EN high; PGB is low until channel B's third decision
    task automatic wake_b(input real phase, input real level_b, input string what);
        logic expected;
        expected = level_b > rising_threshold(code_b);
        rail_b   = level_b;
        at_phase(phase);
        enable_b = 1'b1;
        for (int count = 1; count <= 3; count++) begin
            next_decision_b(what, count == 1 ? 3.0 : 1.5);
            expect_pgb(count == 3 ? expected : 1'b0, $sformatf("%s, channel B decision %0d", what, count));
        end
        if ($realtime - enable_b_rise_time > 8.0 * PERIOD)
            fail($sformatf("%s: channel B's third decision %.2f cycles after ENB rose", what,
                           ($realtime - enable_b_rise_time) / PERIOD));
        if ($realtime < enable_b_rise_time + 8.0 * PERIOD)
            #(enable_b_rise_time + 8.0 * PERIOD - $realtime);
        expect_pgb(expected, {what, ", 8 cycles after ENB rose"});
        next_decision(what);
        expect_pgb(expected, {what, ", after 8 cycles"});
    endtask

    // Scenarios of channel A, with ENB low

    // model's trip points against the ideal ones on both channels
    task automatic check_trip_points();
        integer values [3] = '{0, 32, 63};
        real    rising;
        real    falling;
        for (int channel = CHANNEL_A; channel <= CHANNEL_B; channel++)
            foreach (values[index]) begin
                rising  = dut.trip_point(channel, REFERENCE, values[index][5:0], 1'b0);
                falling = dut.trip_point(channel, REFERENCE, values[index][5:0], 1'b1);
                if ((rising - rising_threshold(values[index])) ** 2 > 1e-12 ||
                    (falling - release_threshold(values[index])) ** 2 > 1e-12)
                    fail($sformatf("model trip points of channel %s at code %0d are %.6f and %.6f V",
                                   channel == CHANNEL_A ? "A" : "B", values[index], rising, falling));
            end
    endtask

    // wake at five phases of CLK, rail well above and well below
    task automatic wake_phases();
        real phases [5] = '{1.0, HALF / 2.0, HALF + 1.0, 1.5 * HALF, PERIOD - 1.0};
        string names [5] = '{"just after CLK rose", "mid high", "just after CLK fell",
                             "mid low", "just before CLK rises"};
        for (int index = 0; index < 5; index++) begin
            power_down(3, rising_threshold(code) + 10.0 * LSB, "wake above");
            wake(phases[index], rising_threshold(code) + 10.0 * LSB, {"wake above, EN ", names[index]});
            power_down(3, release_threshold(code) - 10.0 * LSB, "wake below");
            wake(phases[index], release_threshold(code) - 10.0 * LSB, {"wake below, EN ", names[index]});
        end
    endtask

    // three agreeing decisions change PG, two and a disagreeing one do not
    task automatic vote();
        real above;
        real below;
        above = rising_threshold(code) + 3.0 * LSB;
        below = release_threshold(code) - 3.0 * LSB;
        settle(below, 1'b0, "vote");
        convert(above, 1'b0, "vote, first above");
        convert(above, 1'b0, "vote, second above");
        convert(below, 1'b0, "vote, below after two above");
        convert(above, 1'b0, "vote, first above again");
        convert(below, 1'b0, "vote, below after one above");
        convert(above, 1'b0, "vote, first above of three");
        convert(above, 1'b0, "vote, second above of three");
        convert(above, 1'b1, "vote, third above");
        convert(below, 1'b1, "vote, first below");
        convert(below, 1'b1, "vote, second below");
        convert(above, 1'b1, "vote, above after two below");
        convert(below, 1'b1, "vote, first below of three");
        convert(below, 1'b1, "vote, second below of three");
        convert(below, 1'b0, "vote, third below");
    endtask

    // release threshold 2 LSB below the rising one
    task automatic hysteresis();
        real rising;
        rising = rising_threshold(code);
        settle(rising + 3.0 * LSB, 1'b1, "hysteresis");
        repeat (4) convert(rising - 1.0 * LSB, 1'b1, "hysteresis, 1 LSB below rising, PG high");
        convert(rising - 3.0 * LSB, 1'b1, "hysteresis, 3 LSB below rising, first");
        convert(rising - 3.0 * LSB, 1'b1, "hysteresis, 3 LSB below rising, second");
        convert(rising - 3.0 * LSB, 1'b0, "hysteresis, 3 LSB below rising, third");
        repeat (4) convert(rising - 1.0 * LSB, 1'b0, "hysteresis, 1 LSB below rising, PG low");
        convert(rising + 1.0 * LSB, 1'b0, "hysteresis, 1 LSB above rising, first");
        convert(rising + 1.0 * LSB, 1'b0, "hysteresis, 1 LSB above rising, second");
        convert(rising + 1.0 * LSB, 1'b1, "hysteresis, 1 LSB above rising, third");
    endtask

    // EN falls mid-conversion: PG falls at once, and the next wake is normal
    task automatic drop_enable(input real phase, input string what);
        real above;
        above = rising_threshold(code) + 10.0 * LSB;
        settle(above, 1'b1, what);
        @(posedge clock);
        #(phase);
        enable = 1'b0;
        #1;
        expect_pg(1'b0, {what, ", 1 ns after EN fell"});
        power_down(4, above, what);
        wake(HALF / 2.0, above, {what, ", wake"});
    endtask

    // EN falls inside the 2 ns before the rail is sampled, and the rail rises in power-down
    task automatic drop_during_sample();
        real below;
        below = release_threshold(code) - 10.0 * LSB;
        settle(below, 1'b0, "EN low 1 ns after CLK rose");
        @(posedge clock);
        #1;
        enable = 1'b0;
        power_down(4, below, "EN low 1 ns after CLK rose");
        rail = rising_threshold(code) + 10.0 * LSB;
        wake(HALF / 2.0, rail, "EN low 1 ns after CLK rose, wake");
    endtask

    // EN pulses too short to wake: no decision, RUN and PG stay low, and a later wake is normal
    task automatic short_enable();
        real    above;
        integer decisions_before;
        integer rises_before;
        above = rising_threshold(code) + 10.0 * LSB;
        power_down(2, above, "before short EN pulses");
        decisions_before = decisions_total;
        rises_before     = rises;

        // pulse inside one high half of CLK
        @(posedge clock);
        #(HALF / 4.0);
        enable = 1'b1;
        #(HALF / 2.0);
        enable = 1'b0;

        // pulse over one rising edge of CLK
        @(negedge clock);
        #(HALF / 2.0);
        enable = 1'b1;
        @(posedge clock);
        #(HALF / 2.0);
        if (dut.run !== 1'b0)
            fail($sformatf("short EN pulse: RUN is %b after one CLK edge", dut.run));
        enable = 1'b0;

        power_down(2, above, "after short EN pulses");
        if (decisions_total != decisions_before || rises != rises_before)
            fail($sformatf("short EN pulses: %0d decisions and %0d PG rises", decisions_total - decisions_before,
                           rises - rises_before));
        wake(HALF / 2.0, above, "wake after short EN pulses");
    endtask

    // code change while monitoring
    task automatic code_change();
        real level;
        code  = 6'd32;
        level = rising_threshold(32) + 3.0 * LSB;
        settle(level, 1'b1, "code change");
        code = 6'd40;
        convert(level, 1'b1, "code 32 to 40, first");
        convert(level, 1'b1, "code 32 to 40, second");
        convert(level, 1'b0, "code 32 to 40, third");
        code = 6'd24;
        convert(level, 1'b0, "code 40 to 24, first");
        convert(level, 1'b0, "code 40 to 24, second");
        convert(level, 1'b1, "code 40 to 24, third");
        code = 6'd32;
        settle(level, 1'b1, "code back to 32");
    endtask

    // ramp the rail from one level to another, and note the decision count where it crosses a level
    task automatic ramp(input real from, input real to, input real cycles, input real crossing,
                        output integer crossed_at);
        realtime start;
        real     previous;
        start      = $realtime;
        crossed_at = -1;
        previous   = from;
        while ($realtime - start < cycles * PERIOD) begin
            rail = from + (to - from) * ($realtime - start) / (cycles * PERIOD);
            if (crossed_at < 0 && (previous - crossing) * (rail - crossing) <= 0.0 && rail != previous)
                crossed_at = decisions_total;
            previous = rail;
            #(RAMP_STEP);
        end
        rail = to;
    endtask

    // ramp through one threshold: PG must move once, the expected way, within 4 conversions
    task automatic ramp_through(input real from, input real to, input real cycles, input real crossing,
                                input logic expected, input string what);
        integer crossed_at;
        integer rises_before;
        integer falls_before;
        integer moved_at;
        string  moved;
        rises_before = rises;
        falls_before = falls;
        ramp(from, to, cycles, crossing, crossed_at);
        moved_at = expected ? rise_decision : fall_decision;
        moved    = expected ? "rose" : "fell";
        if (rises - rises_before != expected || falls - falls_before != !expected)
            fail($sformatf("%s: PG rose %0d and fell %0d times", what, rises - rises_before,
                           falls - falls_before));
        else if (moved_at - crossed_at > 4)
            fail($sformatf("%s: PG %s %0d conversions after the rail crossed %.4f V",
                           what, moved, moved_at - crossed_at, crossing));
        else
            $display("logic_bench: %s, PG %s %0d conversions after the rail crossed %.4f V",
                     what, moved, moved_at - crossed_at, crossing);
        expect_pg(expected, {what, ", end"});
    endtask

    // slow ramp up through the rising threshold and down through the release threshold
    task automatic slow_ramp();
        real rising;
        real falling;
        rising  = rising_threshold(code);
        falling = release_threshold(code);
        settle(rising - 8.0 * LSB, 1'b0, "ramp");
        ramp_through(rising - 8.0 * LSB, rising + 8.0 * LSB, 80.0, rising, 1'b1, "ramp up");
        ramp_through(rising + 8.0 * LSB, falling - 8.0 * LSB, 90.0, falling, 1'b0, "ramp down");
    endtask

    // Scenarios of both channels

    // EN or ENB low in the middle of a vote, then a wake above the thresholds: the vote starts from
    // zero, so PG or PGB rises at the third decision after the wake and not before
    task automatic drop_mid_vote(input logic flag, input integer disagreeing, input logic channel_b_only);
        real   above;
        real   below;
        real   above_b;
        real   below_b;
        string what;
        above   = rising_threshold(code) + 3.0 * LSB;
        below   = release_threshold(code) - 3.0 * LSB;
        above_b = rising_threshold(code_b) + 3.0 * LSB;
        below_b = release_threshold(code_b) - 3.0 * LSB;
        what    = $sformatf("EN low at disagree count %0d, flag %b", disagreeing, flag);
        if (channel_b_only)
            what = {"ENB", what.substr(2, what.len() - 1)};
        settle_both(flag ? above : below, flag ? above_b : below_b, flag, flag, what);
        repeat (disagreeing)
            convert_both(flag ? below : above, flag ? below_b : above_b, flag, flag, {what, ", disagreeing"});
        if (channel_b_only) begin
            at_phase(HALF / 2.0);
            enable_b = 1'b0;
            rail     = above;
            repeat (3) next_decision(what);
            wake_b(HALF / 2.0, above_b, {what, ", wake"});
        end else begin
            rail_b = above_b;
            power_down(4, above, what);
            wake(HALF / 2.0, above, {what, ", wake"});
            expect_pgb(1'b1, {what, ", wake"});
        end
    endtask

    // ENB falls with both channels at one point of their votes: PGB falls at once, PG does not move,
    // RUNB falls at the next TICK, and channel B decides at most once more
    task automatic drop_b(input real phase, input string phase_name, input logic flag,
                          input integer disagreeing);
        real    side_a;
        real    side_b;
        integer decisions_before;
        string  what;
        what   = $sformatf("ENB low %s at disagree count %0d, flag %b", phase_name, disagreeing, flag);
        side_a = flag ? rising_threshold(code) + 3.0 * LSB : release_threshold(code) - 3.0 * LSB;
        side_b = flag ? rising_threshold(code_b) + 3.0 * LSB : release_threshold(code_b) - 3.0 * LSB;
        settle_both(side_a, side_b, flag, flag, what);
        repeat (disagreeing)
            convert_both(flag ? side_a - 6.0 * LSB : side_a + 6.0 * LSB,
                         flag ? side_b - 6.0 * LSB : side_b + 6.0 * LSB, flag, flag, {what, ", disagreeing"});
        at_phase(phase);
        enable_b = 1'b0;
        decisions_before = decisions_b_total;
        repeat (2) next_decision(what);
        if (decisions_b_total - decisions_before > 1)
            fail($sformatf("%s: %0d decisions of channel B after ENB fell", what,
                           decisions_b_total - decisions_before));
        if (dut.runb !== 1'b0)
            fail($sformatf("%s: RUNB is %b two decisions after ENB fell", what, dut.runb));
        expect_pgb(1'b0, what);
    endtask

    // ENB rises with channel A at one point of its vote: PG does not move, and PGB is valid within
    // 8 cycles
    task automatic raise_b(input real phase, input string phase_name, input logic flag,
                           input integer disagreeing);
        real   side_a;
        string what;
        what   = $sformatf("ENB high %s, channel A at disagree count %0d, flag %b", phase_name,
                           disagreeing, flag);
        side_a = flag ? rising_threshold(code) + 3.0 * LSB : release_threshold(code) - 3.0 * LSB;
        settle(side_a, flag, what);
        repeat (disagreeing)
            convert(flag ? side_a - 6.0 * LSB : side_a + 6.0 * LSB, flag, {what, ", disagreeing"});
        wake_b(phase, (flag ^ disagreeing[0]) ? release_threshold(code_b) - 10.0 * LSB
                                              : rising_threshold(code_b) + 10.0 * LSB, what);
    endtask

    // ENB falling and rising at every point of the vote and at five phases of CLK
    task automatic enable_b_edges();
        real phases [5] = '{1.0, HALF / 2.0, HALF + 1.0, 1.5 * HALF, PERIOD - 1.0};
        string names [5] = '{"just after CLK rose", "mid high", "just after CLK fell",
                             "mid low", "just before CLK rises"};
        for (int flag = 0; flag < 2; flag++)
            for (int disagreeing = 0; disagreeing < 3; disagreeing++)
                for (int index = 0; index < 5; index++) begin
                    drop_b(phases[index], names[index], flag[0], disagreeing);
                    raise_b(phases[index], names[index], flag[0], disagreeing);
                end
    endtask

    // ENB pulses too short to wake channel B: no decision of channel B, RUNB and PGB stay low, and
    // PG does not move
    task automatic short_enable_b();
        integer decisions_before;
        integer rises_before;
        rail_b = rising_threshold(code_b) + 10.0 * LSB;
        if (enable_b !== 1'b0) begin
            enable_b = 1'b0;
            repeat (2) next_decision("before short ENB pulses");
        end
        decisions_before = decisions_b_total;
        rises_before     = rises_b;

        // pulse inside one high half of CLK
        at_phase(HALF / 4.0);
        enable_b = 1'b1;
        #(HALF / 2.0);
        enable_b = 1'b0;

        // pulse over one rising edge of CLK
        at_phase(1.5 * HALF);
        enable_b = 1'b1;
        at_phase(HALF / 2.0);
        if (dut.runb !== 1'b0)
            fail($sformatf("short ENB pulse: RUNB is %b after one CLK edge", dut.runb));
        enable_b = 1'b0;

        repeat (2) next_decision("after short ENB pulses");
        if (decisions_b_total != decisions_before || rises_b != rises_before)
            fail($sformatf("short ENB pulses: %0d decisions of channel B and %0d PGB rises",
                           decisions_b_total - decisions_before, rises_b - rises_before));
        wake_b(HALF / 2.0, rail_b, "wake after short ENB pulses");
    endtask

    // EN and ENB rise together: RUN and RUNB rise at one CLK edge, and PG and PGB are valid within
    // 8 cycles
    task automatic wake_both(input real phase, input string phase_name);
        real     above;
        real     below_b;
        realtime run_rise;
        string   what;
        what    = {"EN and ENB high together ", phase_name};
        above   = rising_threshold(code) + 10.0 * LSB;
        below_b = release_threshold(code_b) - 10.0 * LSB;
        enable_b = 1'b0;
        power_down(3, above, what);
        rail_b = rising_threshold(code_b) + 10.0 * LSB;
        @(posedge clock);
        #(phase);
        enable   = 1'b1;
        enable_b = 1'b1;
        fork
            begin
                @(posedge dut.run);
                run_rise = $realtime;
                #0.5;
                if (dut.runb !== 1'b1)
                    fail($sformatf("%s: RUNB is %b 0.5 ns after RUN rose", what, dut.runb));
            end
            begin
                #(3.0 * PERIOD);
                fail({what, ": RUN did not rise within 3 cycles"});
            end
        join_any
        disable fork;
        for (int count = 1; count <= 3; count++) begin
            next_decision(what, count == 1 ? 3.0 : 1.5);
            expect_pg(count == 3, $sformatf("%s, decision %0d", what, count));
            expect_pgb(count == 3, $sformatf("%s, decision %0d", what, count));
        end
        if ($realtime < enable_rise_time + 8.0 * PERIOD)
            #(enable_rise_time + 8.0 * PERIOD - $realtime);
        expect_pg(1'b1, {what, ", 8 cycles after EN and ENB rose"});
        expect_pgb(1'b1, {what, ", 8 cycles after EN and ENB rose"});
        next_decision(what);
        settle_both(above, below_b, 1'b1, 1'b0, {what, ", rail B below"});
    endtask

    // codes change on both channels at once, each the other way
    task automatic code_change_both();
        real level;
        real level_b;
        code    = 6'd32;
        code_b  = 6'd32;
        level   = rising_threshold(32) + 3.0 * LSB;
        level_b = rising_threshold(32) + 3.0 * LSB;
        settle_both(level, level_b, 1'b1, 1'b1, "codes on both channels");
        code   = 6'd40;
        code_b = 6'd24;
        convert_both(level, level_b, 1'b1, 1'b1, "codes 32 to 40 and 32 to 24, first");
        convert_both(level, level_b, 1'b1, 1'b1, "codes 32 to 40 and 32 to 24, second");
        convert_both(level, level_b, 1'b0, 1'b1, "codes 32 to 40 and 32 to 24, third");
        code   = 6'd24;
        code_b = 6'd40;
        convert_both(level, level_b, 1'b0, 1'b1, "codes 40 to 24 and 24 to 40, first");
        convert_both(level, level_b, 1'b0, 1'b1, "codes 40 to 24 and 24 to 40, second");
        convert_both(level, level_b, 1'b1, 1'b0, "codes 40 to 24 and 24 to 40, third");
        code   = 6'd32;
        code_b = 6'd32;
        settle_both(level, level_b, 1'b1, 1'b1, "codes back to 32");
    endtask

    // ENB rises while DECB still holds a 1 from before ENB fell, and one decision of channel B is
    // upset by the rail above for exactly one conversion: PGB must stay low
    task automatic stale_decision(input real phase, input string phase_name, input integer upset_at);
        real    above_b;
        real    below_b;
        integer rises_before;
        string  what;
        what    = $sformatf("stale DECB, ENB high %s, upset decision %0d", phase_name, upset_at);
        above_b = rising_threshold(code_b) + 10.0 * LSB;
        below_b = release_threshold(code_b) - 10.0 * LSB;

        // leave DECB at 1
        rail_b = above_b;
        repeat (3) next_decision(what);
        expect_pgb(1'b1, {what, ", before ENB fell"});
        at_phase(HALF / 2.0);
        enable_b = 1'b0;
        rail_b   = below_b;
        repeat (3) next_decision(what);
        if (dut.decb !== 1'b1)
            fail($sformatf("%s: DECB is %b with ENB low, not the stale 1", what, dut.decb));

        // wake channel B and upset one of its decisions
        rises_before = rises_b;
        at_phase(phase);
        enable_b = 1'b1;
        if (upset_at == 1) begin
            fork
                @(posedge dut.runb);
                begin
                    #(3.0 * PERIOD);
                    fail({what, ": RUNB did not rise within 3 cycles"});
                end
            join_any
            disable fork;
        end else begin
            repeat (upset_at - 1) next_decision_b(what, 3.0);
            @(posedge clock);
        end
        rail_b = above_b;
        #10;
        rail_b = below_b;
        next_decision_b(what, 3.0);
        if (dut.decb !== 1'b1)
            fail($sformatf("%s: the upset decision of channel B was %b", what, dut.decb));
        repeat (6) begin
            next_decision(what);
            expect_pgb(1'b0, what);
        end
        if (rises_b != rises_before)
            fail($sformatf("%s: PGB rose %0d times", what, rises_b - rises_before));
    endtask

    // Sequence

    initial begin
        enable   = 1'b0;
        enable_b = 1'b0;
        #1;
        $display("logic_bench: trip points");
        check_trip_points();
        $display("logic_bench: wake at five CLK phases");
        wake_phases();
        $display("logic_bench: vote");
        vote();
        $display("logic_bench: hysteresis");
        hysteresis();
        $display("logic_bench: code change");
        code_change();
        $display("logic_bench: EN falling mid-conversion");
        drop_enable(HALF + 10.0, "EN low between strobe and TICK");
        drop_enable(HALF / 2.0, "EN low mid high");
        drop_during_sample();
        $display("logic_bench: short EN pulses");
        short_enable();
        $display("logic_bench: slow ramp");
        slow_ramp();

        $display("logic_bench: channel B wake");
        wake_b(HALF / 2.0, rising_threshold(code_b) + 10.0 * LSB, "first ENB");
        $display("logic_bench: EN and ENB low in the middle of a vote");
        for (int flag = 0; flag < 2; flag++)
            for (int disagreeing = 1; disagreeing <= 2; disagreeing++) begin
                drop_mid_vote(flag[0], disagreeing, 1'b0);
                drop_mid_vote(flag[0], disagreeing, 1'b1);
            end
        $display("logic_bench: ENB edges at every point of the vote and five CLK phases");
        enable_b_edges();
        $display("logic_bench: short ENB pulses");
        short_enable_b();
        $display("logic_bench: EN and ENB rising together");
        wake_both(HALF / 2.0, "mid high");
        wake_both(PERIOD - 1.0, "just before CLK rises");
        $display("logic_bench: codes changing on both channels");
        code_change_both();
        $display("logic_bench: stale DECB and one upset decision");
        stale_decision(1.0, "just after CLK rose", 1);
        stale_decision(1.0, "just after CLK rose", 2);
        stale_decision(1.5 * HALF, "mid low", 1);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that no longer advances through its steps
    initial begin
        #(4000.0 * PERIOD);
        $display("logic_bench: stopped after 4000 clock periods");
        $finish;
    end

endmodule
