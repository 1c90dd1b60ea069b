// comread frame sequencer
`timescale 1ns/1ps

module comread_seq #(
    parameter int RESET_CYCLES  = 5000,
    parameter int PRESET_CYCLES = 2000,
    parameter int ROWS          = 4,
    parameter int GROUPS        = 2,
    parameter int COLUMN_CYCLES = 4,
    parameter int ROW_CYCLES    = 42 + GROUPS * COLUMN_CYCLES,
    parameter int SETTLE_CYCLES = 500
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            int_in,
    output logic            pix_rst,
    output logic            gate_on,
    output logic            gate_hold,
    output logic            det_preset,
    output logic            col_rst,
    output logic            clamp,
    output logic            sample,
    output logic [ROWS-1:0] row_sel,
    output logic            overrun,
    output logic            scan_clock,
    output logic            scan_token,
    output logic            scan_enable
);

    // clock index of each event within a row
    localparam int COL_RST_OFF  = 10;
    localparam int CLAMP_OFF    = 13;
    localparam int SELECT_ON    = 14;
    localparam int SAMPLE_OFF   = 39;
    localparam int SELECT_OFF   = 40;
    localparam int COL_RST_ON   = 41;

    // The column scan starts at clock 41, one group every COLUMN_CYCLES. Its
    // last boundary, clock ROW_CYCLES-1, only shifts the token out, and is
    // the guard clock before the next row's clamp and sample.
    localparam int TOKEN_ON     = 40;
    localparam int SCAN_START   = 41;

    // clock index of each event after the gate line turns off
    // The preset returns 0.5 us after the gate line turns off, while the
    // amplifier is still in reset, which takes the preset line's kick on the
    // column bus. It then holds every detector node at VDETREF until the
    // next preset window ends, so that a lit detector cannot lift its node
    // and drive current through the injection transistor of a row that
    // waits. The hold source gets the gate line only once the line has
    // reached VDETREF. It pulls the line below VDETREF slowly, and the line
    // couples into the column bus, so row 0 starts SETTLE_CYCLES after the
    // gate line turned off.
    localparam int PRESET_HOLD  = 5;
    localparam int HOLD_ON      = 10;

    localparam int START_CYCLES = (PRESET_CYCLES > RESET_CYCLES) ? PRESET_CYCLES : RESET_CYCLES;
    localparam int PHASE_CYCLES = (SETTLE_CYCLES > START_CYCLES) ? SETTLE_CYCLES : START_CYCLES;
    localparam int PHASE_BITS   = (PHASE_CYCLES > 0) ? $clog2(PHASE_CYCLES + 1) : 1;
    localparam int CLOCK_BITS = $clog2(ROW_CYCLES);
    localparam int ROW_BITS   = (ROWS > 1) ? $clog2(ROWS) : 1;
    localparam int SLOT_BITS  = (COLUMN_CYCLES > 1) ? $clog2(COLUMN_CYCLES) : 1;

    localparam logic [PHASE_BITS-1:0] RESET_LAST  = PHASE_BITS'(RESET_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] PRESET_LAST = PHASE_BITS'(PRESET_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] SETTLE_LAST = PHASE_BITS'(SETTLE_CYCLES - 1);
    localparam logic [PHASE_BITS-1:0] PRESET_BACK = PHASE_BITS'(PRESET_HOLD - 1);
    localparam logic [PHASE_BITS-1:0] HOLD_START  = PHASE_BITS'(HOLD_ON - 1);
    localparam logic [CLOCK_BITS-1:0] CLOCK_LAST  = CLOCK_BITS'(ROW_CYCLES - 1);
    localparam logic [ROW_BITS-1:0]   ROW_LAST    = ROW_BITS'(ROWS - 1);
    localparam logic [SLOT_BITS-1:0]  SLOT_LAST   = SLOT_BITS'(COLUMN_CYCLES - 1);

    // refuse timing that the phase machine cannot produce
    if (RESET_CYCLES < 1 || PRESET_CYCLES < 1)
        $error("RESET_CYCLES and PRESET_CYCLES must be at least 1");
    if (PRESET_CYCLES > RESET_CYCLES)
        $error("PRESET_CYCLES must not exceed RESET_CYCLES");
    if (GROUPS < 1)
        $error("GROUPS must be at least 1");
    if (COLUMN_CYCLES < 2 || COLUMN_CYCLES > 4)
        $error("COLUMN_CYCLES must be 2 to 4");
    if (ROW_CYCLES != SCAN_START + 1 + GROUPS * COLUMN_CYCLES)
        $error("ROW_CYCLES must equal 42 + GROUPS*COLUMN_CYCLES");
    if (SETTLE_CYCLES <= HOLD_ON)
        $error("SETTLE_CYCLES must be at least 11");

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        INTEGRATE,
        SETTLE,
        READOUT
    } state_t;

    state_t                state;
    logic [PHASE_BITS-1:0] phase_count;
    logic [CLOCK_BITS-1:0] row_clock;
    logic [ROW_BITS-1:0]   row;
    logic                  scanning;
    logic [SLOT_BITS-1:0]  slot_clock;

    logic int_meta;
    logic int_sync;
    logic int_last;
    logic int_rise;
    logic int_fall;

    logic [CLOCK_BITS-1:0] next_clock;
    logic [ROWS-1:0]       row_onehot;

    // synchronise INT and find its edges
    // The stages reset high, so that releasing rst_n while INT is high is
    // not taken for a rise. A frame needs INT seen low, then high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int_meta <= 1'b1;
            int_sync <= 1'b1;
            int_last <= 1'b1;
        end else begin
            int_meta <= int_in;
            int_sync <= int_meta;
            int_last <= int_sync;
        end
    end

    assign int_rise = int_sync & ~int_last;
    assign int_fall = ~int_sync & int_last;

    assign next_clock = (row_clock == CLOCK_LAST) ? '0 : row_clock + 1'b1;
    assign row_onehot = ROWS'(1) << row;

    // phase machine with registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase_count <= '0;
            row_clock   <= '0;
            row         <= '0;
            pix_rst     <= 1'b1;
            gate_on     <= 1'b0;
            gate_hold   <= 1'b0;
            det_preset  <= 1'b1;
            col_rst     <= 1'b1;
            clamp       <= 1'b1;
            sample      <= 1'b1;
            row_sel     <= '0;
            overrun     <= 1'b0;
            scanning    <= 1'b0;
            slot_clock  <= '0;
            scan_clock  <= 1'b0;
        end else begin
            overrun    <= 1'b0;
            scan_clock <= 1'b0;

            case (state)
                IDLE: begin
                    if (int_rise) begin
                        state       <= RESET;
                        phase_count <= '0;
                        gate_on     <= 1'b1;
                        det_preset  <= 1'b1;
                    end
                end

                RESET, INTEGRATE: begin
                    if (int_fall) begin
                        // A fall during the reset phase gives Tint = 0.
                        state       <= SETTLE;
                        phase_count <= '0;
                        pix_rst     <= 1'b0;
                        gate_on     <= 1'b0;
                        det_preset  <= 1'b0;
                    end else if (state == RESET) begin
                        phase_count <= phase_count + 1'b1;
                        if (phase_count == PRESET_LAST)
                            det_preset <= 1'b0;
                        if (phase_count == RESET_LAST) begin
                            state      <= INTEGRATE;
                            pix_rst    <= 1'b0;
                            det_preset <= 1'b0;
                        end
                    end
                end

                SETTLE: begin
                    if (int_rise)
                        overrun <= 1'b1;

                    phase_count <= phase_count + 1'b1;
                    if (phase_count == PRESET_BACK)
                        det_preset <= 1'b1;
                    if (phase_count == HOLD_START)
                        gate_hold <= 1'b1;
                    if (phase_count == SETTLE_LAST) begin
                        state     <= READOUT;
                        row_clock <= '0;
                        row       <= '0;
                    end
                end

                READOUT: begin
                    if (int_rise)
                        overrun <= 1'b1;

                    row_clock <= next_clock;

                    if (row_clock == CLOCK_LAST) begin
                        if (row == ROW_LAST) begin
                            state     <= IDLE;
                            pix_rst   <= 1'b1;
                            gate_hold <= 1'b0;
                        end else begin
                            row <= row + 1'b1;
                        end
                    end

                    // drive the row's switch events
                    case (next_clock)
                        0: begin
                            col_rst <= 1'b1;
                            clamp   <= 1'b1;
                            sample  <= 1'b1;
                        end
                        COL_RST_OFF: col_rst <= 1'b0;
                        CLAMP_OFF:   clamp   <= 1'b0;
                        SELECT_ON:   row_sel <= row_onehot;
                        SAMPLE_OFF:  sample  <= 1'b0;
                        SELECT_OFF:  row_sel <= '0;
                        COL_RST_ON:  col_rst <= 1'b1;
                        default: ;
                    endcase

                    // count the scan's slots and clock the chains at each boundary
                    if (next_clock == SCAN_START) begin
                        scanning   <= 1'b1;
                        slot_clock <= '0;
                        scan_clock <= 1'b1;
                    end else if (scanning) begin
                        slot_clock <= (slot_clock == SLOT_LAST) ? '0 : slot_clock + 1'b1;
                        scan_clock <= slot_clock == SLOT_LAST;
                        if (next_clock == CLOCK_LAST)
                            scanning <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // launch the token and the gating phase on the falling edge
    // The chains' first stage gets scan_clock last, some ns after the rising
    // edge, and would take a token launched on that edge one slot early. The
    // enable rises half a clock after each boundary and falls half a clock
    // before the next, so no select changes while the chains shift.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan_token  <= 1'b0;
            scan_enable <= 1'b0;
        end else begin
            scan_token  <= state == READOUT && row_clock == CLOCK_BITS'(TOKEN_ON);
            scan_enable <= scanning && slot_clock != SLOT_LAST;
        end
    end

endmodule
