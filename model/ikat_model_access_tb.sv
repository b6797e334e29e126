`timescale 1ns / 1fs

module ikat_model_access_tb;

    localparam real SETUP_NS = 2.0;
    localparam real HOLD_NS = 0.3;
    localparam int CAL_LIMIT_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    bit         writes [$];
    int         addresses [$];
    int         data [$];
    logic [3:0] expected [64];
    real        period_ns;
    real        worst_access_ns;
    int         read_errors;
    int         reads_checked;

    function automatic bit is_decimal(input string text);
        if (text.len() == 0)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic load_accesses(input string file);
        int    fd;
        int    line_number;
        int    count;
        int    cut;
        int    reads;
        string line;
        string operation;
        string address;
        string value;
        string extra;

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "ikat_model_access_tb: cannot open the access file %s", file);
        line_number = 0;
        reads = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            for (cut = 0; cut < line.len(); cut++)
                if (line[cut] == "#")
                    break;
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);
            count = $sscanf(line, "%s %s %s %s", operation, address, value, extra);
            if (count < 1)
                continue;
            if (!((operation == "R" && count == 2) || (operation == "W" && count == 3))
                    || !is_decimal(address) || address.atoi() > 63
                    || (count == 3 && (!is_decimal(value) || value.atoi() > 15)))
                $fatal(1, "ikat_model_access_tb: %s line %0d is not 'W <0..63> <0..15>' or 'R <0..63>': %s",
                       file, line_number, line);
            writes.push_back(operation == "W");
            addresses.push_back(address.atoi());
            data.push_back(count == 3 ? value.atoi() : 0);
            if (operation == "R")
                reads++;
        end
        $fclose(fd);
        if (reads == 0)
            $fatal(1, "ikat_model_access_tb: %s holds no read", file);
    endtask

    task automatic check_read(input int number, input int address, input logic [3:0] word, input real access_ns);
        #(period_ns - HOLD_NS - 0.001);
        $display("read %0d address %0d data %0d access_ns %.4f", number, address, data_out, access_ns);
        if (data_out !== word) begin
            read_errors++;
            $display("error: read %0d at address %0d gave %b, expected %b", number, address, data_out, word);
        end
        if (access_ns > worst_access_ns)
            worst_access_ns = access_ns;
        reads_checked++;
    endtask

    initial begin
        string file;
        int    cycles;
        int    reads;

        if (!$value$plusargs("accesses=%s", file))
            $fatal(1, "ikat_model_access_tb: no +accesses=FILE");
        load_accesses(file);
        wait (model.loaded);
        period_ns = model.period_ns;
        for (int word = 0; word < 64; word++)
            expected[word] = model.memory[word];

        fork
            forever #(period_ns / 2.0) clk = ~clk;
        join_none

        // reset for two cycles, then calibration
        repeat (2) @(posedge clk);
        #1.0 rst_n = 1'b1;
        cycles = 0;
        do begin
            @(negedge clk);
            #(period_ns / 2.0 - SETUP_NS);
            cycles++;
            if (cycles > CAL_LIMIT_CYCLES)
                $fatal(1, "ikat_model_access_tb: no cal_done within %0d cycles of reset", CAL_LIMIT_CYCLES);
        end while (cal_done !== 1'b1);

        // one access an edge, valid from 2 ns before to 0.3 ns after it and complemented outside
        reads = 0;
        for (int i = 0; i < writes.size(); i++) begin
            a = 6'(addresses[i]);
            di = 4'(data[i]);
            we = writes[i];
            @(posedge clk);
            #(HOLD_NS);
            if (writes[i])
                expected[addresses[i]] = 4'(data[i]);
            else begin
                reads++;
                fork
                    check_read(reads, addresses[i], expected[addresses[i]], model.access_ns);
                join_none
            end
            a = ~a;
            di = ~di;
            we = ~we;
            #(period_ns - HOLD_NS - SETUP_NS);
        end
        #(SETUP_NS);

        if (reads_checked != reads)
            $fatal(1, "ikat_model_access_tb: %0d of %0d reads were checked", reads_checked, reads);
        if (model.timing_violations != 0)
            $fatal(1, "ikat_model_access_tb: the model saw %0d input timing violations", model.timing_violations);
        for (int b = 0; b < 4; b++) begin
            $display("code_%0d = %0d", b, model.code(b));
            $display("residual_mv_%0d = %.4f", b, model.residual_mv(b));
        end
        $display("read_errors = %0d", read_errors);
        $display("access_ns = %.4f", worst_access_ns);
        $finish;
    end

endmodule
