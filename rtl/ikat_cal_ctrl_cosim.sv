// vlnggen orders ports by its own rule, so the controller is seen through one
// input and one output vector, most significant bit first on the d_cosim pins
module ikat_cal_ctrl_cosim (
    input  logic [5:0]  pins_in,
    output logic [17:0] pins_out
);

    logic [15:0] trim;
    logic        cal;
    logic        cal_done;

    ikat_cal_ctrl controller (
        .clk      (pins_in[5]),
        .rst_n    (pins_in[4]),
        .decision (pins_in[3:0]),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done)
    );

    assign pins_out = {cal_done, cal, trim};

endmodule
