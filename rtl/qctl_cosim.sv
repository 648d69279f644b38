`timescale 1ns / 1ps

// qctl for ngspice's d_cosim, with one input and one output vector
module qctl_cosim (
    input  logic [9:0] controls,
    output logic [11:0] outputs
);

    logic [5:0] q;
    logic [1:0] qf;
    logic       kick;
    logic       cal_en;
    logic       refused;

    qctl dut (
        .clk          (controls[9]),
        .rst_n        (controls[8]),
        .load         (controls[7]),
        .load_ceiling (controls[6]),
        .target       (controls[5:0]),
        .q            (q),
        .qf           (qf),
        .kick         (kick),
        .cal_en       (cal_en),
        .refused      (refused)
    );

    // the last bit shows the code flops at all ones, for the power-up run,
    // because q and refused are both gated to 0 while rst_n is low
    assign outputs = {q, qf, kick, cal_en, refused, &dut.code};

`ifdef PRESET_ONES
    // flops as they might power up; Icarus takes rst_n low at time zero as a
    // falling edge, so the preset follows it by 1 ps to stand until reset acts
    initial begin
        #0.001;
        dut.goal    = '1;
        dut.code    = '1;
        dut.ceiling = '1;
        dut.refused_flag = 1'b1;
    end
`endif

endmodule
