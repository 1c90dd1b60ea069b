// comread sequencer testbench
`timescale 1ns/1ps

module sequencer_tb
    import comread_parameters::*;
#(
    parameter int RESET_CYCLES  = 5000,
    parameter int PRESET_CYCLES = 2000,
    parameter int ROWS          = 4,
    parameter int GROUPS        = 2,
    parameter int COLUMN_CYCLES = 4,
    parameter int ROW_CYCLES    = 42 + GROUPS * COLUMN_CYCLES,
    parameter int SETTLE_CYCLES = 500,
    parameter bit ONE_FRAME     = 0
);

    localparam int  PERIOD      = 100;      // ns
    localparam int  DRIVE_DELAY = 30;       // ns after a rising edge
    localparam int  FULL_TINT   = 15000;    // clocks, 1.5 ms
    localparam real TOLERANCE   = 1e-6;     // V
    localparam real FULL_CURRENT = 0.65e-9; // A, full scale in 1.5 ms

    // clock of each event within a row
    localparam int COL_RST_OFF = 10;
    localparam int CLAMP_OFF   = 13;
    localparam int SELECT_ON   = 14;
    localparam int SAMPLE_OFF  = 39;
    localparam int SELECT_OFF  = 40;
    localparam int COL_RST_ON  = 41;

    // clock of the scan within a row
    localparam int TOKEN_ON   = 40;
    localparam int SCAN_START = 41;
    localparam int GUARD      = ROW_CYCLES - 1;

    // clock of each event after gate_on falls
    localparam int PRESET_HOLD = 5;
    localparam int HOLD_ON     = 10;

    localparam int READOUT_CYCLES = ROWS * ROW_CYCLES;

    logic            clk = 1'b0;
    logic            rst_n;
    logic            int_in;
    real             current [ROWS];
    real             v_out;
    logic            pix_rst;
    logic            gate_on;
    logic            gate_hold;
    logic            det_preset;
    logic            col_rst;
    logic            clamp;
    logic            sample;
    logic [ROWS-1:0] row_sel;
    logic            overrun;

    logic [GROUPS-1:0] select_top;
    logic [GROUPS-1:0] select_bottom;

    comread_column #(
        .RESET_CYCLES (RESET_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .ROWS         (ROWS),
        .GROUPS       (GROUPS),
        .COLUMN_CYCLES(COLUMN_CYCLES),
        .ROW_CYCLES   (ROW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) column (
        .clk          (clk),
        .rst_n        (rst_n),
        .int_in       (int_in),
        .current      (current),
        .v_out        (v_out),
        .pix_rst      (pix_rst),
        .gate_on      (gate_on),
        .gate_hold    (gate_hold),
        .det_preset   (det_preset),
        .col_rst      (col_rst),
        .clamp        (clamp),
        .sample       (sample),
        .row_sel      (row_sel),
        .overrun      (overrun),
        .select_top   (select_top),
        .select_bottom(select_bottom)
    );

    // the scan's own signals and the chains, which the column keeps inside
    wire              scan_clock    = column.readout.scan_clock;
    wire              scan_token    = column.readout.scan_token;
    wire              scan_enable   = column.readout.scan_enable;
    wire [GROUPS-1:0] top_stages    = column.readout.top_chain.stage;
    wire [GROUPS-1:0] bottom_stages = column.readout.bottom_chain.stage;

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic expect_count(string what, int seen, int expected);
        if (seen != expected)
            fail($sformatf("%s: expected %0d, seen %0d", what, expected, seen));
    endtask

    function automatic int smaller(int a, int b);
        return (a < b) ? a : b;
    endfunction

    // Expected output voltage

    // injection efficiency, straight in ln(I) between the calibration
    // points and flat beyond them
    function automatic real efficiency(real i);
        int last;
        real share;
        last = CALIBRATION_POINTS - 1;
        if (i <= CALIBRATION_CURRENT[0])
            return CALIBRATION_ETA[0];
        if (i >= CALIBRATION_CURRENT[last])
            return CALIBRATION_ETA[last];
        for (int point = 0; point < last; point++)
            if (i < CALIBRATION_CURRENT[point + 1]) begin
                share = $ln(i / CALIBRATION_CURRENT[point])
                      / $ln(CALIBRATION_CURRENT[point + 1] / CALIBRATION_CURRENT[point]);
                return CALIBRATION_ETA[point] + share * (CALIBRATION_ETA[point + 1] - CALIBRATION_ETA[point]);
            end
        return CALIBRATION_ETA[last];
    endfunction

    // gate line turn-off step, straight in I from no current through the
    // calibration points and flat beyond them
    function automatic real turn_off_step(real i);
        real below;
        real step;
        if (i <= 0.0)
            return STEP_DARK;
        below = 0.0;
        step  = STEP_DARK;
        for (int point = 0; point < CALIBRATION_POINTS; point++) begin
            if (i < CALIBRATION_CURRENT[point])
                return step + (CALIBRATION_STEP[point] - step) * (i - below) / (CALIBRATION_CURRENT[point] - below);
            below = CALIBRATION_CURRENT[point];
            step  = CALIBRATION_STEP[point];
        end
        return step;
    endfunction

    // pixel, amplifier, CDS and buffer in turn
    // The CDS reference is the amplifier output after col_rst opens, which
    // is V_AMP_RESET, because no row is selected while clamp is on.
    function automatic real expected_output(real i, real tint);
        real v_pixel;
        real v_amplifier;
        real v_hold;
        v_pixel = V_RESET + turn_off_step(i);
        if (i > 0.0)
            v_pixel += efficiency(i) * i * tint / C_INT;
        v_amplifier = V_AMP_RESET - (C_INT / C_A) * (v_pixel - V_CON) / (1.0 + 1.0 / LOOP_GAIN) + V_SELECT;
        v_hold      = V_CLAMP + CDS_GAIN * (v_amplifier - V_AMP_RESET) + CDS_OFFSET;
        return BUFFER_GAIN * v_hold + BUFFER_OFFSET;
    endfunction

    // Monitor
    // Outputs change on the rising edge and are sampled on the falling
    // edge, so an edge seen at a falling edge belongs to the clock counted
    // just before it.

    int cycle = 0;

    always @(posedge clk)
        cycle <= cycle + 1;

    // frame records
    int frame_starts    = 0;
    int readouts        = 0;
    int overruns        = 0;
    int settle_overruns = 0;
    int last_window;
    int last_reset;
    int last_preset;
    int last_tint;
    int last_preset_back;
    int last_hold;
    int last_settle;
    int rows_read;

    // closings of col_rst, clamp and sample in the readout, and the time of the last
    int  closes [3];
    time last_close [3];

    function automatic string closing_name(int index);
        case (index)
            0:       return "col_rst";
            1:       return "clamp";
            default: return "sample";
        endcase
    endfunction

    // monitor state
    // reading runs from the fall of gate_on, through the settle phase and
    // the rows, to the rise of pix_rst.
    bit        in_frame     = 1'b0;
    bit        reading      = 1'b0;
    bit        reset_pulsed = 1'b0;
    bit [15:0] off_pattern  = '0;
    int        frame_start;
    int        preset_fall;
    int        reset_fall;
    int        gate_fall;
    int        preset_back;
    int        hold_rise;
    int        row_start;
    int        overrun_rise;
    logic      was_pix_rst;
    logic      was_gate_on;
    logic      was_gate_hold;
    logic      was_det_preset;
    logic      was_col_rst;
    logic      was_overrun;

    always @(negedge rst_n)
        reset_pulsed = 1'b1;

    // selected rows as text, short enough for 512 rows
    function automatic string rows_text(logic [ROWS-1:0] value);
        string text;
        if ($isunknown(value))
            return "unknown";
        if (value == '0)
            return "none";
        text = "";
        for (int row = 0; row < ROWS; row++)
            if (value[row])
                text = {text, (text == "") ? "" : " ", $sformatf("%0d", row)};
        return {"row ", text};
    endfunction

    // report a mismatch once, when it starts
    task automatic report_level(int index, string message);
        if (!off_pattern[index])
            fail(message);
        off_pattern[index] = 1'b1;
    endtask

    // clocks from a recorded edge to the fall of gate_on, or -1 if it was not seen
    function automatic int since_gate_fall(int edge_cycle);
        return (edge_cycle < 0) ? -1 : edge_cycle - gate_fall;
    endfunction

    task automatic watch_frame();
        if (gate_on && !was_gate_on) begin
            frame_starts++;
            if (in_frame || reading)
                fail($sformatf("clock %0d: gate_on rose inside a frame", cycle));
            if (pix_rst !== 1'b1)
                fail($sformatf("clock %0d: frame started with pix_rst %b, expected 1", cycle, pix_rst));
            if (det_preset !== 1'b1)
                fail($sformatf("clock %0d: frame started with det_preset %b, expected 1", cycle, det_preset));
            in_frame    = 1'b1;
            frame_start = cycle;
            preset_fall = -1;
            reset_fall  = -1;
        end else if (det_preset && !was_det_preset) begin
            if (!reading || cycle - gate_fall != PRESET_HOLD)
                fail($sformatf("clock %0d: det_preset rose, expected %0d clocks after gate_on fell", cycle, PRESET_HOLD));
            preset_back = cycle;
        end

        if (!det_preset && was_det_preset) begin
            if (!in_frame)
                fail($sformatf("clock %0d: det_preset fell outside a frame", cycle));
            preset_fall = cycle;
        end

        if (!pix_rst && was_pix_rst) begin
            if (!in_frame)
                fail($sformatf("clock %0d: pix_rst fell outside a frame", cycle));
            reset_fall = cycle;
        end

        if (!gate_on && was_gate_on) begin
            if (!in_frame) begin
                fail($sformatf("clock %0d: gate_on fell outside a frame", cycle));
            end else begin
                if (pix_rst !== 1'b0)
                    fail($sformatf("clock %0d: pix_rst %b at the end of integration, expected 0", cycle, pix_rst));
                if (det_preset !== 1'b0)
                    fail($sformatf("clock %0d: det_preset %b at the end of integration, expected 0", cycle, det_preset));
                last_window = cycle - frame_start;
                last_preset = preset_fall - frame_start;
                last_reset  = reset_fall - frame_start;
                last_tint   = cycle - reset_fall;
                in_frame    = 1'b0;
                reading     = 1'b1;
                gate_fall   = cycle;
                preset_back = -1;
                hold_rise   = -1;
                row_start   = -1;
                rows_read   = 0;
                for (int index = 0; index < 3; index++)
                    closes[index] = 0;
            end
        end

        // hold the detector nodes from the hold point to the next preset window's end
        if (!in_frame && det_preset !== (!reading || cycle - gate_fall >= PRESET_HOLD))
            report_level(5, $sformatf("clock %0d: det_preset %b outside integration", cycle, det_preset));
        else
            off_pattern[5] = 1'b0;

        if (gate_hold && !was_gate_hold) begin
            if (!reading || cycle - gate_fall != HOLD_ON)
                fail($sformatf("clock %0d: gate_hold rose, expected %0d clocks after gate_on fell", cycle, HOLD_ON));
            hold_rise = cycle;
        end

        if (!gate_hold && was_gate_hold) begin
            if (!reading || cycle - gate_fall != SETTLE_CYCLES + READOUT_CYCLES)
                fail($sformatf("clock %0d: gate_hold fell, expected at the end of a readout", cycle));
        end

        // row 0 starts COL_RST_OFF clocks before its col_rst opens
        if (!col_rst && was_col_rst && reading && row_start < 0)
            row_start = cycle - COL_RST_OFF;

        if (pix_rst && !was_pix_rst) begin
            if (!reading || cycle - gate_fall != SETTLE_CYCLES + READOUT_CYCLES)
                fail($sformatf("clock %0d: pix_rst rose, expected at the end of a readout", cycle));
            last_preset_back = since_gate_fall(preset_back);
            last_hold        = since_gate_fall(hold_rise);
            last_settle      = since_gate_fall(row_start);
            for (int index = 0; index < 3; index++)
                expect_count($sformatf("clock %0d: %s closings in the readout", cycle, closing_name(index)),
                             closes[index], ROWS);
            reading = 1'b0;
            readouts++;
        end

        // gate line on the hold source from HOLD_ON to the end of the readout
        if (gate_hold !== (reading && cycle - gate_fall >= HOLD_ON))
            report_level(6, $sformatf("clock %0d: gate_hold %b, expected %b", cycle, gate_hold,
                                      reading && cycle - gate_fall >= HOLD_ON));
        else
            off_pattern[6] = 1'b0;

        if (gate_on === 1'b1 && gate_hold === 1'b1)
            report_level(7, $sformatf("clock %0d: gate_on and gate_hold high together", cycle));
        else
            off_pattern[7] = 1'b0;
    endtask

    // levels of col_rst, clamp, sample and row_sel at each clock
    task automatic watch_rows();
        int              position;
        int              row;
        int              clock;
        bit              in_rows;
        string           where;
        logic            want_col_rst;
        logic            want_clamp;
        logic            want_sample;
        logic [ROWS-1:0] want_row_sel;
        real             expected;

        position = cycle - gate_fall - SETTLE_CYCLES;
        row      = position / ROW_CYCLES;
        clock    = position % ROW_CYCLES;
        in_rows  = reading && position >= 0 && position < READOUT_CYCLES;

        if (in_rows) begin
            want_col_rst = !(clock >= COL_RST_OFF && clock < COL_RST_ON);
            want_clamp   = clock < CLAMP_OFF;
            want_sample  = clock < SAMPLE_OFF;
            want_row_sel = (clock >= SELECT_ON && clock < SELECT_OFF) ? ROWS'(1) << row : '0;
        end else begin
            want_col_rst = 1'b1;
            want_clamp   = 1'b1;
            want_sample  = 1'b1;
            want_row_sel = '0;
        end

        // build the messages only on a mismatch, to keep long runs fast
        if (col_rst !== want_col_rst || clamp !== want_clamp || sample !== want_sample
                || row_sel !== want_row_sel || !$onehot0(row_sel)) begin
            if (in_rows)
                where = $sformatf("row %0d clock %0d", row, clock);
            else if (reading)
                where = $sformatf("settle clock %0d", cycle - gate_fall);
            else
                where = $sformatf("clock %0d outside a readout", cycle);
            if (col_rst !== want_col_rst)
                report_level(0, $sformatf("%s: col_rst %b, expected %b", where, col_rst, want_col_rst));
            if (clamp !== want_clamp)
                report_level(1, $sformatf("%s: clamp %b, expected %b", where, clamp, want_clamp));
            if (sample !== want_sample)
                report_level(2, $sformatf("%s: sample %b, expected %b", where, sample, want_sample));
            if (row_sel !== want_row_sel)
                report_level(3, $sformatf("%s: row_sel %s, expected %s", where, rows_text(row_sel), rows_text(want_row_sel)));
            if (!$onehot0(row_sel))
                report_level(4, $sformatf("%s: %s selected at once", where, rows_text(row_sel)));
        end
        if (col_rst === want_col_rst) off_pattern[0] = 1'b0;
        if (clamp === want_clamp)     off_pattern[1] = 1'b0;
        if (sample === want_sample)   off_pattern[2] = 1'b0;
        if (row_sel === want_row_sel) off_pattern[3] = 1'b0;
        if ($onehot0(row_sel))        off_pattern[4] = 1'b0;

        // check the held output at the last clock of the row
        if (in_rows && clock == ROW_CYCLES - 1) begin
            expected = expected_output(current[row], last_tint * PERIOD * 1e-9);
            if (!(v_out >= expected - TOLERANCE && v_out <= expected + TOLERANCE))
                fail($sformatf("row %0d: v_out %.6f V, expected %.6f V for %.3g A over %0d clocks",
                               row, v_out, expected, current[row], last_tint));
            rows_read++;
        end
    endtask

    task automatic watch_overrun();
        if (overrun && !was_overrun) begin
            overruns++;
            overrun_rise = cycle;
            if (!reading)
                fail($sformatf("clock %0d: overrun rose outside the settle phase and the readout", cycle));
            else if (cycle - gate_fall < SETTLE_CYCLES)
                settle_overruns++;
        end
        if (overrun && was_overrun && cycle == overrun_rise + 1)
            fail($sformatf("clock %0d: overrun still high, expected a pulse of 1 clock", cycle));
    endtask

    // Column scan
    // The token and the enable change on the falling edge, so the scan is
    // sampled 25 ns after each clock edge, and each select is also checked
    // whenever it changes, against the time since its row's clock 0.

    localparam int SLOT_TIME = COLUMN_CYCLES * PERIOD;
    localparam int OPEN_TIME = SCAN_START * PERIOD + PERIOD / 2;

    bit                scan_row        = 1'b0;
    time               row_time;
    int                scan_mismatches = 0;
    int                select_rises    = 0;
    int                edge_reports    = 0;
    time               last_open       = 0;
    logic [GROUPS-1:0] was_top         = '0;
    logic [GROUPS-1:0] was_bottom      = '0;

    // selects due at a time in ns after the row's clock 0
    // Group g is selected from 50 ns after its boundary, clock 41 + g *
    // COLUMN_CYCLES, to 50 ns before the next one.
    function automatic logic [GROUPS-1:0] want_select(time offset);
        time group;
        if (offset < OPEN_TIME)
            return '0;
        group = (offset - OPEN_TIME) / SLOT_TIME;
        if (group >= GROUPS || (offset - OPEN_TIME) % SLOT_TIME >= SLOT_TIME - PERIOD)
            return '0;
        return GROUPS'(1) << group;
    endfunction

    // boundaries from clock 41 to the guard clock
    function automatic bit is_boundary(int clock);
        return clock >= SCAN_START && clock <= GUARD && (clock - SCAN_START) % COLUMN_CYCLES == 0;
    endfunction

    // selected groups as text, short enough for 160 groups
    function automatic string groups_text(logic [GROUPS-1:0] value);
        string text;
        if ($isunknown(value))
            return "unknown";
        if (value == '0)
            return "none";
        text = "";
        for (int group = 0; group < GROUPS; group++)
            if (value[group])
                text = {text, (text == "") ? "" : " ", $sformatf("%0d", group)};
        return {"group ", text};
    endfunction

    // where in the row a select was found closed out of turn
    function automatic string scan_place(int clock, time offset);
        if (clock == GUARD)
            return " in the guard clock";
        if (clock == 0)
            return " at clock 0, with clamp and sample closed";
        for (int boundary = 0; boundary <= GROUPS; boundary++)
            if (offset >= (SCAN_START + boundary * COLUMN_CYCLES) * PERIOD - PERIOD / 2
                    && offset < (SCAN_START + boundary * COLUMN_CYCLES) * PERIOD + PERIOD / 2)
                return $sformatf(" within 50 ns of boundary %0d", boundary);
        return "";
    endfunction

    task automatic watch_scan();
        int                position;
        int                row;
        int                clock;
        bit                in_rows;
        time               offset;
        string             where;
        string             place;
        logic [GROUPS-1:0] want;
        logic              want_clock;
        logic              want_token;
        logic              want_enable;

        position = cycle - gate_fall - SETTLE_CYCLES;
        row      = position / ROW_CYCLES;
        clock    = position % ROW_CYCLES;
        in_rows  = reading && position >= 0 && position < READOUT_CYCLES;
        offset   = clock * PERIOD + PERIOD / 4 + (clk ? 0 : PERIOD / 2);

        // take the row's start from its clock 0
        if (in_rows && clock == 0 && clk) begin
            scan_row = 1'b1;
            row_time = $time - PERIOD / 4;
        end else if (!in_rows) begin
            scan_row = 1'b0;
        end

        if (in_rows) begin
            want        = want_select(offset);
            want_clock  = is_boundary(clock);
            want_token  = offset >= TOKEN_ON * PERIOD + PERIOD / 2 && offset < OPEN_TIME;
            want_enable = want != '0;
        end else begin
            want        = '0;
            want_clock  = 1'b0;
            want_token  = 1'b0;
            want_enable = 1'b0;
        end

        if (select_top !== want || select_bottom !== want || scan_clock !== want_clock
                || scan_token !== want_token || scan_enable !== want_enable
                || !$onehot0(select_top) || !$onehot0(select_bottom)) begin
            scan_mismatches++;
            if (in_rows && clk)
                where = $sformatf("row %0d clock %0d, 25 ns after the rising edge", row, clock);
            else if (in_rows)
                where = $sformatf("row %0d clock %0d, 25 ns after the falling edge", row, clock);
            else
                where = $sformatf("clock %0d outside the rows", cycle);
            place = "";
            if (want == '0)
                place = scan_place(clock, offset);
            if (select_top !== want)
                report_level(8, $sformatf("%s: select_top %s, expected %s%s", where, groups_text(select_top),
                                          groups_text(want), place));
            if (select_bottom !== want)
                report_level(9, $sformatf("%s: select_bottom %s, expected %s%s", where, groups_text(select_bottom),
                                          groups_text(want), place));
            if (!$onehot0(select_top))
                report_level(10, $sformatf("%s: %s selected at once on the top edge", where, groups_text(select_top)));
            if (!$onehot0(select_bottom))
                report_level(11, $sformatf("%s: %s selected at once on the bottom edge", where, groups_text(select_bottom)));
            if (scan_clock !== want_clock)
                report_level(12, $sformatf("%s: scan_clock %b, expected %b", where, scan_clock, want_clock));
            if (scan_token !== want_token)
                report_level(13, $sformatf("%s: scan_token %b, expected %b", where, scan_token, want_token));
            if (scan_enable !== want_enable)
                report_level(14, $sformatf("%s: scan_enable %b, expected %b", where, scan_enable, want_enable));
        end
        if (select_top === want)           off_pattern[8]  = 1'b0;
        if (select_bottom === want)        off_pattern[9]  = 1'b0;
        if ($onehot0(select_top))          off_pattern[10] = 1'b0;
        if ($onehot0(select_bottom))       off_pattern[11] = 1'b0;
        if (scan_clock === want_clock)     off_pattern[12] = 1'b0;
        if (scan_token === want_token)     off_pattern[13] = 1'b0;
        if (scan_enable === want_enable)   off_pattern[14] = 1'b0;
    endtask

    // a select's change against the time since its row's clock 0
    // rst_n clears the chains at any time, which pulse_reset checks.
    task automatic watch_select(string edge_name, logic [GROUPS-1:0] value, logic [GROUPS-1:0] previous);
        logic [GROUPS-1:0] want;
        if ((value & ~previous) != '0)
            select_rises++;
        if (previous != '0 && value == '0)
            last_open = $time;
        if (rst_n !== 1'b1)
            return;
        want = scan_row ? want_select($time - row_time) : '0;
        if (value !== want) begin
            scan_mismatches++;
            edge_reports++;
            if (edge_reports <= 20)
                fail($sformatf("%0d ns, %0d ns after %s: select_%s became %s, expected %s", $time,
                               scan_row ? $time - row_time : 0, scan_row ? "clock 0 of the row" : "no row start",
                               edge_name, groups_text(value), groups_text(want)));
            else
                failures++;     // counted, no longer printed
        end
    endtask

    always @(select_top) begin
        watch_select("top", select_top, was_top);
        was_top = select_top;
    end

    always @(select_bottom) begin
        watch_select("bottom", select_bottom, was_bottom);
        was_bottom = select_bottom;
    end

    // guard clock: the last select opened a clock or more before clamp and sample close
    always @(posedge clamp or posedge sample) begin
        #1;
        if (rst_n && reading) begin
            if (select_top !== '0 || select_bottom !== '0)
                fail($sformatf("%0d ns: clamp and sample closed with select_top %s and select_bottom %s",
                               $time - 1, groups_text(select_top), groups_text(select_bottom)));
            else if ($time - 1 - last_open < PERIOD)
                fail($sformatf("%0d ns: clamp and sample closed %0d ns after a select opened, expected a guard clock",
                               $time - 1, $time - 1 - last_open));
        end
    end

    // row length: ROW_CYCLES clocks from each closing to the next
    task automatic watch_closing(int index);
        if (rst_n !== 1'b1 || !reading)
            return;
        if (closes[index] > 0 && $time - last_close[index] != ROW_CYCLES * PERIOD)
            fail($sformatf("%0d ns: %s closed %0d ns after its last closing, expected %0d clocks",
                           $time, closing_name(index), $time - last_close[index], ROW_CYCLES));
        closes[index]++;
        last_close[index] = $time;
    endtask

    always @(posedge col_rst) watch_closing(0);
    always @(posedge clamp)   watch_closing(1);
    always @(posedge sample)  watch_closing(2);

    // sample the scan 25 ns after every clock edge
    always @(clk) begin
        #(PERIOD / 4);
        if (!rst_n || reset_pulsed)
            scan_row = 1'b0;
        else
            watch_scan();
    end

    always @(negedge clk) begin
        // drop the frame in progress on any reset
        if (!rst_n || reset_pulsed) begin
            reset_pulsed = 1'b0;
            in_frame     = 1'b0;
            reading      = 1'b0;
            off_pattern  = '0;
        end else begin
            watch_frame();
            watch_rows();
            watch_overrun();
        end
        was_pix_rst    = pix_rst;
        was_gate_on    = gate_on;
        was_gate_hold  = gate_hold;
        was_det_preset = det_preset;
        was_col_rst    = col_rst;
        was_overrun    = overrun;
    end

    // Stimulus

    // wait for rising edges, then move off the edge
    task automatic pause(int clocks);
        repeat (clocks) @(posedge clk);
        #DRIVE_DELAY;
    endtask

    task automatic expect_reset_values(string label);
        if (pix_rst !== 1'b1)    fail($sformatf("%s: pix_rst %b, expected 1", label, pix_rst));
        if (gate_on !== 1'b0)    fail($sformatf("%s: gate_on %b, expected 0", label, gate_on));
        if (gate_hold !== 1'b0)  fail($sformatf("%s: gate_hold %b, expected 0", label, gate_hold));
        if (det_preset !== 1'b1) fail($sformatf("%s: det_preset %b, expected 1", label, det_preset));
        if (col_rst !== 1'b1)    fail($sformatf("%s: col_rst %b, expected 1", label, col_rst));
        if (clamp !== 1'b1)      fail($sformatf("%s: clamp %b, expected 1", label, clamp));
        if (sample !== 1'b1)     fail($sformatf("%s: sample %b, expected 1", label, sample));
        if (row_sel !== '0)      fail($sformatf("%s: row_sel %s, expected none", label, rows_text(row_sel)));
        if (overrun !== 1'b0)    fail($sformatf("%s: overrun %b, expected 0", label, overrun));

        // the scan and both chains
        if (select_top !== '0)    fail($sformatf("%s: select_top %s, expected none", label, groups_text(select_top)));
        if (select_bottom !== '0) fail($sformatf("%s: select_bottom %s, expected none", label, groups_text(select_bottom)));
        if (top_stages !== '0)    fail($sformatf("%s: top chain holds %s, expected none", label, groups_text(top_stages)));
        if (bottom_stages !== '0) fail($sformatf("%s: bottom chain holds %s, expected none", label, groups_text(bottom_stages)));
        if (scan_clock !== 1'b0)  fail($sformatf("%s: scan_clock %b, expected 0", label, scan_clock));
        if (scan_token !== 1'b0)  fail($sformatf("%s: scan_token %b, expected 0", label, scan_token));
        if (scan_enable !== 1'b0) fail($sformatf("%s: scan_enable %b, expected 0", label, scan_enable));
    endtask

    // assert rst_n between clock edges, hold it, then release it
    task automatic pulse_reset(string label, int clocks);
        rst_n = 1'b0;
        #1;
        expect_reset_values({label, ", 1 ns after rst_n fell"});
        pause(clocks);
        expect_reset_values({label, ", at the end of the reset"});
        rst_n = 1'b1;
    endtask

    task automatic expect_no_frame(string label, int clocks);
        int starts;
        starts = frame_starts;
        pause(clocks);
        expect_count({label, ": frames started"}, frame_starts - starts, 0);
        if (gate_on !== 1'b0)
            fail($sformatf("%s: gate_on %b, expected 0", label, gate_on));
        if (gate_hold !== 1'b0)
            fail($sformatf("%s: gate_hold %b, expected 0", label, gate_hold));
    endtask

    // INT high for a window of clocks, leaving INT low
    task automatic drive_window(string label, int window);
        $display("%s: INT high for %0d clocks", label, window);
        int_in = 1'b1;
        pause(window);
        int_in = 1'b0;
    endtask

    task automatic await_readout(string label, int done);
        int clocks;
        clocks = 0;
        while (readouts == done && clocks < SETTLE_CYCLES + READOUT_CYCLES + 20) begin
            @(posedge clk);
            clocks++;
        end
        #DRIVE_DELAY;
        if (readouts == done)
            fail($sformatf("%s: readout did not end within the %0d clocks waited", label, clocks));
    endtask

    // phase lengths of the last frame against its INT window
    task automatic check_frame(string label, int window, int starts);
        int reset;
        reset = smaller(window, RESET_CYCLES);
        expect_count({label, ": frames started"}, frame_starts - starts, 1);
        expect_count({label, ": gate_on clocks"}, last_window, window);
        expect_count({label, ": pix_rst clocks after the frame start"}, last_reset, reset);
        expect_count({label, ": det_preset clocks"}, last_preset, smaller(window, PRESET_CYCLES));
        expect_count({label, ": Tint clocks"}, last_tint, window - reset);
        expect_count({label, ": det_preset return clocks after gate_on fell"}, last_preset_back, PRESET_HOLD);
        expect_count({label, ": gate_hold clocks after gate_on fell"}, last_hold, HOLD_ON);
        expect_count({label, ": row 0 start clocks after gate_on fell"}, last_settle, SETTLE_CYCLES);
        expect_count({label, ": rows read"}, rows_read, ROWS);
    endtask

    task automatic run_frame(string label, int window);
        int starts;
        int done;
        starts = frame_starts;
        done   = readouts;
        drive_window(label, window);
        await_readout(label, done);
        check_frame(label, window, starts);
    endtask

    // Scenarios

    // Raise INT again some clocks after its fall and hold it past the end
    // of the readout. The rise must be flagged and dropped, not kept for
    // later, and must leave the gate line, the row selects and the scan
    // alone.
    typedef enum {IN_SETTLE, IN_ROW, IN_SCAN} place_t;

    task automatic overrun_frame(string label, int window, int clocks, place_t place);
        int              starts;
        int              done;
        int              pulses;
        int              settle_pulses;
        int              mismatches;
        int              clock;
        logic [ROWS-1:0] selected;
        starts        = frame_starts;
        done          = readouts;
        pulses        = overruns;
        settle_pulses = settle_overruns;
        drive_window(label, window);
        pause(clocks);
        case (place)
            IN_SETTLE: $display("%s: INT rises in the settle phase", label);
            IN_SCAN:   $display("%s: INT rises in the scan of row 1", label);
            default:   $display("%s: INT rises in row 1", label);
        endcase
        int_in     = 1'b1;
        mismatches = scan_mismatches;

        // wait out the overrun pulse, 3 clocks after the rise
        selected = row_sel;
        pause(4);
        if (gate_on !== 1'b0)
            fail($sformatf("%s: gate_on %b after the overrun, expected 0", label, gate_on));
        if (row_sel !== selected)
            fail($sformatf("%s: row_sel %s after the overrun, expected %s", label, rows_text(row_sel), rows_text(selected)));
        if (place == IN_SCAN) begin
            clock = (overrun_rise - gate_fall - SETTLE_CYCLES) % ROW_CYCLES;
            if (overruns == pulses || clock < SCAN_START || clock > GUARD)
                fail($sformatf("%s: overrun pulsed at row clock %0d, outside the scan", label, clock));
        end

        await_readout(label, done);
        check_frame(label, window, starts);
        expect_count({label, ": scan mismatches after INT rose"}, scan_mismatches - mismatches, 0);
        expect_no_frame({label, ", INT held high after the readout"}, 100);
        int_in = 1'b0;
        expect_no_frame({label, ", INT low again"}, 20);
        expect_count({label, ": overrun pulses"}, overruns - pulses, 1);
        expect_count({label, ": overrun pulses in the settle phase"}, settle_overruns - settle_pulses, place == IN_SETTLE);
    endtask

    task automatic reset_in_integration(string label);
        int starts;
        starts = frame_starts;
        $display("%s: INT rises, rst_n falls %0d clocks later", label, RESET_CYCLES + 1000);
        int_in = 1'b1;
        pause(RESET_CYCLES + 1000);
        expect_count({label, ": frames started"}, frame_starts - starts, 1);
        pulse_reset(label, 10);
        $display("%s: rst_n released with INT high", label);
        expect_no_frame({label, ", after the release"}, 100);
        int_in = 1'b0;
        expect_no_frame({label, ", INT low again"}, 20);
    endtask

    task automatic reset_in_readout(string label, int window);
        int done;
        int row;
        done = readouts;
        row  = ROWS / 2;
        drive_window(label, window);
        pause(3 + SETTLE_CYCLES + row * ROW_CYCLES + SELECT_ON + 10);
        $display("%s: rst_n falls in row %0d", label, row);
        if (row_sel !== ROWS'(1) << row)
            fail($sformatf("%s: row_sel %s when rst_n fell, expected row %0d", label, rows_text(row_sel), row));
        if (gate_hold !== 1'b1)
            fail($sformatf("%s: gate_hold %b when rst_n fell, expected 1", label, gate_hold));
        pulse_reset(label, 10);
        expect_no_frame({label, ", after the release"}, SETTLE_CYCLES + READOUT_CYCLES);
        expect_count({label, ": readouts ended"}, readouts - done, 0);
    endtask

    // assert rst_n halfway along a row's scan, with a group selected
    task automatic reset_in_scan(string label, int window);
        int done;
        int row;
        int group;
        int rises;
        done  = readouts;
        row   = ROWS / 2;
        group = GROUPS / 2;
        drive_window(label, window);
        pause(3 + SETTLE_CYCLES + row * ROW_CYCLES + SCAN_START + group * COLUMN_CYCLES + 1);
        $display("%s: rst_n falls in the scan of row %0d, group %0d selected", label, row, group);
        if (select_top !== GROUPS'(1) << group || select_bottom !== GROUPS'(1) << group)
            fail($sformatf("%s: select_top %s and select_bottom %s when rst_n fell, expected group %0d", label,
                           groups_text(select_top), groups_text(select_bottom), group));
        rises = select_rises;
        pulse_reset(label, 10);
        expect_no_frame({label, ", after the release"}, SETTLE_CYCLES + READOUT_CYCLES);
        expect_count({label, ": readouts ended"}, readouts - done, 0);
        expect_count({label, ": selects after the release"}, select_rises - rises, 0);
    endtask

    // assert rst_n in the settle phase, with the gate line already held
    task automatic reset_in_settle(string label, int window);
        int done;
        int clock;
        done  = readouts;
        clock = (HOLD_ON + SETTLE_CYCLES) / 2;
        drive_window(label, window);
        pause(3 + clock);
        $display("%s: rst_n falls at settle clock %0d", label, clock);
        if (gate_hold !== 1'b1)
            fail($sformatf("%s: gate_hold %b when rst_n fell, expected 1", label, gate_hold));
        pulse_reset(label, 10);
        expect_no_frame({label, ", after the release"}, SETTLE_CYCLES + READOUT_CYCLES);
        expect_count({label, ": readouts ended"}, readouts - done, 0);
    endtask

    initial begin
        for (int row = 0; row < ROWS; row++)
            current[row] = FULL_CURRENT * ((row * 7) % ROWS) / ((ROWS > 1) ? ROWS - 1 : 1);

        $display("sequencer bench: %0d rows, %0d groups of %0d clocks, reset %0d, preset %0d, settle %0d clocks",
                 ROWS, GROUPS, COLUMN_CYCLES, RESET_CYCLES, PRESET_CYCLES, SETTLE_CYCLES);

        // power-up with INT already high
        rst_n  = 1'b0;
        int_in = 1'b1;
        pause(5);
        expect_reset_values("power-up reset");
        $display("power-up: rst_n released with INT high");
        rst_n = 1'b1;
        expect_no_frame("power-up with INT high", 100);
        int_in = 1'b0;
        expect_no_frame("power-up, INT low again", 20);

        overrun_frame("full frame", RESET_CYCLES + FULL_TINT, 3 + SETTLE_CYCLES + ROW_CYCLES + 20, IN_ROW);

        if (!ONE_FRAME) begin
            run_frame("INT falls in the preset", (PRESET_CYCLES > 1) ? PRESET_CYCLES / 2 : 1);
            pause(20);
            if (PRESET_CYCLES < RESET_CYCLES) begin
                run_frame("INT falls after the preset", (PRESET_CYCLES + RESET_CYCLES) / 2);
                pause(20);
            end
            run_frame("INT falls with the reset phase", RESET_CYCLES);
            pause(20);
            run_frame("one clock of integration", RESET_CYCLES + 1);
            pause(20);
            reset_in_integration("reset in integration");
            run_frame("frame after a reset in integration", RESET_CYCLES + FULL_TINT / 2);
            pause(20);
            reset_in_readout("reset in readout", RESET_CYCLES + 2000);
            run_frame("frame after a reset in readout", RESET_CYCLES + FULL_TINT);
            pause(20);
            overrun_frame("INT again in the settle phase", RESET_CYCLES + 1000, 3 + SETTLE_CYCLES / 2, IN_SETTLE);
            reset_in_settle("reset in the settle phase", RESET_CYCLES + 1000);
            run_frame("frame after a reset in the settle phase", RESET_CYCLES + FULL_TINT);
            pause(20);
            overrun_frame("INT again in the scan", RESET_CYCLES + 1000,
                          3 + SETTLE_CYCLES + ROW_CYCLES + SCAN_START + (GROUPS * COLUMN_CYCLES - 3) / 2, IN_SCAN);
            reset_in_scan("reset in the scan", RESET_CYCLES + 1000);
            run_frame("frame after a reset in the scan", RESET_CYCLES + FULL_TINT);
        end

        pause(20);
        if (overrun !== 1'b0)
            fail($sformatf("end: overrun %b, expected 0", overrun));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
