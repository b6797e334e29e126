`timescale 1ns / 1fs

module ikat_cal_ctrl_tb;

    localparam real SETUP_NS = 2.0;
    localparam real HOLD_NS = 0.3;
    localparam int SEARCH_FIRINGS = 20;
    localparam int CAL_LIMIT_CYCLES = 100;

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

    real        period_ns;
    int         failures;
    logic [3:0] reference [64];
    bit         checking;
    bit         do_may_move;

    task automatic fail(input string message);
        failures++;
        $display("failure: %s (at %.3f ns)", message, $realtime);
    endtask

    function automatic int predicted_code(input real untrimmed_mv, input real step_mv);
        for (int c = 15; c >= 0; c--)
            if (untrimmed_mv + step_mv * (8.5 - c) > 0.0)
                return c;
        return 0;
    endfunction

    // calibration scoreboard, rebuilt from the decisions that the controller samples
    logic [3:0] trial [4];
    int         trial_bit;
    int         trial_firing;
    int         ones [4];
    int         votes_seen [6];
    int         searches;
    bit         search_done;

    function automatic logic [15:0] trial_word();
        return {trial[3], trial[2], trial[1], trial[0]};
    endfunction

    function automatic int firings_done();
        return (3 - trial_bit) * 5 + trial_firing;
    endfunction

    task automatic restart_scoreboard();
        for (int b = 0; b < 4; b++) begin
            trial[b] = 4'b1000;
            ones[b] = 0;
        end
        trial_bit = 3;
        trial_firing = 0;
        search_done = 1'b0;
    endtask

    initial
        restart_scoreboard();

    always @(negedge rst_n)
        restart_scoreboard();

    // cal and decision are read before the controller's own updates at this edge
    always @(negedge clk)
        if (rst_n === 1'b1 && model.cal === 1'b1) begin
            if ($isunknown(model.decision))
                fail($sformatf("decision %b sampled during the search", model.decision));
            for (int b = 0; b < 4; b++)
                ones[b] += model.decision[b] === 1'b1;
            trial_firing++;
            if (trial_firing == 5) begin
                for (int b = 0; b < 4; b++) begin
                    votes_seen[ones[b]]++;
                    if (ones[b] < 3)
                        trial[b][trial_bit] = 1'b0;
                    if (trial_bit > 0)
                        trial[b][trial_bit - 1] = 1'b1;
                    ones[b] = 0;
                end
                trial_firing = 0;
                if (trial_bit == 0) begin
                    search_done = 1'b1;
                    searches++;
                end else
                    trial_bit--;
            end
        end

    // after a mismatch the scoreboard takes the controller's codes, so one slip is reported once
    task automatic resync();
        for (int b = 0; b < 4; b++)
            trial[b] = model.trim[4 * b +: 4];
    endtask

    always @(posedge clk)
        if (checking) begin
            if (rst_n === 1'b0) begin
                if (model.cal !== 1'b0 || cal_done !== 1'b0 || model.trim !== 16'h8888)
                    fail($sformatf("in reset cal %b cal_done %b trim %h", model.cal, cal_done, model.trim));
            end else if (search_done) begin
                if (model.cal !== 1'b0 || cal_done !== 1'b1)
                    fail($sformatf("after the search cal %b cal_done %b", model.cal, cal_done));
                if (model.trim !== trial_word()) begin
                    fail($sformatf("trim %h after the search, majority gives %h", model.trim, trial_word()));
                    resync();
                end
            end else if (model.cal === 1'b1) begin
                if (cal_done !== 1'b0)
                    fail("cal_done high during the search");
                if (model.trim !== trial_word()) begin
                    fail($sformatf("trim %h at firing %0d, majority gives %h", model.trim, firings_done() + 1, trial_word()));
                    resync();
                end
            end else if (cal_done !== 1'b0 || model.cal !== 1'b0)
                fail($sformatf("before the search cal %b cal_done %b", model.cal, cal_done));
        end

    // do moves only after an accepted read
    always @(data_out)
        if (!do_may_move)
            fail($sformatf("do moved to %b with no accepted read", data_out));

    // one access, entered 2 ns before the rising edge and left there for the next
    task automatic cycle(input logic write, input int address, input logic [3:0] data, output bit accepted,
                         output bit read_ok);
        a = 6'(address);
        di = data;
        we = write;
        @(posedge clk);
        accepted = cal_done === 1'b1;
        do_may_move = accepted && !write;
        if (accepted && write)
            reference[address] = data;
        #(HOLD_NS);
        a = ~a;
        di = ~di;
        we = ~we;
        #(period_ns - HOLD_NS - SETUP_NS);
        read_ok = !accepted || write || data_out === reference[address];
        if (!read_ok)
            fail($sformatf("read of word %0d gave %b, expected %b", address, data_out, reference[address]));
    endtask

    task automatic expect_accepted(input logic write, input int address, input logic [3:0] data);
        bit accepted;
        bit read_ok;

        cycle(write, address, data, accepted, read_ok);
        if (!accepted)
            fail($sformatf("access to word %0d refused with cal_done %b", address, cal_done));
    endtask

    // accesses at every edge until cal_done, each of which must be refused
    task automatic refused_until_cal_done(input int word);
        bit accepted;
        bit read_ok;

        for (int i = 0; cal_done !== 1'b1; i++) begin
            if (i == CAL_LIMIT_CYCLES)
                $fatal(1, "ikat_cal_ctrl_tb: no cal_done within %0d cycles", CAL_LIMIT_CYCLES);
            cycle(i % 2 == 0, i % 3 == 0 ? word : (word + i) % 64, 4'(i), accepted, read_ok);
            if (accepted)
                fail($sformatf("access %0d accepted before cal_done", i));
        end
    endtask

    task automatic reset_cycles(input int cycles);
        bit accepted;
        bit read_ok;

        rst_n = 1'b0;
        repeat (cycles)
            cycle(1'b1, 5, 4'b0110, accepted, read_ok);
        rst_n = 1'b1;
    endtask

    task automatic set_offsets(input real u0, input real s0, input real u1, input real s1,
                               input real u2, input real s2, input real u3, input real s3);
        model.untrimmed_mv[0] = u0;
        model.step_mv[0] = s0;
        model.untrimmed_mv[1] = u1;
        model.step_mv[1] = s1;
        model.untrimmed_mv[2] = u2;
        model.step_mv[2] = s2;
        model.untrimmed_mv[3] = u3;
        model.step_mv[3] = s3;
    endtask

    task automatic check_codes(input string label);
        real untrimmed;
        real step;
        real residual;

        for (int b = 0; b < 4; b++) begin
            untrimmed = model.untrimmed_mv[b];
            step = model.step_mv[b];
            if (model.code(b) != predicted_code(untrimmed, step))
                fail($sformatf("%s: code_%0d is %0d for %.2f mV in steps of %.2f mV, the offset rule gives %0d",
                               label, b, model.code(b), untrimmed, step, predicted_code(untrimmed, step)));
            residual = model.residual_mv(b);
            if (untrimmed > -8.5 * step && untrimmed <= 7.5 * step && (residual <= -step / 2.0 || residual > step / 2.0))
                fail($sformatf("%s: residual_mv_%0d is %.3f mV, outside half a step of %.2f mV", label, b, residual, step));
        end
    endtask

    task automatic calibrate(input string label);
        reset_cycles(2);
        refused_until_cal_done(11);
        check_codes(label);
    endtask

    // power-up: the first search, refused accesses, then the first accepted edge
    task automatic power_up();
        #1.0 rst_n = 1'b0;
        checking = 1'b1;
        #(period_ns / 2.0 - SETUP_NS - 1.0);
        reset_cycles(2);
        refused_until_cal_done(5);
        check_codes("power-up");
        if (data_out !== 4'bxxxx)
            fail($sformatf("do is %b before the first read", data_out));
        expect_accepted(1'b0, 5, 4'b0000);
        expect_accepted(1'b1, 5, 4'b1001);
        expect_accepted(1'b0, 5, 4'b0000);
    endtask

    // reset asserted in the middle of a search restarts it from mid-scale
    task automatic reset_mid_search(input int firing, input real assert_delay_ns, input real pulse_ns);
        bit accepted;
        bit read_ok;

        expect_accepted(1'b1, 9, 4'b0110);
        expect_accepted(1'b0, 9, 4'b0000);
        reset_cycles(2);
        while (firings_done() < firing && cal_done !== 1'b1)
            cycle(1'b1, 9, 4'b1111, accepted, read_ok);
        if (firings_done() != firing)
            fail($sformatf("the search reached firing %0d before the reset at %0d", firings_done(), firing));

        set_offsets(-20.0, 3.0, 6.2, 2.0, -3.7, 4.0, 14.9, 2.5);
        fork
            begin
                #(assert_delay_ns) rst_n = 1'b0;
                #0.01;
                if (model.trim !== 16'h8888 || model.cal !== 1'b0 || cal_done !== 1'b0)
                    fail($sformatf("at reset trim %h cal %b cal_done %b", model.trim, model.cal, cal_done));
                #(pulse_ns - 0.01) rst_n = 1'b1;
            end
        join_none
        cycle(1'b1, 9, 4'b1010, accepted, read_ok);
        if (accepted)
            fail("write accepted in the cycle of the reset");
        refused_until_cal_done(9);
        check_codes($sformatf("reset at firing %0d", firing));

        expect_accepted(1'b0, 9, 4'b0000);
        expect_accepted(1'b1, 9, 4'b1100);
        expect_accepted(1'b0, 9, 4'b0000);
    endtask

    // known offsets of both signs, inside and beyond the trim's range
    task automatic known_offsets();
        set_offsets(12.4, 3.0, -7.9, 2.5, 3.3, 4.0, -14.6, 2.0);
        calibrate("typical");
        set_offsets(25.0, 2.0, -30.0, 3.0, 0.0, 3.0, -1.5, 3.0);
        calibrate("beyond range, zero, half step");
        set_offsets(22.5, 3.0, 22.6, 3.0, -25.4, 3.0, -25.6, 3.0);
        calibrate("range edges");
        set_offsets(40.0, 6.0, -40.0, 6.0, 0.1, 5.0, -0.1, 5.0);
        calibrate("large steps");
        set_offsets(-100.0, 2.0, 100.0, 2.0, 7.0, 1.0, -7.0, 1.0);
        calibrate("far beyond range");
        set_offsets(1.0, 2.0, -1.0, 2.0, 13.0, 2.0, -13.0, 2.0);
        calibrate("mirror pairs");
    endtask

    // firing noise puts one trial of every amplifier on its trip point, so 1 to 4 of its
    // five firings read 1 and only the majority decides
    task automatic majority(input int searches_wanted);
        int seen_before [6];

        for (int ones_count = 0; ones_count <= 5; ones_count++)
            seen_before[ones_count] = votes_seen[ones_count];
        model.noise_mv = 1.0;
        set_offsets(-1.5, 3.0, 10.5, 3.0, -13.5, 3.0, 4.5, 3.0);
        for (int i = 0; i < searches_wanted; i++) begin
            reset_cycles(2);
            refused_until_cal_done(13);
        end
        model.noise_mv = 0.0;
        for (int ones_count = 1; ones_count <= 4; ones_count++)
            if (votes_seen[ones_count] == seen_before[ones_count])
                fail($sformatf("no trial with %0d of 5 firings reading 1 in %0d noisy searches", ones_count,
                               searches_wanted));
        $display("noisy trials with 0..5 firings reading 1: %0d %0d %0d %0d %0d %0d",
                 votes_seen[0] - seen_before[0], votes_seen[1] - seen_before[1], votes_seen[2] - seen_before[2],
                 votes_seen[3] - seen_before[3], votes_seen[4] - seen_before[4], votes_seen[5] - seen_before[5]);
    endtask

    // inputs are latched at the rising edge; a change inside the window spoils the access
    task automatic input_window();
        logic [3:0] saved;
        int violations;
        bit accepted;
        bit read_ok;

        violations = model.timing_violations;
        saved = reference[21];
        reference[21] = 4'bxxxx;
        fork
            #(SETUP_NS - 1.0) a = 6'd22;
        join_none
        cycle(1'b0, 21, 4'b0000, accepted, read_ok);
        reference[21] = saved;
        fork
            #(SETUP_NS + 0.1) di = 4'b0000;
        join_none
        cycle(1'b1, 30, 4'b1111, accepted, read_ok);
        reference[30] = 4'bxxxx;
        expect_accepted(1'b0, 30, 4'b0000);
        if (model.timing_violations != violations + 2)
            fail($sformatf("%0d input timing violations seen, 2 made", model.timing_violations - violations));
        expect_accepted(1'b1, 30, 4'b0101);
        expect_accepted(1'b0, 30, 4'b0000);
    endtask

    // random writes and reads over every word against the reference
    int written [64];
    int read_back [64];
    int seed;

    task automatic random_pattern(input int count, output int errors);
        int  address;
        bit  write;
        bit  accepted;
        bit  read_ok;

        errors = 0;
        for (int i = 0; i < count; i++) begin
            address = $unsigned($random(seed)) % 64;
            write = $unsigned($random(seed)) % 2;
            cycle(write, address, 4'($unsigned($random(seed)) % 16), accepted, read_ok);
            if (!accepted || !read_ok)
                errors++;
            if (write)
                written[address]++;
            else
                read_back[address]++;
        end
        for (int word = 0; word < 64; word++)
            if (written[word] == 0 || read_back[word] == 0)
                fail($sformatf("the pattern wrote word %0d %0d times and read it %0d times", word, written[word],
                               read_back[word]));
    endtask

    initial begin
        int pattern_count;
        int pattern_seed;
        int pattern_errors;

        if (!$value$plusargs("pattern_count=%d", pattern_count))
            pattern_count = 2000;
        if (!$value$plusargs("pattern_seed=%d", pattern_seed))
            pattern_seed = 7;
        wait (model.loaded);
        period_ns = model.period_ns;
        if (model.noise_mv != 0.0)
            $fatal(1, "ikat_cal_ctrl_tb: the parameter file must give noise_mv 0");
        for (int word = 0; word < 64; word++)
            reference[word] = ((word >> 2) + (word & 3)) % 2 == 1 ? 4'b1111 : 4'b0000;
        fork
            forever #(period_ns / 2.0) clk = ~clk;
        join_none

        power_up();
        reset_mid_search(8, 0.0, 2.0 * period_ns);
        reset_mid_search(17, SETUP_NS + 5.0, 3.0);
        reset_mid_search(1, SETUP_NS + 12.0, period_ns);
        known_offsets();
        majority(12);
        input_window();
        seed = pattern_seed;
        random_pattern(pattern_count, pattern_errors);

        $display("searches = %0d", searches);
        $display("pattern_accesses = %0d", pattern_count);
        $display("pattern_errors = %0d", pattern_errors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
