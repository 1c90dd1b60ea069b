// comread column scan chain
`timescale 1ns/1ps

// The two chains are logically identical, and synthesis would merge them
// into one, although they lie along opposite edges. Keep each its own.
(* keep_hierarchy *)
module comread_colscan #(
    parameter int GROUPS = 2
) (
    input  logic              scan_clock,
    input  logic              rst_n,
    input  logic              token,
    input  logic              enable,
    output logic [GROUPS-1:0] select
);

    logic [GROUPS-1:0] stage;

    // shift the token one group a boundary
    // The clock is routed in from the last group, so every stage is clocked
    // before the stage that feeds it, and skew along the chain cannot cause a
    // hold failure. The first stage is clocked last, which is why the token
    // and the enable must be launched on the falling edge.
    always_ff @(posedge scan_clock or negedge rst_n) begin
        if (!rst_n)
            stage <= '0;
        else
            stage <= GROUPS'({stage, token});
    end

    // gate each group with the non-overlap phase
    assign select = stage & {GROUPS{enable}};

endmodule
