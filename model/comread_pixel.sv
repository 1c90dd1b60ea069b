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

    // injection efficiency, quadratic in ln(I) through the three points
    function automatic real efficiency(input real i);
        real x, x0, x1, x2;
        x  = $ln(i);
        x0 = $ln(CURRENT_LOW);
        x1 = $ln(CURRENT_MID);
        x2 = $ln(CURRENT_HIGH);
        return ETA_LOW  * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + ETA_MID  * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + ETA_HIGH * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // gate line turn-off step, linear between the points
    function automatic real turn_off_step(input real i);
        if (i <= 0.0)
            return STEP_DARK;
        if (i <= CURRENT_LOW)
            return STEP_DARK + (STEP_LOW - STEP_DARK) * i / CURRENT_LOW;
        if (i <= CURRENT_MID)
            return STEP_LOW + (STEP_MID - STEP_LOW) * (i - CURRENT_LOW) / (CURRENT_MID - CURRENT_LOW);
        if (i <= CURRENT_HIGH)
            return STEP_MID + (STEP_HIGH - STEP_MID) * (i - CURRENT_MID) / (CURRENT_HIGH - CURRENT_MID);
        return STEP_HIGH;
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
