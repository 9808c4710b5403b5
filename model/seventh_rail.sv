// seventh-rail real-number model
`timescale 1ns / 1ps

module seventh_rail (
    input  real  VIN,
    input  real  VREF,
    input  logic CLK,
    input  logic EN,
    input  logic CODE0,
    input  logic CODE1,
    input  logic CODE2,
    input  logic CODE3,
    input  logic CODE4,
    input  logic CODE5,
    output logic PG
);

    // Bank weights in units, C_total in units, and the comparator terms. The defaults are the
    // nominal design; a fit at one corner overrides each through a plusarg of the same name.
    real weight_rail       = 63.0;
    real weight_offset     = 82.0;
    real weight_hysteresis = 2.0;
    real weight_bit [0:5]  = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0};
    real ctotal            = 210.0;
    real offset_top        = 0.0;    // V at TOP minus REFP where DEC changes
    real noise_top         = 0.0;    // V rms at TOP, an estimate from .noise
    real energy_conversion = 0.0;    // J drawn from VDD a conversion
    real decision_delay    = 30.0;   // ns from the strobe to DONE with 1 mV at TOP
    real latch_tau         = 3.0;    // ns of regeneration for each factor of e less input
    real metastable_top    = 1.0e-9; // V at TOP below which the latch does not resolve
    integer noise_seed     = 1;

    real    rail_sampled;
    real    reference_sampled;
    real    comparator_input;
    real    energy;
    integer conversions;
    logic   run;
    logic   hys;
    logic   dec;
    logic   tick;
    logic   done;

    // read a fitted parameter set
    initial begin : read_parameters
        real value;
        if ($value$plusargs("weight_rail=%f", value)) weight_rail = value;
        if ($value$plusargs("weight_offset=%f", value)) weight_offset = value;
        if ($value$plusargs("weight_hysteresis=%f", value)) weight_hysteresis = value;
        if ($value$plusargs("weight_bit0=%f", value)) weight_bit[0] = value;
        if ($value$plusargs("weight_bit1=%f", value)) weight_bit[1] = value;
        if ($value$plusargs("weight_bit2=%f", value)) weight_bit[2] = value;
        if ($value$plusargs("weight_bit3=%f", value)) weight_bit[3] = value;
        if ($value$plusargs("weight_bit4=%f", value)) weight_bit[4] = value;
        if ($value$plusargs("weight_bit5=%f", value)) weight_bit[5] = value;
        if ($value$plusargs("ctotal=%f", value)) ctotal = value;
        if ($value$plusargs("offset_top=%f", value)) offset_top = value;
        if ($value$plusargs("noise_top=%f", value)) noise_top = value;
        if ($value$plusargs("energy_conversion=%f", value)) energy_conversion = value;
        if ($value$plusargs("decision_delay=%f", value)) decision_delay = value;
        void'($value$plusargs("noise_seed=%d", noise_seed));
    end

    // Charge balance on TOP after the transfer:
    //   dV(TOP) = (VREF * N - VIN * weight_rail) / ctotal
    //   N = weight_offset + weight_hysteresis * (1 - HYS) + sum of weight_bit[i] * CODE[i]
    function automatic real reference_weight(input logic [5:0] code, input logic hysteresis);
        real weight;
        weight = weight_offset + (hysteresis ? 0.0 : weight_hysteresis);
        for (int i = 0; i < 6; i++)
            if (code[i]) weight += weight_bit[i];
        return weight;
    endfunction

    function automatic real transfer(input real rail, input real reference,
                                     input logic [5:0] code, input logic hysteresis);
        return (reference * reference_weight(code, hysteresis) - rail * weight_rail) / ctotal;
    endfunction

    // DEC is high when TOP falls below REFP by more than the comparator's offset, so a
    // positive offset lowers the trip point by offset_top / rail_gain() at the rail.
    function automatic logic decide(input real rail, input real reference,
                                    input logic [5:0] code, input logic hysteresis);
        return transfer(rail, reference, code, hysteresis) < offset_top;
    endfunction

    // gain from the rail to TOP, 0.3 nominal
    function automatic real rail_gain();
        return weight_rail / ctotal;
    endfunction

    // rail where DEC changes, without noise: the offset at TOP is referred to the rail by the gain
    function automatic real trip_point(input real reference, input logic [5:0] code,
                                       input logic hysteresis);
        return (reference * reference_weight(code, hysteresis) / ctotal - offset_top) / rail_gain();
    endfunction

    // Phases. CLK is gated by RUN, the rail is sampled as PH1 falls after CLK rises, the strobe
    // starts as CLK falls, and TICK (PH1 rising) follows DONE. A latch that does not resolve
    // within the low half of CLK leaves DEC and TICK where they were for that cycle.
    initial begin
        dec         = 1'b0;
        tick        = 1'b1;
        done        = 1'b0;
        energy      = 0.0;
        conversions = 0;
    end

    wire gated_clock = CLK & run;
    wire strobe      = ~CLK & run;

    always @(posedge gated_clock) begin
        if (tick) begin
            #2;
            // RUN falling within the delay leaves PH1 high
            if (run) begin
                tick              = 1'b0;
                done              = 1'b0;
                rail_sampled      = VIN;
                reference_sampled = VREF;
            end
        end
    end

    always @(posedge strobe) begin : compare
        real top;
        real wait_ns;
        if (!tick) begin
            top = transfer(rail_sampled, reference_sampled,
                           {CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}, hys) - offset_top;
            if (noise_top > 0.0)
                top = top + noise_top * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            comparator_input = top;
            energy      = energy + energy_conversion;
            conversions = conversions + 1;
            if ((top < 0.0 ? -top : top) > metastable_top) begin
                // regenerate
                wait_ns = decision_delay + latch_tau * $ln(1.0e-3 / (top < 0.0 ? -top : top));
                if (wait_ns < 1.0) wait_ns = 1.0;
                #(wait_ns);
                if (strobe) begin
                    dec  = top < 0.0;
                    done = 1'b1;
                    #3 tick = 1'b1;
                end
            end
        end
    end

    // power-down holds PH1 high
    always @(negedge run) tick = 1'b1;

    // controller RTL
    controller control (
        .CLK (CLK),
        .EN  (EN),
        .TICK(tick),
        .DEC (dec),
        .RUN (run),
        .HYS (hys),
        .PG  (PG)
    );

endmodule
