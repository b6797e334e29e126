`timescale 1ns / 1fs

module ikat_cal_yield_tb;

    localparam int CAL_LIMIT_CYCLES = 100;
    localparam real LIMIT_MV = 8.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    wire  [3:0] data_out;
    wire        cal_done;

    ikat_macro_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .a        (6'd0),
        .di       (4'd0),
        .we       (1'b0),
        .\do      (data_out),
        .cal_done (cal_done)
    );

    function automatic int predicted_code(input real untrimmed_mv, input real step_mv);
        for (int c = 15; c >= 0; c--)
            if (untrimmed_mv + step_mv * (8.5 - c) > 0.0)
                return c;
        return 0;
    endfunction

    initial begin
        real sigma_mv;
        real step_mv;
        real residual;
        real worst_mv;
        int  draws;
        int  seed;
        int  counted;
        int  passing;
        int  rail_codes;
        int  code_mismatches;
        int  amplifiers;

        if (!$value$plusargs("sigma_mv=%f", sigma_mv) || !$value$plusargs("step_mv=%f", step_mv))
            $fatal(1, "ikat_cal_yield_tb: give +sigma_mv=MV and +step_mv=MV");
        if (sigma_mv < 0.0 || step_mv <= 0.0)
            $fatal(1, "ikat_cal_yield_tb: sigma %f and step %f mV", sigma_mv, step_mv);
        if (!$value$plusargs("draws=%d", draws))
            draws = 1000;
        if (!$value$plusargs("draw_seed=%d", seed))
            seed = 1;
        wait (model.loaded);
        fork
            forever #(model.period_ns / 2.0) clk = ~clk;
        join_none

        counted = 0;
        passing = 0;
        rail_codes = 0;
        code_mismatches = 0;
        worst_mv = 0.0;
        while (counted < draws) begin
            #(model.period_ns / 4.0) rst_n = 1'b0;
            for (int b = 0; b < 4; b++) begin
                model.untrimmed_mv[b] = sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
                model.step_mv[b] = step_mv;
            end
            repeat (2) @(posedge clk);
            rst_n = 1'b1;
            for (int i = 0; cal_done !== 1'b1; i++) begin
                if (i == CAL_LIMIT_CYCLES)
                    $fatal(1, "ikat_cal_yield_tb: no cal_done passing %0d cycles", CAL_LIMIT_CYCLES);
                @(posedge clk);
            end

            amplifiers = draws - counted < 4 ? draws - counted : 4;
            for (int b = 0; b < amplifiers; b++) begin
                residual = model.residual_mv(b);
                if (residual <= LIMIT_MV && residual >= -LIMIT_MV)
                    passing++;
                if (residual > worst_mv || -residual > worst_mv)
                    worst_mv = residual < 0.0 ? -residual : residual;
                if (model.code(b) == 0 || model.code(b) == 15)
                    rail_codes++;
                if (model.code(b) != predicted_code(model.untrimmed_mv[b], step_mv))
                    code_mismatches++;
            end
            counted += amplifiers;
        end

        $display("sigma_mv = %.3f", sigma_mv);
        $display("step_mv = %.3f", step_mv);
        $display("draws = %0d", counted);
        $display("within_8mv = %0d", passing);
        $display("yield_pct = %.2f", 100.0 * passing / counted);
        $display("worst_residual_mv = %.3f", worst_mv);
        $display("rail_codes = %0d", rail_codes);
        $display("code_mismatches = %0d", code_mismatches);
        $finish;
    end

endmodule
