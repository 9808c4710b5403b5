// Model trip points by bisection
`timescale 1ns / 1ps

module model_sweep;

    real  rail = 1.0;
    real  reference = 0.6;
    logic clock = 1'b0;
    logic enable = 1'b0;
    logic [5:0] code = 6'd0;
    logic power_good;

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

    // bisect the rail where the model's decision changes
    function automatic real bisect(input logic [5:0] bits, input logic hysteresis);
        real low;
        real high;
        real middle;
        low  = 0.0;
        high = 2.0;
        if (dut.decide(low, reference, bits, hysteresis) || !dut.decide(high, reference, bits, hysteresis)) begin
            $display("model_sweep: code %0d, HYS %0d, no threshold between 0 and 2 V", bits, hysteresis);
            return -1.0;
        end
        for (int step = 0; step < 40; step++) begin
            middle = (low + high) / 2.0;
            if (dut.decide(middle, reference, bits, hysteresis))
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
        $display("model_sweep: weights rail %f, offset %f, C_total %f, offset at TOP %e V",
                 dut.weight_rail, dut.weight_offset, dut.ctotal, dut.offset_top);

        // sweep every code, rising and release
        for (int value = 0; value < 64; value++) begin
            rising        = bisect(value[5:0], 1'b0);
            release_point = bisect(value[5:0], 1'b1);
            $display("trip code %0d rising %.9f release %.9f", value, rising, release_point);
        end
        $finish;
    end

endmodule
