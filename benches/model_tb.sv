// comread column model frame
`timescale 1ns/1ps

module model_tb;

    parameter int ROWS = 4;

    localparam int SETTLE_CYCLES = 500;
    localparam int GROUPS        = 2;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            int_in = 1'b0;
    real             current [ROWS];
    real             v_out;
    real             v_line;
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

    realtime t_int_start;
    realtime t_int_end;
    int      rows_read = 0;

    comread_column #(.ROWS(ROWS), .GROUPS(GROUPS), .SETTLE_CYCLES(SETTLE_CYCLES)) column (.*);

    // 10 MHz clock
    always #50 clk = ~clk;

    // read the pixel currents, one a line in amperes
    initial begin
        int file;
        file = $fopen("currents.txt", "r");
        if (file == 0)
            $fatal(1, "cannot read currents.txt");
        for (int row = 0; row < ROWS; row++)
            if ($fscanf(file, "%f", current[row]) != 1)
                $fatal(1, "currents.txt holds fewer than %0d currents", ROWS);
        $fclose(file);
    end

    // frame of the transistor bench: reset released at 2 us, INT from 10 us to 2010 us
    initial begin
        #2000 rst_n = 1'b1;
        #8000 int_in = 1'b1;
        #2000000 int_in = 1'b0;
        #(SETTLE_CYCLES * 100 + ROWS * 5000 + 20000);
        $fatal(1, "read %0d of %0d rows", rows_read, ROWS);
    end

    always @(negedge pix_rst) t_int_start = $realtime;
    always @(negedge gate_on) t_int_end = $realtime;

    // read the line as the column's select opens, the row's first after its
    // pixel select falls
    for (genvar row = 0; row < ROWS; row++) begin : reads
        always @(negedge row_sel[row]) begin
            if (rst_n && t_int_end > 0) begin
                @(negedge select_top[0]);
                #1;
                $display("vout%0d_v = %.9f", row, v_line);
                rows_read++;
                if (rows_read == ROWS) begin
                    $display("tint_us = %.6f", (t_int_end - t_int_start) / 1000.0);
                    $finish;
                end
            end
        end

        // integration node just after the gate line turns off
        always @(negedge gate_on)
            if (rst_n) begin
                #1;
                $display("vint%0d_v = %.9f", row, column.v_int[row]);
            end
    end

endmodule
