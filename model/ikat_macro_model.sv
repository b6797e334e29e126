`timescale 1ns / 1fs

// do is a keyword in SystemVerilog, so the pin is the escaped identifier \do
module ikat_macro_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] a,
    input  logic [3:0] di,
    input  logic       we,
    output logic [3:0] \do ,
    output logic       cal_done
);

    localparam real SETUP_NS = 2.0;
    localparam real HOLD_NS = 0.3;
    localparam real SLACK_NS = 1e-6;
    localparam int PARAMS = 16;

    // figures of the parameter file
    real period_ns;
    real t_sae_ns;
    real t_wl_ns;
    real slope_mv_per_ns;
    real tau_ns;
    real swing_mv;
    real t_out_ns;
    real untrimmed_mv [4];
    real step_mv [4];
    real noise_mv;
    bit  loaded;
    int  seed;

    logic [3:0]  memory [64];
    logic [3:0]  decision;
    logic [15:0] trim;
    logic        cal;

    // access_ns is that of the last read
    real access_ns;
    int  reads;
    int  timing_violations;

    // input latches
    logic [5:0] latched_a;
    logic [3:0] latched_di;
    logic       latched_we;
    bit         accepted;
    realtime    edge_time;
    realtime    a_changed = -1e9;
    realtime    di_changed = -1e9;
    realtime    we_changed = -1e9;
    realtime    do_due [4];

    ikat_cal_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done)
    );

    function automatic int code(input int b);
        return int'(trim[4 * b +: 4]);
    endfunction

    function automatic real offset_mv(input int b, input int trim_code, input logic cal_on);
        real offset;
        offset = untrimmed_mv[b] + step_mv[b] * (8 - trim_code);
        if (cal_on)
            offset += step_mv[b] / 2.0;
        return offset;
    endfunction

    function automatic real residual_mv(input int b);
        return offset_mv(b, code(b), 1'b0);
    endfunction

    function automatic real noise_draw_mv();
        if (noise_mv == 0.0)
            return 0.0;
        return noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real latch_ns(input real dv_mv);
        if (dv_mv >= swing_mv)
            return 0.0;
        return tau_ns * $ln(swing_mv / dv_mv);
    endfunction

    // parameter file
    function automatic string param_name(input int index);
        case (index)
            0:  return "period_ns";
            1:  return "t_sae_ns";
            2:  return "t_wl_ns";
            3:  return "slope_mv_per_ns";
            4:  return "tau_ns";
            5:  return "swing_mv";
            6:  return "t_out_ns";
            7:  return "noise_mv";
            8, 9, 10, 11:
                return $sformatf("untrimmed_mv_%0d", index - 8);
            default:
                return $sformatf("step_mv_%0d", index - 12);
        endcase
    endfunction

    function automatic int param_index(input string name);
        for (int i = 0; i < PARAMS; i++)
            if (name == param_name(i))
                return i;
        return -1;
    endfunction

    task automatic set_param(input int index, input real value);
        case (index)
            0: period_ns = value;
            1: t_sae_ns = value;
            2: t_wl_ns = value;
            3: slope_mv_per_ns = value;
            4: tau_ns = value;
            5: swing_mv = value;
            6: t_out_ns = value;
            7: noise_mv = value;
            8, 9, 10, 11: untrimmed_mv[index - 8] = value;
            default: step_mv[index - 12] = value;
        endcase
    endtask

    task automatic load_params(input string file);
        int    fd;
        int    line_number;
        int    count;
        int    index;
        int    cut;
        string line;
        string name;
        string extra;
        real   value;
        bit    seen [PARAMS];

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "ikat_macro_model: cannot open the parameter file %s", file);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            for (cut = 0; cut < line.len(); cut++)
                if (line[cut] == "#")
                    break;
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count < 1)
                continue;
            if (count != 2)
                $fatal(1, "ikat_macro_model: %s line %0d is not 'name value': %s", file, line_number, line);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "ikat_macro_model: %s line %0d has an unknown name %s", file, line_number, name);
            if (seen[index])
                $fatal(1, "ikat_macro_model: %s line %0d repeats %s", file, line_number, name);
            seen[index] = 1'b1;
            set_param(index, value);
        end
        $fclose(fd);

        for (int i = 0; i < PARAMS; i++)
            if (!seen[i])
                $fatal(1, "ikat_macro_model: %s lacks %s", file, param_name(i));
        if (period_ns <= 0.0 || tau_ns <= 0.0 || swing_mv <= 0.0 || noise_mv < 0.0 || t_sae_ns < 0.0 || t_out_ns < 0.0)
            $fatal(1, "ikat_macro_model: %s has a negative or zero period, tau, swing or delay", file);
        for (int b = 0; b < 4; b++)
            if (step_mv[b] <= 0.0)
                $fatal(1, "ikat_macro_model: %s gives step_mv_%0d = %f, which must be positive", file, b, step_mv[b]);
        loaded = 1'b1;
    endtask

    initial begin
        string file;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "ikat_macro_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        load_params(file);
    end

    // power-up state, a checkerboard of whole words
    initial
        for (int word = 0; word < 64; word++)
            memory[word] = ((word >> 2) + (word & 3)) % 2 == 1 ? 4'b1111 : 4'b0000;

    // calibration firing: no input, the latch decides on its offset alone
    always @(posedge clk)
        if (cal === 1'b1)
            for (int b = 0; b < 4; b++)
                decision[b] <= #(t_sae_ns) offset_mv(b, code(b), 1'b1) + noise_draw_mv() > 0.0;

    task automatic corrupt_word(input logic [5:0] address);
        if ($isunknown(address))
            for (int word = 0; word < 64; word++)
                memory[word] = 'x;
        else
            memory[address] = 'x;
    endtask

    task automatic start_read(input logic [5:0] address);
        logic [3:0] word;
        logic       value;
        real        dv_mv;
        real        bit_ns;

        word = $isunknown(address) ? 4'bxxxx : memory[address];
        reads++;
        access_ns = t_sae_ns + t_out_ns;
        for (int b = 0; b < 4; b++) begin
            dv_mv = slope_mv_per_ns * (t_sae_ns - t_wl_ns) + (word[b] ? 1.0 : -1.0) * (residual_mv(b) + noise_draw_mv());
            value = word[b];
            bit_ns = t_sae_ns + t_out_ns;
            if ($isunknown(value))
                value = 1'bx;
            else if (dv_mv > 0.0)
                bit_ns += latch_ns(dv_mv);
            else if (dv_mv < 0.0) begin
                value = !value;
                bit_ns += latch_ns(-dv_mv);
            end else
                value = 1'bx;
            if (bit_ns > access_ns)
                access_ns = bit_ns;
            \do [b] <= #(bit_ns) value;
            do_due[b] = $realtime + bit_ns;
        end
    endtask

    // access, with its inputs as latched at the rising edge
    always @(posedge clk) begin
        accepted = cal_done === 1'b1;
        if (accepted) begin
            edge_time = $realtime;
            latched_a = $realtime - a_changed < SETUP_NS - SLACK_NS ? 'x : a;
            latched_di = $realtime - di_changed < SETUP_NS - SLACK_NS ? 'x : di;
            latched_we = $realtime - we_changed < SETUP_NS - SLACK_NS ? 1'bx : we;
            if ($isunknown(latched_a) || $isunknown(latched_we) || ($isunknown(latched_di) && latched_we !== 1'b0)) begin
                timing_violations++;
                $display("ikat_macro_model: an input changed less than %.1f ns before the rising edge at %.3f ns",
                         SETUP_NS, $realtime);
            end
            if (latched_we !== 1'b0) begin
                if (latched_we === 1'b1 && !$isunknown(latched_a))
                    memory[latched_a] = latched_di;
                else
                    corrupt_word(latched_a);
            end
            if (latched_we !== 1'b1)
                start_read(latched_a);
        end
    end

    // a change inside the hold window spoils the access that the edge started
    task automatic check_hold(input string input_name, input logic write_possible, input logic read_possible);
        if (!accepted || $realtime - edge_time >= HOLD_NS - SLACK_NS || !(write_possible || read_possible))
            return;
        timing_violations++;
        $display("ikat_macro_model: %s changed %.3f ns after the rising edge, inside the %.1f ns hold",
                 input_name, $realtime - edge_time, HOLD_NS);
        if (write_possible) begin
            corrupt_word(latched_a);
            corrupt_word(a);
        end
        if (read_possible)
            for (int b = 0; b < 4; b++)
                \do [b] <= #(do_due[b] > $realtime ? do_due[b] - $realtime : 0.0) 1'bx;
    endtask

    always @(a) begin
        a_changed = $realtime;
        check_hold("a", latched_we !== 1'b0, latched_we !== 1'b1);
    end

    always @(di) begin
        di_changed = $realtime;
        check_hold("di", latched_we !== 1'b0, 1'b0);
    end

    always @(we) begin
        we_changed = $realtime;
        check_hold("we", 1'b1, 1'b1);
    end

endmodule
