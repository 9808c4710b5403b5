// Conversion controller
module controller (
    input  logic CLK,
    input  logic EN,
    input  logic ENB,
    input  logic TICK,
    input  logic DECA,
    input  logic DECB,
    output logic RUN,
    output logic RUNB,
    output logic HYS,
    output logic HYSB,
    output logic PG,
    output logic PGB
);

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_b_meta;
    logic       enable_b_sync;
    logic       enable_b_held;
    logic       flag;
    logic       flag_b;
    logic [1:0] disagree_count;
    logic [1:0] disagree_count_b;

    // channel B runs only while both enables are high
    wire enable_both = EN & ENB;

    // synchronise EN on CLK
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // synchronise ENB on CLK
    always_ff @(posedge CLK or negedge enable_both) begin
        if (!enable_both) begin
            enable_b_meta <= 1'b0;
            enable_b_sync <= 1'b0;
        end else begin
            enable_b_meta <= 1'b1;
            enable_b_sync <= enable_b_meta;
        end
    end

    // hold RUNB until the next TICK
    // ENB low clears the synchroniser at once, but core B must leave its transfer state through
    // the phase generator's non-overlap, so RUNB falls only when both cores are in their sample state.
    always_ff @(posedge TICK or negedge EN) begin
        if (!EN)
            enable_b_held <= 1'b0;
        else
            enable_b_held <= enable_b_sync;
    end

    // vote on each decision of channel A
    // The third disagreeing decision toggles the flag, so the count never holds 3.
    always_ff @(posedge TICK or negedge EN) begin
        if (!EN) begin
            flag           <= 1'b0;
            disagree_count <= 2'd0;
        end else if (DECA == flag) begin
            disagree_count <= 2'd0;
        end else if (disagree_count == 2'd2) begin
            flag           <= ~flag;
            disagree_count <= 2'd0;
        end else begin
            disagree_count <= disagree_count + 2'd1;
        end
    end

    // vote on each decision of channel B
    // A TICK with RUNB low clears the vote, because DECB then still holds a decision from before
    // RUNB rose.
    always_ff @(posedge TICK or negedge enable_both) begin
        if (!enable_both) begin
            flag_b           <= 1'b0;
            disagree_count_b <= 2'd0;
        end else if (!RUNB) begin
            flag_b           <= 1'b0;
            disagree_count_b <= 2'd0;
        end else if (DECB == flag_b) begin
            disagree_count_b <= 2'd0;
        end else if (disagree_count_b == 2'd2) begin
            flag_b           <= ~flag_b;
            disagree_count_b <= 2'd0;
        end else begin
            disagree_count_b <= disagree_count_b + 2'd1;
        end
    end

    assign RUN  = enable_sync;
    assign RUNB = enable_sync & (enable_b_sync | enable_b_held);
    assign HYS  = flag;
    assign HYSB = flag_b;
    assign PG   = flag & EN;
    assign PGB  = flag_b & enable_both;

endmodule
