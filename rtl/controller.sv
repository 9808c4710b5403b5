// Conversion controller
module controller (
    input  logic CLK,
    input  logic EN,
    input  logic TICK,
    input  logic DEC,
    output logic RUN,
    output logic HYS,
    output logic PG
);

    logic       enable_meta;
    logic       enable_sync;
    logic       flag;
    logic [1:0] disagree_count;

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

    // vote on each decision
    // The third disagreeing decision toggles the flag, so the count never holds 3.
    always_ff @(posedge TICK or negedge EN) begin
        if (!EN) begin
            flag           <= 1'b0;
            disagree_count <= 2'd0;
        end else if (DEC == flag) begin
            disagree_count <= 2'd0;
        end else if (disagree_count == 2'd2) begin
            flag           <= ~flag;
            disagree_count <= 2'd0;
        end else begin
            disagree_count <= disagree_count + 2'd1;
        end
    end

    assign RUN = enable_sync;
    assign HYS = flag;
    assign PG  = flag & EN;

endmodule
