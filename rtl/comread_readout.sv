// comread readout logic
`timescale 1ns/1ps

module comread_readout #(
    parameter int RESET_CYCLES  = 5000,
    parameter int PRESET_CYCLES = 2000,
    parameter int ROWS          = 4,
    parameter int GROUPS        = 2,
    parameter int COLUMN_CYCLES = 4,
    parameter int ROW_CYCLES    = 42 + GROUPS * COLUMN_CYCLES,
    parameter int SETTLE_CYCLES = 500
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              int_in,
    output logic              pix_rst,
    output logic              gate_on,
    output logic              gate_hold,
    output logic              det_preset,
    output logic              col_rst,
    output logic              clamp,
    output logic              sample,
    output logic [ROWS-1:0]   row_sel,
    output logic              overrun,
    output logic              scan_clock,
    output logic              scan_token,
    output logic              scan_enable,
    output logic [GROUPS-1:0] select_top,
    output logic [GROUPS-1:0] select_bottom
);

    comread_seq #(
        .RESET_CYCLES (RESET_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .ROWS         (ROWS),
        .GROUPS       (GROUPS),
        .COLUMN_CYCLES(COLUMN_CYCLES),
        .ROW_CYCLES   (ROW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .int_in     (int_in),
        .pix_rst    (pix_rst),
        .gate_on    (gate_on),
        .gate_hold  (gate_hold),
        .det_preset (det_preset),
        .col_rst    (col_rst),
        .clamp      (clamp),
        .sample     (sample),
        .row_sel    (row_sel),
        .overrun    (overrun),
        .scan_clock (scan_clock),
        .scan_token (scan_token),
        .scan_enable(scan_enable)
    );

    // chains along the top and bottom edges
    comread_colscan #(.GROUPS(GROUPS)) top_chain (
        .scan_clock(scan_clock),
        .rst_n     (rst_n),
        .token     (scan_token),
        .enable    (scan_enable),
        .select    (select_top)
    );

    comread_colscan #(.GROUPS(GROUPS)) bottom_chain (
        .scan_clock(scan_clock),
        .rst_n     (rst_n),
        .token     (scan_token),
        .enable    (scan_enable),
        .select    (select_bottom)
    );

endmodule
