// comread CDS model
`timescale 1ns/1ps

module comread_cds
    import comread_parameters::*;
(
    input  logic clamp,
    input  logic sample,
    input  real  v_in,
    output real  v_hold
);

    real v_reference;

    initial begin
        v_reference = V_AMP_RESET;
        v_hold      = V_CLAMP;
    end

    // clamp on the reset level, then follow the signal until sample opens
    // Vh = VCLAMP + Gcds (Vo - Vo,reset) + injection offset
    always @(clamp, sample, v_in) begin
        if (clamp) begin
            v_reference = v_in;
            if (sample)
                v_hold = V_CLAMP;
        end else if (sample) begin
            v_hold = V_CLAMP + CDS_GAIN * (v_in - v_reference) + CDS_OFFSET;
        end
    end

endmodule
