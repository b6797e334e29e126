module ikat_cal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  decision,
    output logic [15:0] trim,
    output logic        cal,
    output logic        cal_done
);

    localparam int FIRINGS = 5;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [1:0] bit_index;
    logic [2:0] firing;
    logic [2:0] votes [4];
    logic [3:0] code [4];

    // release of rst_n is synchronised, its assertion acts at once
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // the whole controller runs on the falling edge, because the output latches
    // it samples change only at sae, in the high half of clk
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            cal       <= 1'b0;
            cal_done  <= 1'b0;
            bit_index <= 2'd3;
            firing    <= '0;
            for (int b = 0; b < 4; b++) begin
                votes[b] <= '0;
                code[b]  <= 4'b1000;
            end
        end else if (!cal && !cal_done) begin
            cal <= 1'b1;
        end else if (cal) begin
            if (firing == 3'(FIRINGS - 1)) begin
                firing <= '0;
                for (int b = 0; b < 4; b++) begin
                    votes[b] <= '0;
                    // keep the trial bit while the majority still reads 1
                    if (votes[b] + 3'(decision[b]) < 3'd3)
                        code[b][bit_index] <= 1'b0;
                    if (bit_index != 2'd0)
                        code[b][bit_index - 2'd1] <= 1'b1;
                end
                if (bit_index == 2'd0) begin
                    cal      <= 1'b0;
                    cal_done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 2'd1;
                end
            end else begin
                firing <= firing + 3'd1;
                for (int b = 0; b < 4; b++)
                    votes[b] <= votes[b] + 3'(decision[b]);
            end
        end
    end

    assign trim = {code[3], code[2], code[1], code[0]};

endmodule
