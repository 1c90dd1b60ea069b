// comread column model
`timescale 1ns/1ps

module comread_column #(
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
    input  real               current [ROWS],
    output real               v_out,
    output real               v_line,
    output logic              pix_rst,
    output logic              gate_on,
    output logic              gate_hold,
    output logic              det_preset,
    output logic              col_rst,
    output logic              clamp,
    output logic              sample,
    output logic [ROWS-1:0]   row_sel,
    output logic              overrun,
    output logic [GROUPS-1:0] select_top,
    output logic [GROUPS-1:0] select_bottom
);

    real v_int [ROWS];
    real v_pixel;
    real v_amp;
    real v_hold;

    comread_readout #(
        .RESET_CYCLES (RESET_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .ROWS         (ROWS),
        .GROUPS       (GROUPS),
        .COLUMN_CYCLES(COLUMN_CYCLES),
        .ROW_CYCLES   (ROW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) readout (
        .clk          (clk),
        .rst_n        (rst_n),
        .int_in       (int_in),
        .pix_rst      (pix_rst),
        .gate_on      (gate_on),
        .gate_hold    (gate_hold),
        .det_preset   (det_preset),
        .col_rst      (col_rst),
        .clamp        (clamp),
        .sample       (sample),
        .row_sel      (row_sel),
        .overrun      (overrun),
        .scan_clock   (),
        .scan_token   (),
        .scan_enable  (),
        .select_top   (select_top),
        .select_bottom(select_bottom)
    );

    // pixels of the column
    for (genvar row = 0; row < ROWS; row++) begin : pixels
        comread_pixel pixel (
            .pix_rst(pix_rst),
            .gate_on(gate_on),
            .select (row_sel[row]),
            .current(current[row]),
            .v_int  (v_int[row])
        );
    end

    // the selected pixel on the column bus
    always @* begin
        v_pixel = comread_parameters::V_CON;
        for (int row = 0; row < ROWS; row++)
            if (row_sel[row])
                v_pixel = v_int[row];
    end

    comread_colamp amplifier (
        .col_rst(col_rst),
        .select (|row_sel),
        .v_pixel(v_pixel),
        .v_out  (v_amp)
    );

    comread_cds cds (
        .clamp (clamp),
        .sample(sample),
        .v_in  (v_amp),
        .v_hold(v_hold)
    );

    comread_outbuf buffer (
        .v_in (v_hold),
        .v_out(v_out)
    );

    // the column is group 0's first, on the top edge's first line
    comread_mux line (
        .select(select_top[0]),
        .v_in  (v_out),
        .v_line(v_line)
    );

endmodule
