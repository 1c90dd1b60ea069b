// comread column amplifier model
`timescale 1ns/1ps

module comread_colamp
    import comread_parameters::*;
(
    input  logic col_rst,
    input  logic select,
    input  real  v_pixel,
    output real  v_out
);

    logic transferred = 1'b0;

    initial v_out = V_CON;

    // reset to VCON, then transfer Cint's charge onto Ca while selected
    // Vo = Vreset - (Cint/Ca) (V - VCON) / (1 + 1/(A beta)) + select step
    always @(col_rst, select, v_pixel) begin
        if (col_rst) begin
            v_out       = V_CON;
            transferred = 1'b0;
        end else if (select) begin
            v_out       = V_AMP_RESET - (C_INT / C_A) * (v_pixel - V_CON) / (1.0 + 1.0 / LOOP_GAIN) + V_SELECT;
            transferred = 1'b1;
        end else if (!transferred) begin
            v_out = V_AMP_RESET;
        end
    end

endmodule
