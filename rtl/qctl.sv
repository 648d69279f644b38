// Q code controller for qbpf, on vddd
module qctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       load_ceiling,
    input  logic [5:0] target,
    output logic [5:0] q,
    output logic [1:0] qf,
    output logic       kick,
    output logic       cal_en,
    output logic       refused
);

    // the typical Q = 40 code, stable at every corner
    localparam logic [5:0] CEILING_RESET = 6'd33;

    logic [5:0] goal;
    logic [5:0] code;
    logic [5:0] ceiling;
    logic       refused_flag;

    // ceiling and goal
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ceiling      <= CEILING_RESET;
            goal         <= '0;
            refused_flag <= 1'b0;
        end else if (load_ceiling) begin
            ceiling <= target;
            if (goal > target)
                goal <= target;
        end else if (load) begin
            if (target <= ceiling) begin
                goal         <= target;
                refused_flag <= 1'b0;
            end else begin
                refused_flag <= 1'b1;
            end
        end
    end

    // one LSB per clock toward the goal
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (code < goal)
            code <= code + 6'd1;
        else if (code > goal)
            code <= code - 6'd1;
    end

    // a flop that powered up to a high code must not reach the DAC before reset acts
    assign q = code & {6{rst_n}};

    // gated like q, so that every output is 0 while rst_n is low
    assign refused = refused_flag & rst_n;

    // the calibration pins are held at 0, in reset and after it, until the
    // calibration logic exists: fine bits at 0, the kick leg and the detector off
    assign qf     = 2'b00;
    assign kick   = 1'b0;
    assign cal_en = 1'b0;

endmodule
