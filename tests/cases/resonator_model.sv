// a parallel RLC with a set Q and f0 behind the model's ports, for testing the
// bench's decay measurement; q_of_scale makes q_of disagree with the response
module qbpf_model (
    input  logic       tick,
    input  logic [5:0] q,
    input  real        vin,
    output real        vout,
    output real        vtank
);

    real dt, f0, quality, q_of_scale;
    real omega, voltage, current;

    initial begin
        string file_name, name;
        int file;
        real value;

        if (!$value$plusargs("params=%s", file_name))
            $fatal(1, "resonator: no +params=FILE");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "resonator: cannot open %0s", file_name);
        f0 = 0.0;
        quality = 0.0;
        q_of_scale = 0.0;
        while (!$feof(file)) begin
            if ($fscanf(file, "%s = %f\n", name, value) != 2)
                $fatal(1, "resonator: %0s is garbled", file_name);
            case (name)
                "f0": f0 = value;
                "q": quality = value;
                "q_of_scale": q_of_scale = value;
                default: $fatal(1, "resonator: unknown parameter %0s", name);
            endcase
        end
        $fclose(file);
        if (f0 <= 0.0 || quality <= 0.0 || q_of_scale <= 0.0)
            $fatal(1, "resonator: %0s lacks f0, q or q_of_scale", file_name);
        omega = 2.0 * 3.141592653589793 * f0;
        dt = 1.0 / (64.0 * f0);
        voltage = 0.0;
        current = 0.0;
        vtank = 0.0;
        vout = 0.0;
    end

    function automatic real q_of(input logic [5:0] code);
        return q_of_scale * quality;
    endfunction

    // unit capacitance: dv/dt = omega vin - omega/Q v - i, di/dt = omega^2 v
    function automatic real slope_v(input real v, input real i);
        return omega * vin - omega / quality * v - i;
    endfunction

    always @(posedge tick) begin
        real k1v, k1i, k2v, k2i, k3v, k3i, k4v, k4i;
        k1v = slope_v(voltage, current);
        k1i = omega * omega * voltage;
        k2v = slope_v(voltage + dt / 2 * k1v, current + dt / 2 * k1i);
        k2i = omega * omega * (voltage + dt / 2 * k1v);
        k3v = slope_v(voltage + dt / 2 * k2v, current + dt / 2 * k2i);
        k3i = omega * omega * (voltage + dt / 2 * k2v);
        k4v = slope_v(voltage + dt * k3v, current + dt * k3i);
        k4i = omega * omega * (voltage + dt * k3v);
        voltage += dt / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
        current += dt / 6 * (k1i + 2 * k2i + 2 * k3i + k4i);
        vtank = voltage;
        vout = voltage;
    end

endmodule
