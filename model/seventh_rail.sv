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
    output logic PG,
    input  real  VINB,
    input  logic ENB,
    input  logic CODEB0,
    input  logic CODEB1,
    input  logic CODEB2,
    input  logic CODEB3,
    input  logic CODEB4,
    input  logic CODEB5,
    output logic PGB
);

    localparam integer CHANNEL_A = 0;
    localparam integer CHANNEL_B = 1;

    // Bank weights in units, C_total in units, and the comparator terms, one entry a channel. The
    // defaults are the nominal design; a fit overrides each through a plusarg of the same name,
    // with the suffix _b for channel B.
    real weight_rail       [2] = '{63.0, 63.0};
    real weight_offset     [2] = '{82.0, 82.0};
    real weight_hysteresis [2] = '{2.0, 2.0};
    real weight_bit        [2][6] = '{'{1.0, 2.0, 4.0, 8.0, 16.0, 32.0},
                                      '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0}};
    real ctotal            [2] = '{210.0, 210.0};
    real offset_top        [2] = '{0.0, 0.0};  // V at TOP (TOPB) minus REFP (REFPB) where DEC changes
    real attenuation       [2] = '{1.0, 0.93}; // from TOP (TOPB) to the preamp inputs
    real energy_conversion [2] = '{0.0, 0.0};  // J from VDD a conversion, and for channel B's slot
    real noise_top         = 0.0;    // V rms at the preamp inputs, an estimate from .noise at TOP
    real decision_delay    = 30.0;   // ns from the strobe to DONE with 1 mV at the preamp
    real latch_tau         = 3.0;    // ns of regeneration for each factor of e less input
    real metastable_top    = 1.0e-9; // V at the preamp below which the latch does not resolve
    real strobe_b_wait     = 300.0;  // ns from the end of IRST to strobe B, at least 200
    integer noise_seed     = 1;

    real    rail_sampled [2];
    real    reference_sampled;
    real    comparator_input [2];
    real    energy;
    integer conversions [2];
    integer decisions [2];
    logic   run;
    logic   runb;
    logic   hys;
    logic   hysb;
    logic   deca;
    logic   decb;
    logic   tick;
    logic   done;
    logic   sela;
    logic   irst;
    logic   selb;

    wire gated_clock = CLK & run;
    wire strobe      = ~CLK & run;

    // read a fitted parameter set
    initial begin : read_parameters
        real   value;
        string suffix [2];
        suffix = '{"", "_b"};
        foreach (suffix[channel]) begin
            if ($value$plusargs({"weight_rail", suffix[channel], "=%f"}, value))
                weight_rail[channel] = value;
            if ($value$plusargs({"weight_offset", suffix[channel], "=%f"}, value))
                weight_offset[channel] = value;
            if ($value$plusargs({"weight_hysteresis", suffix[channel], "=%f"}, value))
                weight_hysteresis[channel] = value;
            for (int i = 0; i < 6; i++)
                if ($value$plusargs({$sformatf("weight_bit%0d", i), suffix[channel], "=%f"}, value))
                    weight_bit[channel][i] = value;
            if ($value$plusargs({"ctotal", suffix[channel], "=%f"}, value)) ctotal[channel] = value;
            if ($value$plusargs({"offset_top", suffix[channel], "=%f"}, value)) offset_top[channel] = value;
            if ($value$plusargs({"energy_conversion", suffix[channel], "=%f"}, value))
                energy_conversion[channel] = value;
        end
        if ($value$plusargs("attenuation_b=%f", value)) attenuation[CHANNEL_B] = value;
        if ($value$plusargs("noise_top=%f", value)) noise_top = value;
        if ($value$plusargs("decision_delay=%f", value)) decision_delay = value;
        if ($value$plusargs("latch_tau=%f", value)) latch_tau = value;
        if ($value$plusargs("strobe_b_wait=%f", value)) strobe_b_wait = value;
        void'($value$plusargs("noise_seed=%d", noise_seed));
        if (strobe_b_wait < 200.0)
            $fatal(1, "seventh_rail: strobe_b_wait of %.1f ns is below 200 ns", strobe_b_wait);
    end

    // Charge balance on TOP (TOPB) after the transfer:
    //   dV = (VREF * N - VIN * weight_rail) / ctotal
    //   N = weight_offset + weight_hysteresis * (1 - HYS) + sum of weight_bit[i] * CODE[i]
    function automatic real reference_weight(input integer channel, input logic [5:0] code,
                                             input logic hysteresis);
        real weight;
        weight = weight_offset[channel] + (hysteresis ? 0.0 : weight_hysteresis[channel]);
        for (int i = 0; i < 6; i++)
            if (code[i]) weight += weight_bit[channel][i];
        return weight;
    endfunction

    function automatic real transfer(input integer channel, input real rail, input real reference,
                                     input logic [5:0] code, input logic hysteresis);
        return (reference * reference_weight(channel, code, hysteresis) - rail * weight_rail[channel])
               / ctotal[channel];
    endfunction

    // DEC is high when TOP falls below REFP by more than the comparator's offset, so a
    // positive offset lowers the trip point by offset_top / rail_gain() at the rail.
    function automatic logic decide(input integer channel, input real rail, input real reference,
                                    input logic [5:0] code, input logic hysteresis);
        return transfer(channel, rail, reference, code, hysteresis) < offset_top[channel];
    endfunction

    // gain from the rail to TOP, 0.3 nominal
    function automatic real rail_gain(input integer channel);
        return weight_rail[channel] / ctotal[channel];
    endfunction

    // rail where DEC changes, without noise: the offset at TOP is referred to the rail by the gain
    function automatic real trip_point(input integer channel, input real reference,
                                       input logic [5:0] code, input logic hysteresis);
        return (reference * reference_weight(channel, code, hysteresis) / ctotal[channel]
                - offset_top[channel]) / rail_gain(channel);
    endfunction

    function automatic logic [5:0] code(input integer channel);
        return channel == CHANNEL_A ? {CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}
                                    : {CODEB5, CODEB4, CODEB3, CODEB2, CODEB1, CODEB0};
    endfunction

    // Strobe one channel. Its TOP minus REFP reaches the preamp attenuated by the input selector,
    // and the latch takes longer the smaller that is. A latch that does not resolve within the low
    // half of CLK leaves the channel's DEC where it was and returns 0.
    task automatic compare(input integer channel, output logic resolved);
        real level;
        real magnitude;
        real wait_ns;
        level = attenuation[channel] * (transfer(channel, rail_sampled[channel], reference_sampled,
                                                 code(channel), channel == CHANNEL_A ? hys : hysb)
                                        - offset_top[channel]);
        if (noise_top > 0.0)
            level = level + noise_top * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        comparator_input[channel] = level;
        energy = energy + energy_conversion[channel];
        conversions[channel]++;
        resolved  = 1'b0;
        magnitude = level < 0.0 ? -level : level;
        if (magnitude > metastable_top) begin
            // regenerate
            wait_ns = decision_delay + latch_tau * $ln(1.0e-3 / magnitude);
            if (wait_ns < 1.0) wait_ns = 1.0;
            #(wait_ns);
            if (strobe) begin
                if (channel == CHANNEL_A)
                    deca = level < 0.0;
                else
                    decb = level < 0.0;
                decisions[channel]++;
                resolved = 1'b1;
            end
        end
    endtask

    // Phases. CLK is gated by RUN, both rails are sampled as PH1 falls after CLK rises, strobe A
    // starts as CLK falls, and with RUNB high the selector moves to channel B after DONE and strobe B
    // follows. TICK (PH1 rising) follows the last DONE. A slot that does not resolve within the low
    // half of CLK ends the cycle without TICK, so the controller counts no decision of that cycle
    // and the next strobe compares the same samples again.
    initial begin
        deca        = 1'b0;
        decb        = 1'b0;
        tick        = 1'b1;
        done        = 1'b0;
        sela        = 1'b1;
        irst        = 1'b0;
        selb        = 1'b0;
        energy      = 0.0;
        conversions = '{0, 0};
        decisions   = '{0, 0};
    end

    always @(posedge gated_clock) begin
        if (tick) begin
            #2;
            // RUN falling within the delay leaves PH1 high
            if (run) begin
                tick                    = 1'b0;
                done                    = 1'b0;
                rail_sampled[CHANNEL_A] = VIN;
                rail_sampled[CHANNEL_B] = VINB;
                reference_sampled       = VREF;
            end
        end
    end

    always @(posedge strobe) begin : slots
        logic resolved;
        if (!tick) begin
            sela = 1'b1;
            irst = 1'b0;
            selb = 1'b0;
            compare(CHANNEL_A, resolved);
            if (resolved) begin
                done = 1'b1;

                // move the preamp inputs to channel B through a reset
                if (runb) begin
                    #2 done = 1'b0;
                    sela = 1'b0;
                    #2 irst = 1'b1;
                    #5 irst = 1'b0;
                    #2 selb = 1'b1;
                    #(strobe_b_wait - 2.0);
                    resolved = 1'b0;
                    if (strobe) compare(CHANNEL_B, resolved);
                    if (resolved) done = 1'b1;
                end

                // return to the sample phase
                if (resolved) begin
                    #3 tick = 1'b1;
                    selb = 1'b0;
                    #2 sela = 1'b1;
                end
            end
        end
    end

    // power-down ends any slot and holds PH1 high and the selector on channel A
    always @(negedge run) begin
        disable slots;
        tick = 1'b1;
        sela = 1'b1;
        irst = 1'b0;
        selb = 1'b0;
    end

    // controller RTL
    controller control (
        .CLK (CLK),
        .EN  (EN),
        .ENB (ENB),
        .TICK(tick),
        .DECA(deca),
        .DECB(decb),
        .RUN (run),
        .RUNB(runb),
        .HYS (hys),
        .HYSB(hysb),
        .PG  (PG),
        .PGB (PGB)
    );

endmodule
