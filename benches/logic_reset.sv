// Controller reset test
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 30517.578125;  // ns, 32.768 kHz

    real        rail = 1.2;
    real        rail_b = 1.2;
    real        reference = 0.6;
    logic       clock;
    logic       enable;
    logic       enable_b;
    logic [5:0] code;
    logic [5:0] code_b;
    wire        power_good;
    wire        power_good_b;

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

    // count outputs with an x or z bit, and name them
    function automatic integer unknown(input string when);
        logic   values [8];
        string  names [8] = '{"PG", "control.RUN", "control.HYS", "control.PG",
                              "PGB", "control.RUNB", "control.HYSB", "control.PGB"};
        integer count;
        values = '{power_good, dut.control.RUN, dut.control.HYS, dut.control.PG,
                   power_good_b, dut.control.RUNB, dut.control.HYSB, dut.control.PGB};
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
        $display("logic_reset: CLK, EN, ENB, CODE and CODEB unknown");
        clock    = 1'bx;
        enable   = 1'bx;
        enable_b = 1'bx;
        code     = 6'bx;
        code_b   = 6'bx;
        #(3.0 * PERIOD);

        // toggle CLK with the other inputs unknown
        $display("logic_reset: CLK toggling, EN, ENB, CODE and CODEB unknown");
        run_clock(6);

        // show the state before reset
        void'(unknown("before EN fell"));

        // EN low alone must clear the state, so CLK, ENB and the codes stay unknown
        $display("logic_reset: EN low, CLK, ENB, CODE and CODEB unknown");
        clock  = 1'bx;
        enable = 1'b0;
        #100;
        after_reset = unknown("100 ns after EN fell");

        // run CLK in power-down
        $display("logic_reset: CLK toggling, EN low, ENB, CODE and CODEB unknown");
        run_clock(4);
        after_clock = unknown("after four CLK cycles with EN low");

        $display("logic_reset: %0d unknown 100 ns after EN fell, %0d after four CLK cycles",
                 after_reset, after_clock);
        $display("unknown_outputs = %0d", after_reset > after_clock ? after_reset : after_clock);
        $finish;
    end

endmodule
