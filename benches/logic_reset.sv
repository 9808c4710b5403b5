// Controller reset test
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 30517.578125;  // ns, 32.768 kHz

    real        rail = 1.2;
    real        reference = 0.6;
    logic       clock;
    logic       enable;
    logic [5:0] code;
    wire        power_good;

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

    // count outputs with an x or z bit, and name them
    function automatic integer unknown(input string when);
        logic   values [4];
        string  names [4] = '{"PG", "control.RUN", "control.HYS", "control.PG"};
        integer count;
        values = '{power_good, dut.control.RUN, dut.control.HYS, dut.control.PG};
        count  = 0;
        foreach (values[index])
            if ($isunknown(values[index])) begin
                count++;
                $display("logic_reset: %s is %b %s", names[index], values[index], when);
            end
        return count;
    endfunction

    task automatic run_clock(input integer cycles);
        repeat (cycles) begin
            clock = 1'b1;
            #(PERIOD / 2.0);
            clock = 1'b0;
            #(PERIOD / 2.0);
        end
    endtask

    initial begin
        integer after_reset;
        integer after_clock;

        // hold every logic input unknown
        $display("logic_reset: CLK, EN and CODE unknown");
        clock  = 1'bx;
        enable = 1'bx;
        code   = 6'bx;
        #(3.0 * PERIOD);

        // toggle CLK with EN and CODE unknown
        $display("logic_reset: CLK toggling, EN and CODE unknown");
        run_clock(6);

        // show the state before reset
        void'(unknown("before EN fell"));

        // EN low alone must clear the state, so CLK and CODE stay unknown
        $display("logic_reset: EN low, CLK and CODE unknown");
        clock  = 1'bx;
        enable = 1'b0;
        #100;
        after_reset = unknown("100 ns after EN fell");

        // run CLK in power-down
        $display("logic_reset: CLK toggling, EN low, CODE unknown");
        run_clock(4);
        after_clock = unknown("after four CLK cycles with EN low");

        $display("logic_reset: %0d unknown 100 ns after EN fell, %0d after four CLK cycles",
                 after_reset, after_clock);
        $display("unknown_outputs = %0d", after_reset > after_clock ? after_reset : after_clock);
        $finish;
    end

endmodule
