// comread model parameters, design values

// The model bench writes a package of the same name with the figures of
// its block simulations at the corner. This one holds the values that the
// design aims at, for the sequencer bench, which no corner bears on.
package comread_parameters;

    // pixel
    parameter real V_RESET      = 0.20;      // integration node at the start of Tint (V)
    parameter real C_INT        = 0.5e-12;   // integration capacitance (F)
    parameter real STEP_DARK    = 0.0;       // dark pixel's drift over Tint and turn-off step (V)

    // efficiency and turn-off step at the calibration currents (A), which
    // integrate 0.50 to 2.25 V on 0.5 pF in 1.5 ms
    parameter int  CALIBRATION_POINTS = 8;
    const real CALIBRATION_CURRENT [CALIBRATION_POINTS] = '{0.50e-9 / 3, 0.75e-9 / 3, 0.90e-9 / 3,
        1.05e-9 / 3, 1.55e-9 / 3, 1.65e-9 / 3, 2.05e-9 / 3, 2.25e-9 / 3};
    const real CALIBRATION_ETA  [CALIBRATION_POINTS] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    const real CALIBRATION_STEP [CALIBRATION_POINTS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    // column amplifier
    parameter real V_CON        = 1.40;      // summing node reference (V)
    parameter real V_AMP_RESET  = 1.40;      // output after col_rst opens (V)
    parameter real C_A          = 0.5e-12;   // feedback capacitance (F)
    parameter real LOOP_GAIN    = 1.0e4;     // A*beta in the transfer phase
    parameter real V_SELECT     = 0.0;       // output step of the row select alone (V)

    // correlated double sampling
    parameter real V_CLAMP      = 1.50;      // clamp reference (V)
    parameter real CDS_GAIN     = 0.5;       // Cc/(Cc + Cs + parasitics)
    parameter real CDS_OFFSET   = 0.0;       // switch injection at zero signal (V)

    // output buffer
    parameter real BUFFER_GAIN   = 1.0;
    parameter real BUFFER_OFFSET = 0.0;      // at zero input (V)

    // output line, slew and settling over a slot
    parameter real MUX_SLEW_RISE = 10.0e6;   // V/s
    parameter real MUX_SLEW_FALL = 10.0e6;   // V/s
    parameter real MUX_TAU_RISE  = 30.0e-9;  // s
    parameter real MUX_TAU_FALL  = 30.0e-9;  // s
    parameter real MUX_INJECTION = 0.0;      // line step as the select opens (V)

endpackage
