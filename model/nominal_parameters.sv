// comread model parameters, design values

// The model bench writes a package of the same name with the figures of
// its block simulations at the corner. This one holds the values that the
// design aims at, for the sequencer bench, which no corner bears on.
package comread_parameters;

    // pixel
    parameter real V_RESET      = 0.20;      // integration node at the start of Tint (V)
    parameter real C_INT        = 0.5e-12;   // integration capacitance (F)
    parameter real CURRENT_LOW  = 0.2e-9;    // currents of the efficiency points (A)
    parameter real CURRENT_MID  = 0.425e-9;
    parameter real CURRENT_HIGH = 0.65e-9;
    parameter real ETA_LOW      = 1.0;       // injection efficiency at each point
    parameter real ETA_MID      = 1.0;
    parameter real ETA_HIGH     = 1.0;
    parameter real STEP_DARK    = 0.0;       // gate line turn-off step, MDI off (V)
    parameter real STEP_LOW     = 0.0;       // the same step, MDI conducting (V)
    parameter real STEP_MID     = 0.0;
    parameter real STEP_HIGH    = 0.0;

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

endpackage
