// comread pixel model
`timescale 1ns/1ps

module comread_pixel
    import comread_parameters::*;
(
    input  logic pix_rst,
    input  logic gate_on,
    input  logic select,
    input  real  current,
    output real  v_int
);

    realtime t_start;

    // injection efficiency, piecewise linear in ln(I) through the
    // calibration points and held beyond the first and the last
    // eta = eta[k] + (eta[k+1] - eta[k]) ln(I/I[k]) / ln(I[k+1]/I[k])
    function automatic real efficiency(input real i);
        if (i <= CALIBRATION_CURRENT[0])
            return CALIBRATION_ETA[0];
        for (int point = 1; point < CALIBRATION_POINTS; point++)
            if (i <= CALIBRATION_CURRENT[point])
                return CALIBRATION_ETA[point - 1]
                     + (CALIBRATION_ETA[point] - CALIBRATION_ETA[point - 1])
                     * $ln(i / CALIBRATION_CURRENT[point - 1])
                     / $ln(CALIBRATION_CURRENT[point] / CALIBRATION_CURRENT[point - 1]);
        return CALIBRATION_ETA[CALIBRATION_POINTS - 1];
    endfunction

    // gate line turn-off step, linear in I from the dark pixel's through the
    // calibration points and held beyond the last; the dark pixel's also
    // holds its drift over Tint
    function automatic real turn_off_step(input real i);
        real at;
        real step;
        at   = 0.0;
        step = STEP_DARK;
        if (i <= 0.0)
            return STEP_DARK;
        for (int point = 0; point < CALIBRATION_POINTS; point++) begin
            if (i <= CALIBRATION_CURRENT[point])
                return step + (CALIBRATION_STEP[point] - step) * (i - at) / (CALIBRATION_CURRENT[point] - at);
            at   = CALIBRATION_CURRENT[point];
            step = CALIBRATION_STEP[point];
        end
        return step;
    endfunction

    typedef enum {RESETTING, INTEGRATING, HOLDING} phase_t;
    phase_t phase = RESETTING;

    initial v_int = V_RESET;

    // reset, integrate, and settle the charge as the gate line turns off
    // V = Vrst + eta*I*Tint/Cint, plus the turn-off step
    always @(pix_rst, gate_on) begin
        if (pix_rst) begin
            v_int = V_RESET;
            phase = RESETTING;
        end else if (phase == RESETTING && gate_on) begin
            t_start = $realtime;
            phase   = INTEGRATING;
        end else if (phase != HOLDING && !gate_on) begin
            v_int = V_RESET + turn_off_step(current);
            if (phase == INTEGRATING && current > 0.0)
                v_int += efficiency(current) * current * ($realtime - t_start) * 1e-9 / C_INT;
            phase = HOLDING;
        end
    end

    // the row read leaves Cint at the summing node level
    always @(negedge select)
        if (!pix_rst)
            v_int = V_CON;

endmodule
