// Controller bench around the model
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD    = 30517.578125;  // ns, 32.768 kHz
    localparam real HALF      = PERIOD / 2.0;
    localparam real REFERENCE = 0.6;
    localparam real LSB       = REFERENCE / 63.0;
    localparam real RAMP_STEP = 1000.0;        // ns between updates of a ramped rail

    real        rail = 0.9;
    real        reference = REFERENCE;
    logic       clock = 1'b0;
    logic       enable;
    logic [5:0] code = 6'd32;
    wire        power_good;

    integer  failures = 0;
    integer  decisions = 0;        // since EN last rose
    integer  decisions_total = 0;
    integer  rise_decision = 0;    // decisions_total at the last PG rise
    integer  fall_decision = 0;
    integer  rises = 0;
    integer  falls = 0;
    realtime decision_time = -1.0;
    realtime enable_rise_time = 0.0;
    realtime enable_fall_time = 0.0;
    event    decided;

    seventh_rail dut (
        .VIN  (rail),
        .VREF (reference),
        .CLK  (clock),
        .EN   (enable),
        .CODE0(code[0]),
        .CODE1(code[1]),
        .CODE2(code[2]),
        .CODE3(code[3]),
        .CODE4(code[4]),
        .CODE5(code[5]),
        .PG   (power_good)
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

    // Monitors

    // count decisions
    always @(posedge dut.tick)
        if (dut.run === 1'b1) begin
            decisions++;
            decisions_total++;
            decision_time = $realtime;
            -> decided;
        end

    // track EN
    always @(posedge enable) begin
        enable_rise_time = $realtime;
        decisions = 0;
    end

    always @(negedge enable) enable_fall_time = $realtime;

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

    // compare HYS with PG after every TICK
    always @(posedge dut.tick) begin
        #1;
        if (enable === 1'b1 && (dut.hys !== power_good || dut.control.HYS !== power_good))
            fail($sformatf("HYS is %b after a TICK, PG is %b", dut.control.HYS, power_good));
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

    // EN low with CLK running: no conversion, TICK (PH1) held high, RUN and PG low
    task automatic power_down(input integer cycles, input real level, input string what);
        integer decisions_before;
        enable = 1'b0;
        rail   = level;
        decisions_before = decisions_total;
        repeat (cycles) begin
            @(posedge clock);
            #5;
            expect_pg(1'b0, {what, ", power-down"});
            if (dut.run !== 1'b0)
                fail($sformatf("%s: RUN is %b in power-down", what, dut.run));
            if (dut.tick !== 1'b1)
                fail($sformatf("%s: TICK (PH1) is %b in power-down", what, dut.tick));
            @(negedge clock);
            #5;
            expect_pg(1'b0, {what, ", power-down"});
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

    // Scenarios

    // model's trip points against the ideal ones
    task automatic check_trip_points();
        integer values [3] = '{0, 32, 63};
        real    rising;
        real    falling;
        foreach (values[index]) begin
            rising  = dut.trip_point(REFERENCE, values[index][5:0], 1'b0);
            falling = dut.trip_point(REFERENCE, values[index][5:0], 1'b1);
            if ((rising - rising_threshold(values[index])) ** 2 > 1e-12 ||
                (falling - release_threshold(values[index])) ** 2 > 1e-12)
                fail($sformatf("model trip points at code %0d are %.6f and %.6f V",
                               values[index], rising, falling));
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

    // Sequence

    initial begin
        enable = 1'b0;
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
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that no longer advances through its steps
    initial begin
        #(2000.0 * PERIOD);
        $display("logic_bench: stopped after 2000 clock periods");
        $finish;
    end

endmodule
