`timescale 1ps / 1fs

module bench_tb;

    localparam real CLOCK_PERIOD = 10e-9;
    localparam int CEILING_RESET = 33;
    localparam real Q_TOLERANCE = 0.05;
    localparam real F0_TOLERANCE = 0.03;
    localparam real BURST_VOLTS = 1e-3;
    localparam int BURST_CYCLES = 20;
    localparam real QUIET_VOLTS = 1e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       load_ceiling = 1'b0;
    logic [5:0] target = '0;
    wire  [5:0] q;
    wire        refused;
    wire  [1:0] qf;
    wire        kick;
    wire        cal_en;

    logic tick = 1'b0;
    real  vin = 0.0;
    real  vout;
    real  vtank;

    qctl dut (
        .clk(clk), .rst_n(rst_n), .load(load), .load_ceiling(load_ceiling),
        .target(target), .q(q), .qf(qf), .kick(kick), .cal_en(cal_en),
        .refused(refused)
    );

    qbpf_model model (.tick(tick), .q(q), .vin(vin), .vout(vout), .vtank(vtank));

    // expected state of qctl
    int ceiling_expected;
    int goal_expected;
    int code_expected;
    bit refused_expected;

    string case_file;
    int    line_number;
    int    failures = 0;
    int    checks = 0;
    int    measured = 0;

    real dt;
    real half_tick_ps;
    int  ticks_per_clock;
    real model_time = 0.0;
    real burst_phase = 0.0;
    bit  burst_on = 1'b0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0s:%0d: %0s", case_file, line_number, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    // one model step; the tone of a burst is computed at the model's own time
    task automatic step_model();
        if (burst_on)
            vin = BURST_VOLTS * $sin(2.0 * 3.141592653589793 * model.f0 * model_time + burst_phase);
        tick = 1'b1;
        #(half_tick_ps);
        tick = 1'b0;
        #(half_tick_ps);
        model_time += dt;
    endtask

    task automatic step_model_n(input int count);
        repeat (count)
            step_model();
    endtask

    // one qctl clock, inputs set half a period before the rising edge
    task automatic clock_cycle(input bit load_in, input bit load_ceiling_in, input int target_in);
        int q_before, q_after, next_code, next_goal;
        bit next_refused;

        load = load_in;
        load_ceiling = load_ceiling_in;
        target = 6'(target_in);
        step_model_n(ticks_per_clock / 2);

        q_before = int'(q);
        check(q_before == code_expected,
              $sformatf("q is %0d before the edge, expected %0d", q_before, code_expected));

        // the code moves toward the goal held before this edge
        next_code = code_expected;
        if (code_expected < goal_expected)
            next_code = code_expected + 1;
        else if (code_expected > goal_expected)
            next_code = code_expected - 1;

        next_goal = goal_expected;
        next_refused = refused_expected;
        if (load_ceiling_in) begin
            ceiling_expected = target_in;
            if (goal_expected > target_in)
                next_goal = target_in;
        end else if (load_in) begin
            if (target_in <= ceiling_expected) begin
                next_goal = target_in;
                next_refused = 1'b0;
            end else begin
                next_refused = 1'b1;
            end
        end

        clk = 1'b1;
        step_model();
        q_after = int'(q);

        check(q_after - q_before <= 1 && q_before - q_after <= 1,
              $sformatf("q stepped from %0d to %0d, more than one LSB", q_before, q_after));
        if (q_before < goal_expected)
            check(q_after == q_before + 1,
                  $sformatf("q went from %0d to %0d with the goal at %0d", q_before, q_after, goal_expected));
        else if (q_before > goal_expected)
            check(q_after == q_before - 1,
                  $sformatf("q went from %0d to %0d with the goal at %0d", q_before, q_after, goal_expected));
        else
            check(q_after == q_before,
                  $sformatf("q left the goal %0d for %0d", goal_expected, q_after));

        code_expected = next_code;
        goal_expected = next_goal;
        refused_expected = next_refused;
        check(refused == refused_expected,
              $sformatf("refused is %0b after the edge, expected %0b", refused, refused_expected));
        // the calibration pins are held at 0 until the calibration logic exists
        check(qf == 2'b00 && kick == 1'b0 && cal_en == 1'b0,
              $sformatf("qf %b, kick %b, cal_en %b after the edge, not all 0", qf, kick, cal_en));

        step_model_n(ticks_per_clock / 2 - 1);
        clk = 1'b0;
        load = 1'b0;
        load_ceiling = 1'b0;
    endtask

    task automatic settle();
        int cycles = 0;
        while (code_expected != goal_expected && cycles < 64) begin
            clock_cycle(1'b0, 1'b0, 0);
            cycles++;
        end
        clock_cycle(1'b0, 1'b0, 0);
        check(int'(q) == goal_expected,
              $sformatf("q is %0d after the walk, goal %0d", int'(q), goal_expected));
    endtask

    // reset asserted a quarter period after the falling edge; q must read 0 at once
    task automatic reset_pulse(input real hold_ns);
        step_model_n(ticks_per_clock / 4);
        rst_n = 1'b0;
        #1;
        check(q == 6'd0, $sformatf("q is %0d at once after reset, not 0", int'(q)));
        check(refused == 1'b0, "refused is high at once after reset");
        check(qf == 2'b00 && kick == 1'b0 && cal_en == 1'b0,
              "a calibration pin is high at once after reset");
        #(half_tick_ps - 1.0);
        step_model_n(int'(hold_ns * 1e-9 / dt));
        check(q == 6'd0, $sformatf("q is %0d with reset held, not 0", int'(q)));
        rst_n = 1'b1;
        ceiling_expected = CEILING_RESET;
        goal_expected = 0;
        code_expected = 0;
        refused_expected = 1'b0;
        step_model_n(ticks_per_clock / 2);
    endtask

    // the loaded Q from the free decay of vtank after a burst at f0
    task automatic measure();
        real samples[$];
        real peak_times[$];
        real peak_values[$];
        real waited, largest, sum_t, sum_y, sum_tt, sum_ty, slope, omega, sigma;
        real q_measured, q_expected, f_measured, t, y, denominator;
        real left, middle, right, offset;
        int n, code;

        code = int'(q);
        check(code == goal_expected, $sformatf("measure at code %0d before the walk ended", code));

        // a tank still ringing from a higher code would spoil the decay
        waited = 0.0;
        do begin
            largest = 0.0;
            repeat (ticks_per_clock) begin
                step_model();
                if (magnitude(vtank) > largest)
                    largest = magnitude(vtank);
            end
            waited += CLOCK_PERIOD;
        end while (largest > QUIET_VOLTS && waited < 2e-6);
        if (largest > QUIET_VOLTS) begin
            fail($sformatf("vtank still at %.3g V after 2 us at code %0d", largest, code));
            return;
        end

        burst_phase = -2.0 * 3.141592653589793 * model.f0 * model_time;
        burst_on = 1'b1;
        step_model_n(int'(BURST_CYCLES / (model.f0 * dt)));
        burst_on = 1'b0;
        vin = 0.0;

        repeat (int'(4.0 / (model.f0 * dt))) begin
            step_model();
            samples.push_back(vtank);
        end
        largest = 0.0;
        foreach (samples[i])
            if (magnitude(samples[i]) > largest)
                largest = magnitude(samples[i]);
        forever begin
            step_model();
            samples.push_back(vtank);
            if (samples.size() > int'(4000.0 / (model.f0 * dt)))
                break;
            if (samples.size() % ticks_per_clock == 0) begin
                real recent = 0.0;
                for (int i = samples.size() - int'(2.0 / (model.f0 * dt)); i < samples.size(); i++)
                    if (magnitude(samples[i]) > recent)
                        recent = magnitude(samples[i]);
                if (recent < 0.03 * largest)
                    break;
            end
        end

        // peaks by a parabola through three samples, between 80% and 5% of the largest
        for (int i = 1; i + 1 < samples.size(); i++) begin
            left = samples[i - 1];
            middle = samples[i];
            right = samples[i + 1];
            if (middle > left && middle >= right && middle > 0.0) begin
                denominator = left - 2.0 * middle + right;
                offset = denominator == 0.0 ? 0.0 : 0.5 * (left - right) / denominator;
                y = middle - 0.25 * (left - right) * offset;
                if (y < 0.8 * largest && y > 0.05 * largest) begin
                    peak_times.push_back((i + offset) * dt);
                    peak_values.push_back($ln(y));
                end
            end
        end

        n = peak_times.size();
        if (n < 4) begin
            fail($sformatf("only %0d decay peaks at code %0d", n, code));
            return;
        end
        sum_t = 0.0; sum_y = 0.0; sum_tt = 0.0; sum_ty = 0.0;
        foreach (peak_times[i]) begin
            t = peak_times[i] - peak_times[0];
            sum_t += t;
            sum_y += peak_values[i];
            sum_tt += t * t;
            sum_ty += t * peak_values[i];
        end
        slope = (n * sum_ty - sum_t * sum_y) / (n * sum_tt - sum_t * sum_t);
        omega = 2.0 * 3.141592653589793 * (n - 1) / (peak_times[n - 1] - peak_times[0]);
        sigma = -slope;
        if (sigma <= 0.0) begin
            fail($sformatf("vtank grows after the burst at code %0d", code));
            return;
        end
        q_measured = $sqrt(omega * omega + sigma * sigma) / (2.0 * sigma);
        f_measured = $sqrt(omega * omega + sigma * sigma) / (2.0 * 3.141592653589793);
        q_expected = model.q_of(6'(code));
        measured++;
        $display("code %0d: Q %.2f from the decay, q_of %.2f; f0 %.4f GHz from the decay, model %.4f GHz",
                 code, q_measured, q_expected, f_measured * 1e-9, model.f0 * 1e-9);
        check(q_expected > 0.0 && magnitude(q_measured / q_expected - 1.0) <= Q_TOLERANCE,
              $sformatf("Q at code %0d is %.2f from the decay, q_of gives %.2f", code, q_measured, q_expected));
        check(magnitude(f_measured / model.f0 - 1.0) <= F0_TOLERANCE,
              $sformatf("f0 at code %0d is %.4f GHz from the decay, model %.4f GHz",
                        code, f_measured * 1e-9, model.f0 * 1e-9));
    endtask

    initial begin
        int file, fields, value;
        string line, command;

        if (!$value$plusargs("case=%s", case_file))
            $fatal(1, "bench_tb: no +case=FILE");
        file = $fopen(case_file, "r");
        if (file == 0)
            $fatal(1, "bench_tb: cannot open %0s", case_file);

        // the model reads its parameters at time 0
        #1;
        dt = model.dt;
        if (!(dt > 0.0 && dt < 1e-10) || !(model.f0 > 1e9))
            $fatal(1, "bench_tb: model dt %g s or f0 %g Hz unusable", dt, model.f0);
        half_tick_ps = dt * 1e12 / 2.0;
        ticks_per_clock = int'(CLOCK_PERIOD / dt);

        // power-up with the flops random, then reset with no clock
        rst_n = 1'b0;
        ceiling_expected = CEILING_RESET;
        goal_expected = 0;
        code_expected = 0;
        refused_expected = 1'b0;
        step_model_n(ticks_per_clock * 2);
        check(q == 6'd0, "q is not 0 in reset at power-up");
        rst_n = 1'b1;
        step_model_n(ticks_per_clock / 2);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s", command) != 1)
                $fatal(1, "bench_tb: %0s:%0d: unreadable: %0s", case_file, line_number, line);
            fields = $sscanf(line, "%s %d", command, value) == 2 ? 2 : 1;
            if (command == "load" && fields == 2 && value >= 0 && value < 64)
                clock_cycle(1'b1, 1'b0, value);
            else if (command == "ceiling" && fields == 2 && value >= 0 && value < 64)
                clock_cycle(1'b0, 1'b1, value);
            else if (command == "clocks" && fields == 2 && value > 0)
                repeat (value) clock_cycle(1'b0, 1'b0, 0);
            else if (command == "settle" && fields == 1)
                settle();
            else if (command == "reset" && fields == 2 && value > 0)
                reset_pulse(real'(value));
            else if (command == "measure" && fields == 1)
                measure();
            else
                $fatal(1, "bench_tb: %0s:%0d: unknown step: %0s", case_file, line_number, line);
        end
        $fclose(file);

        $display("checks = %0d", checks);
        $display("q_measured = %0d", measured);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
