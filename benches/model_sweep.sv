// Model trip points by bisection
`timescale 1ns / 1ps

module model_sweep;

    real  rail = 1.0;
    real  rail_b = 1.0;
    real  reference = 0.6;
    logic clock = 1'b0;
    logic enable = 1'b0;
    logic enable_b = 1'b0;
    logic [5:0] code = 6'd0;
    logic [5:0] code_b = 6'd0;
    logic power_good;
    logic power_good_b;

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

    // bisect the rail where one channel's decision changes
    function automatic real bisect(input integer channel, input logic [5:0] bits, input logic hysteresis);
        real low;
        real high;
        real middle;
        low  = 0.0;
        high = 2.0;
        if (dut.decide(channel, low, reference, bits, hysteresis) ||
            !dut.decide(channel, high, reference, bits, hysteresis)) begin
            $display("model_sweep: channel %s, code %0d, HYS %0d, no threshold between 0 and 2 V",
                     channel == dut.CHANNEL_A ? "A" : "B", bits, hysteresis);
            return -1.0;
        end
        for (int step = 0; step < 40; step++) begin
            middle = (low + high) / 2.0;
            if (dut.decide(channel, middle, reference, bits, hysteresis))
                high = middle;
            else
                low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    initial begin
        real rising;
        real release_point;
        #1;
        $display("model_sweep: channel A weights rail %f, offset %f, C_total %f, offset at TOP %e V",
                 dut.weight_rail[0], dut.weight_offset[0], dut.ctotal[0], dut.offset_top[0]);
        $display("model_sweep: channel B weights rail %f, offset %f, C_total %f, offset at TOPB %e V",
                 dut.weight_rail[1], dut.weight_offset[1], dut.ctotal[1], dut.offset_top[1]);

        // sweep every code of channel A, rising and release
        for (int value = 0; value < 64; value++) begin
            rising        = bisect(dut.CHANNEL_A, value[5:0], 1'b0);
            release_point = bisect(dut.CHANNEL_A, value[5:0], 1'b1);
            $display("trip code %0d rising %.9f release %.9f", value, rising, release_point);
        end

        // sweep every code of channel B
        for (int value = 0; value < 64; value++) begin
            rising        = bisect(dut.CHANNEL_B, value[5:0], 1'b0);
            release_point = bisect(dut.CHANNEL_B, value[5:0], 1'b1);
            $display("trip_b code %0d rising %.9f release %.9f", value, rising, release_point);
        end
        $finish;
    end

endmodule
