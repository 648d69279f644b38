module model_tb;

  localparam real PI = 3.14159265358979323846;

  logic       tick;
  logic [5:0] q;
  real        vin;
  real        vout;
  real        vtank;

  qbpf_model dut (
      .tick(tick),
      .q(q),
      .vin(vin),
      .vout(vout),
      .vtank(vtank)
  );

  // stimulus
  int  code;
  real settle;
  real record;
  real impulse;
  real tone_freq[$];
  real tone_amp[$];
  string output_path;
  string required[] = '{"code", "settle", "record", "output"};

  task automatic read_stimulus(string path);
    string line, name, first, second;
    string words[$];
    int fd, line_number;
    bit seen[string];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open stimulus %s", path);
    line_number = 0;
    impulse = 0.0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      dut.split_words(line, words);
      if (words.size() == 0) continue;
      name = words[0];
      first = words.size() > 1 ? words[1] : "";
      second = words.size() > 2 ? words[2] : "";
      if (name == "tone") begin
        if (words.size() != 3 || !dut.is_number(first) || !dut.is_number(second))
          $fatal(1, "model_tb: %s line %0d: expected 'tone FREQ AMPLITUDE'", path, line_number);
        tone_freq.push_back(first.atoreal());
        tone_amp.push_back(second.atoreal());
        continue;
      end
      if (words.size() != 2) $fatal(1, "model_tb: %s line %0d is not 'name value'", path, line_number);
      if (name != "output" && !dut.is_number(first))
        $fatal(1, "model_tb: %s line %0d: %s is not a number", path, line_number, first);
      seen[name] = 1;
      case (name)
        "code": code = first.atoi();
        "settle": settle = first.atoreal();
        "record": record = first.atoreal();
        "impulse": impulse = first.atoreal();
        "output": output_path = first;
        default: $fatal(1, "model_tb: %s line %0d: unknown setting %s", path, line_number, name);
      endcase
    end
    $fclose(fd);
    foreach (required[k]) if (!seen.exists(required[k])) $fatal(1, "model_tb: %s lacks %s", path, required[k]);
    if (code < 0 || code > 63) $fatal(1, "model_tb: code %0d is outside 0 to 63", code);
    if (settle < 0 || record <= 0) $fatal(1, "model_tb: settle and record must be positive");
  endtask

  task automatic write_q_table(string path);
    int fd;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fwrite(fd, "# f0 %.9e dt %.9e\n", dut.f0, dut.dt);
    for (int k = 0; k < 64; k++) $fwrite(fd, "%0d %.9e\n", k, dut.q_of(k));
    $fclose(fd);
  endtask

  task automatic run_stimulus(string path);
    int fd;
    longint settle_steps, record_steps;
    real t, source;
    read_stimulus(path);
    q = code[5:0];
    settle_steps = longint'($ceil(settle / dut.dt));
    record_steps = longint'($floor(record / dut.dt + 0.5));
    fd = $fopen(output_path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", output_path);

    // one step past the record, so that the samples span all of it
    for (longint n = 1; n <= settle_steps + record_steps + 1; n++) begin
      t = n * dut.dt;
      source = (n == 1) ? impulse / dut.dt : 0.0;
      foreach (tone_freq[k]) source += tone_amp[k] * $cos(2.0 * PI * tone_freq[k] * t);
      vin = source;
      tick = 1;
      #1;
      tick = 0;
      #1;
      if (n >= settle_steps) $fwrite(fd, "%.12e %.12e %.12e %.12e\n", t, vout, t, vin);
    end
    $fclose(fd);
  endtask

  // nothing may follow $finish in this process, because Verilator runs on past it
  initial begin
    string path;
    tick = 0;
    vin = 0.0;
    q = 0;
    #1;
    if ($value$plusargs("qtable=%s", path)) write_q_table(path);
    else if ($value$plusargs("stimulus=%s", path)) run_stimulus(path);
    else $fatal(1, "model_tb: give +stimulus=FILE or +qtable=FILE");
    $finish;
  end

endmodule
