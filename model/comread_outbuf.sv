// comread output buffer model
`timescale 1ns/1ps

module comread_outbuf
    import comread_parameters::*;
(
    input  real v_in,
    output real v_out
);

    always @(v_in)
        v_out = BUFFER_GAIN * v_in + BUFFER_OFFSET;

endmodule
