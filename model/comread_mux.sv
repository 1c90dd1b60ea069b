// comread output line model
`timescale 1ns/1ps

module comread_mux
    import comread_parameters::*;
(
    input  logic select,
    input  real  v_in,
    output real  v_line
);

    real     v_start;
    real     v_held = 0.0;
    realtime t_close;
    logic    closed = 1'b0;

    // Slew at the limit of the step's direction until the error falls to
    // slew * tau, then settle with the time constant.
    function automatic real settle(real start, real target, real elapsed);
        real step;
        real slew;
        real tau;
        real knee;
        real slewing;
        step = target - start;
        slew = (step >= 0.0) ? MUX_SLEW_RISE : MUX_SLEW_FALL;
        tau  = (step >= 0.0) ? MUX_TAU_RISE : MUX_TAU_FALL;
        knee = ((step >= 0.0) ? step : -step) - slew * tau;
        if (knee <= 0.0)
            return target - step * $exp(-elapsed / tau);
        slewing = knee / slew;
        if (elapsed < slewing)
            return start + ((step >= 0.0) ? slew : -slew) * elapsed;
        return target - ((step >= 0.0) ? slew : -slew) * tau * $exp(-(elapsed - slewing) / tau);
    endfunction

    initial v_line = 0.0;

    // start from the line as the last slot left it
    always @(posedge select) begin
        if (select === 1'b1) begin
            closed  = 1'b1;
            t_close = $realtime;
            v_start = v_held;
        end
    end

    // the line at the slot's end, then the switch's release
    // A select that leaves X after reset opens no slot.
    always @(negedge select) begin
        if (closed) begin
            closed = 1'b0;
            v_line = settle(v_start, v_in, ($realtime - t_close) * 1e-9);
            v_held = v_line + MUX_INJECTION;
        end
    end

endmodule
