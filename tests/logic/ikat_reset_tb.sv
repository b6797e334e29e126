`timescale 1ns / 1fs

module ikat_reset_tb;

    localparam real SETUP_NS = 2.0;
    localparam real HOLD_NS = 0.3;
    localparam int CAL_LIMIT_CYCLES = 100;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] a = '0;
    logic [3:0] di = '0;
    logic       we = 1'b0;
    wire  [3:0] data_out;
    wire        cal_done;

    ikat_macro_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .a        (a),
        .di       (di),
        .we       (we),
        .\do      (data_out),
        .cal_done (cal_done)
    );

    real period_ns;
    bit  watching;
    bit  do_defined;
    int  unknown_outputs;
    int  samples;

    task automatic check(input string moment);
        if (!watching)
            return;
        samples++;
        if ($isunknown(model.controller.trim) || $isunknown(model.controller.cal)
                || $isunknown(model.controller.cal_done) || $isunknown(cal_done)
                || (do_defined && $isunknown(data_out))) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("unknown output at %.3f ns (%s): trim %h cal %b cal_done %b, model cal_done %b do %b",
                         $realtime, moment, model.controller.trim, model.controller.cal,
                         model.controller.cal_done, cal_done, data_out);
        end
    endtask

    always @(posedge clk)
        check("rising edge");

    always @(negedge clk)
        check("falling edge");

    always @(model.controller.trim or model.controller.cal or model.controller.cal_done or cal_done)
        check("output change");

    always @(data_out) begin
        if (!$isunknown(data_out))
            do_defined = 1'b1;
        check("do change");
    end

    // one access an edge, valid from 2 ns before it to 0.3 ns after
    task automatic cycle(input logic write, input int address, input logic [3:0] data);
        a = 6'(address);
        di = data;
        we = write;
        @(posedge clk);
        #(HOLD_NS);
        a = ~a;
        di = ~di;
        we = ~we;
        #(period_ns - HOLD_NS - SETUP_NS);
    endtask

    task automatic wait_cal_done();
        for (int i = 0; cal_done !== 1'b1; i++) begin
            if (i == CAL_LIMIT_CYCLES)
                $fatal(1, "ikat_reset_tb: no cal_done within %0d cycles", CAL_LIMIT_CYCLES);
            cycle(1'b0, i % 64, 4'b0000);
        end
    endtask

    initial begin
        wait (model.loaded);
        period_ns = model.period_ns;
        fork
            forever #(period_ns / 2.0) clk = ~clk;
        join_none

        // three cycles with the controller's state unknown, then reset mid-cycle
        #(3.0 * period_ns + 3.0);
        rst_n = 1'b0;
        #0.001 watching = 1'b1;
        check("reset asserted");
        #(period_ns / 2.0 - SETUP_NS - 3.001);
        repeat (2)
            cycle(1'b1, 3, 4'b1010);
        rst_n = 1'b1;
        wait_cal_done();

        // accesses define do, then a second reset lands in the search
        for (int i = 0; i < 8; i++)
            cycle(i % 2 == 0, 2 * i, 4'(i));
        rst_n = 1'b0;
        cycle(1'b0, 0, 4'b0000);
        rst_n = 1'b1;
        repeat (9)
            cycle(1'b0, 1, 4'b0000);
        rst_n = 1'b0;
        #(period_ns / 2.0);
        rst_n = 1'b1;
        #(period_ns / 2.0);
        wait_cal_done();
        for (int i = 0; i < 8; i++)
            cycle(i % 2 == 1, 3 * i, 4'(15 - i));

        if (!do_defined)
            $fatal(1, "ikat_reset_tb: do never left its power-up state");
        if (samples == 0)
            $fatal(1, "ikat_reset_tb: no output was checked");
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
