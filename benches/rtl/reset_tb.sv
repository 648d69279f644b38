`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_PERIOD_NS = 10.0;

    logic       rst_n;
    logic       clk = 1'b0;
    logic       load;
    logic       load_ceiling;
    logic [5:0] target;
    wire  [5:0] q;
    wire        refused;
    wire  [1:0] qf;
    wire        kick;
    wire        cal_en;

    qctl dut (
        .clk(clk), .rst_n(rst_n), .load(load), .load_ceiling(load_ceiling),
        .target(target), .q(q), .qf(qf), .kick(kick), .cal_en(cal_en),
        .refused(refused)
    );

    function automatic int unknown_bits(input logic [10:0] value);
        int count = 0;
        for (int i = 0; i < 11; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    initial begin
        string case_file, line;
        int file, fields, clocks, step, checks, unknown, total;
        real idle_ns;
        logic step_rst_n, step_load, step_load_ceiling;
        logic [5:0] step_target;

        if (!$value$plusargs("case=%s", case_file))
            $fatal(1, "reset_tb: no +case=FILE");
        file = $fopen(case_file, "r");
        if (file == 0)
            $fatal(1, "reset_tb: cannot open %0s", case_file);

        step = 0;
        checks = 0;
        total = 0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%b %b %b %b %d %f",
                             step_rst_n, step_load, step_load_ceiling, step_target, clocks, idle_ns);
            if (fields != 6 || clocks < 0 || idle_ns < 0.0)
                $fatal(1, "reset_tb: %0s: unreadable step: %0s", case_file, line);
            step++;

            // inputs change away from clock edges
            rst_n = step_rst_n;
            load = step_load;
            load_ceiling = step_load_ceiling;
            target = step_target;
            #(idle_ns);
            repeat (clocks) begin
                #(CLOCK_PERIOD_NS / 2) clk = 1'b1;
                #(CLOCK_PERIOD_NS / 2) clk = 1'b0;
            end
            #1;

            // a step with rst_n unknown is the supply ramp, before the reset pin is driven
            if (rst_n === 1'b0 || rst_n === 1'b1) begin
                unknown = unknown_bits({cal_en, kick, qf, refused, q});
                total += unknown;
                checks++;
                $display("step %0d at %0.1f ns: rst_n=%b clocks=%0d q=%b qf=%b kick=%b cal_en=%b refused=%b unknown=%0d",
                         step, $realtime, rst_n, clocks, q, qf, kick, cal_en, refused, unknown);
            end else begin
                $display("step %0d at %0.1f ns: rst_n=%b, not checked", step, $realtime, rst_n);
            end
        end
        $fclose(file);

        if (checks == 0)
            $fatal(1, "reset_tb: %0s checks nothing", case_file);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
