// comread sequencer reset test
`timescale 1ns/1ps

module sequencer_reset #(
    parameter int ROWS          = 4,
    parameter int GROUPS        = 2,
    parameter int COLUMN_CYCLES = 4,
    parameter int ROW_CYCLES    = 42 + GROUPS * COLUMN_CYCLES,
    parameter int SETTLE_CYCLES = 500
);

    localparam int PERIOD     = 100;   // ns
    localparam int SCAN_START = 41;
    localparam int NAMED      = 11;
    localparam int OUTPUTS    = 2 * GROUPS + ROWS + NAMED;

    logic clk = 1'b0;
    logic int_in = 1'b0;

    // rst_n of the instance held in reset from time zero, and of the one
    // whose reset falls before the first clock edge
    logic early_rst_n;
    logic late_rst_n = 1'b1;

    logic [OUTPUTS-1:0] early_outputs;
    logic [OUTPUTS-1:0] late_outputs;

    // outputs in the order that output_name() lists them
    comread_readout #(
        .ROWS         (ROWS),
        .GROUPS       (GROUPS),
        .COLUMN_CYCLES(COLUMN_CYCLES),
        .ROW_CYCLES   (ROW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) early (
        .clk          (clk),
        .rst_n        (early_rst_n),
        .int_in       (int_in),
        .select_bottom(early_outputs[OUTPUTS-1 -: GROUPS]),
        .select_top   (early_outputs[OUTPUTS-GROUPS-1 -: GROUPS]),
        .scan_enable  (early_outputs[ROWS + 10]),
        .scan_token   (early_outputs[ROWS + 9]),
        .scan_clock   (early_outputs[ROWS + 8]),
        .pix_rst      (early_outputs[ROWS + 7]),
        .gate_on      (early_outputs[ROWS + 6]),
        .gate_hold    (early_outputs[ROWS + 5]),
        .det_preset   (early_outputs[ROWS + 4]),
        .col_rst      (early_outputs[ROWS + 3]),
        .clamp        (early_outputs[ROWS + 2]),
        .sample       (early_outputs[ROWS + 1]),
        .overrun      (early_outputs[ROWS]),
        .row_sel      (early_outputs[ROWS-1:0])
    );

    comread_readout #(
        .ROWS         (ROWS),
        .GROUPS       (GROUPS),
        .COLUMN_CYCLES(COLUMN_CYCLES),
        .ROW_CYCLES   (ROW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) late (
        .clk          (clk),
        .rst_n        (late_rst_n),
        .int_in       (int_in),
        .select_bottom(late_outputs[OUTPUTS-1 -: GROUPS]),
        .select_top   (late_outputs[OUTPUTS-GROUPS-1 -: GROUPS]),
        .scan_enable  (late_outputs[ROWS + 10]),
        .scan_token   (late_outputs[ROWS + 9]),
        .scan_clock   (late_outputs[ROWS + 8]),
        .pix_rst      (late_outputs[ROWS + 7]),
        .gate_on      (late_outputs[ROWS + 6]),
        .gate_hold    (late_outputs[ROWS + 5]),
        .det_preset   (late_outputs[ROWS + 4]),
        .col_rst      (late_outputs[ROWS + 3]),
        .clamp        (late_outputs[ROWS + 2]),
        .sample       (late_outputs[ROWS + 1]),
        .overrun      (late_outputs[ROWS]),
        .row_sel      (late_outputs[ROWS-1:0])
    );

    int unknown = 0;

    function automatic string output_name(int index);
        string names [NAMED] = '{"overrun", "sample", "clamp", "col_rst", "det_preset", "gate_hold", "gate_on",
                                 "pix_rst", "scan_clock", "scan_token", "scan_enable"};
        if (index < ROWS)
            return $sformatf("row_sel[%0d]", index);
        if (index < ROWS + NAMED)
            return names[index - ROWS];
        if (index < ROWS + NAMED + GROUPS)
            return $sformatf("select_top[%0d]", index - ROWS - NAMED);
        return $sformatf("select_bottom[%0d]", index - ROWS - NAMED - GROUPS);
    endfunction

    // count the X and Z bits of one instance and name the first few
    task automatic check_outputs(string label, logic [OUTPUTS-1:0] outputs);
        int    count;
        string names;
        count = 0;
        names = "";
        for (int index = OUTPUTS - 1; index >= 0; index--) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                count++;
                if (count <= 8)
                    names = {names, " ", output_name(index), "=", $sformatf("%b", outputs[index])};
            end
        end
        if (count > 8)
            names = {names, $sformatf(" and %0d more", count - 8)};
        if (count == 0)
            $display("%s: outputs known", label);
        else
            $display("FAIL %s: %0d unknown output bits:%s", label, count, names);
        unknown += count;
    endtask

    task automatic check_both(string label);
        check_outputs({"early, ", label}, early_outputs);
        check_outputs({"late, ", label}, late_outputs);
    endtask

    // wait for rising edges, then move off the edge
    task automatic pause(int clocks);
        repeat (clocks) @(posedge clk);
        #30;
    endtask

    // The first rising edge is at 50 ns.
    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // Drive rst_n low from an initial block at time zero. A declaration
        // initializer would raise no event, so the reset would wait for a clock.
        early_rst_n = 1'b0;
        $display("reset test: %0d rows, %0d groups", ROWS, GROUPS);

        // reset before any clock edge
        #10;
        check_outputs("early, rst_n low from time zero, no clock edge yet", early_outputs);
        #10;
        late_rst_n = 1'b0;
        #1;
        check_outputs("late, rst_n fell at 20 ns, no clock edge yet", late_outputs);

        // reset across clock edges
        pause(3);
        check_both("three clock edges in reset");

        // release between edges with INT low
        early_rst_n = 1'b1;
        late_rst_n  = 1'b1;
        pause(10);
        check_both("ten clocks after the release");

        // Start a frame, end it in the reset phase and assert rst_n while
        // row 1 is selected.
        int_in = 1'b1;
        pause(20);
        int_in = 1'b0;
        pause(3 + SETTLE_CYCLES + ROW_CYCLES + 20);
        if (early_outputs[ROWS-1:0] !== ROWS'(2))
            $fatal(1, "row 1 is not selected, so the reset in readout cannot be tested");
        early_rst_n = 1'b0;
        late_rst_n  = 1'b0;
        #1;
        check_both("rst_n asserted in readout, before the next clock edge");
        pause(2);
        check_both("two clock edges after rst_n asserted in readout");

        // release again with INT high
        int_in = 1'b1;
        early_rst_n = 1'b1;
        late_rst_n  = 1'b1;
        pause(10);
        check_both("ten clocks after a release with INT high");

        // Start a frame again and assert rst_n halfway along row 1's
        // scan, while group 1 is selected.
        int_in = 1'b0;
        pause(5);
        int_in = 1'b1;
        pause(20);
        int_in = 1'b0;
        pause(3 + SETTLE_CYCLES + ROW_CYCLES + SCAN_START + COLUMN_CYCLES + 1);
        if (early_outputs[ROWS + NAMED + 1] !== 1'b1)
            $fatal(1, "group 1 is not selected, so the reset in the scan cannot be tested");
        early_rst_n = 1'b0;
        late_rst_n  = 1'b0;
        #1;
        check_both("rst_n asserted in the scan, before the next clock edge");
        pause(2);
        check_both("two clock edges after rst_n asserted in the scan");
        early_rst_n = 1'b1;
        late_rst_n  = 1'b1;
        pause(10);
        check_both("ten clocks after a release in the scan");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
