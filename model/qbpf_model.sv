module qbpf_model (
    input  logic       tick,
    input  logic [5:0] q,
    input  real        vin,
    output real        vout,
    output real        vtank
);

  localparam int CODES = 64;
  localparam real PI = 3.14159265358979323846;

  // loaded parameters
  real dt;
  real f0;
  real c_tank;
  real l_tank;
  real r_tank;
  real g_tank;
  real gm_gf;
  real g3_gf;
  real g3_q;
  real gain_buffer;
  real g3_buffer;
  real g_code[CODES];
  real c_code[CODES];

  // names every parameter file must hold, beside g_code00 to g_code63 and c_code00 to c_code63
  string required_names[] = '{"dt", "c_tank", "l_tank", "r_tank", "g_tank", "gm_gf", "g3_gf",
                              "g3_q", "gain_buffer", "g3_buffer"};

  // states
  real v;
  real il;
  real vin_last;

  function automatic bit is_number(string text);
    int position;
    bit digits;
    bit exponent_digits;
    byte c;
    position = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 0;
    c = text.getc(0);
    if (c == "+" || c == "-") position++;
    while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
      digits = 1;
      position++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        digits = 1;
        position++;
      end
    end
    if (!digits) return 0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        exponent_digits = 1;
        position++;
      end
      if (!exponent_digits) return 0;
    end
    return position == text.len();
  endfunction

  // words of a line up to a '#'
  function automatic void split_words(string line, ref string words[$]);
    string word;
    byte c;
    words.delete();
    word = "";
    for (int k = 0; k < line.len(); k++) begin
      c = line.getc(k);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  task automatic load_parameters();
    string path;
    string line;
    string name;
    string value;
    string words[$];
    int fd;
    int line_number;
    int code;
    real number;
    bit seen[string];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "qbpf_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "qbpf_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) $fatal(1, "qbpf_model: %s line %0d is not 'name value'", path, line_number);
      name = words[0];
      value = words[1];
      if (!is_number(value)) $fatal(1, "qbpf_model: %s line %0d: %s is not a number", path, line_number, value);
      if (seen.exists(name)) $fatal(1, "qbpf_model: %s line %0d: %s given twice", path, line_number, name);
      number = value.atoreal();
      seen[name] = 1;
      case (name)
        "dt": dt = number;
        "c_tank": c_tank = number;
        "l_tank": l_tank = number;
        "r_tank": r_tank = number;
        "g_tank": g_tank = number;
        "gm_gf": gm_gf = number;
        "g3_gf": g3_gf = number;
        "g3_q": g3_q = number;
        "gain_buffer": gain_buffer = number;
        "g3_buffer": g3_buffer = number;
        default: begin
          if (name.len() == 8 && (name.substr(0, 5) == "g_code" || name.substr(0, 5) == "c_code")
              && name.getc(6) >= "0" && name.getc(6) <= "9" && name.getc(7) >= "0" && name.getc(7) <= "9") begin
            code = name.substr(6, 7).atoi();
            if (code >= CODES) $fatal(1, "qbpf_model: %s line %0d: no code %0d", path, line_number, code);
            if (name.getc(0) == "g") g_code[code] = number;
            else c_code[code] = number;
          end else begin
            $fatal(1, "qbpf_model: %s line %0d: unknown parameter %s", path, line_number, name);
          end
        end
      endcase
    end
    $fclose(fd);

    foreach (required_names[k])
      if (!seen.exists(required_names[k])) $fatal(1, "qbpf_model: %s lacks %s", path, required_names[k]);
    for (int k = 0; k < CODES; k++) begin
      if (!seen.exists($sformatf("g_code%02d", k))) $fatal(1, "qbpf_model: %s lacks g_code%02d", path, k);
      if (!seen.exists($sformatf("c_code%02d", k))) $fatal(1, "qbpf_model: %s lacks c_code%02d", path, k);
      if (c_tank + c_code[k] <= 0) $fatal(1, "qbpf_model: the tank capacitance at code %0d is not positive", k);
    end
    if (dt <= 0 || c_tank <= 0 || l_tank <= 0 || r_tank < 0)
      $fatal(1, "qbpf_model: dt, c_tank and l_tank must be positive, r_tank not negative");

    f0 = 1.0 / (2.0 * PI * $sqrt(l_tank * (c_tank + c_code[0])));
    if (dt > 1.0 / (32.0 * f0)) $fatal(1, "qbpf_model: dt %g s is over 1/32 of a period at %g Hz", dt, f0);
  endtask

  // Q of the small-signal poles, negative where the code oscillates
  function automatic real q_of(int code);
    real c, g;
    c = c_tank + c_code[code];
    g = g_tank + g_code[code];
    return $sqrt((g * r_tank + 1.0) * c * l_tank) / (g * l_tank + c * r_tank);
  endfunction

  function automatic real gf_current(real source);
    return gm_gf * source * (1.0 - (4.0 / 3.0) * g3_gf * source * source);
  endfunction

  function automatic real doublet_current(real tank, int code);
    return g_code[code] * tank * (1.0 - (4.0 / 3.0) * g3_q * tank * tank);
  endfunction

  function automatic real buffer_output(real tank);
    return gain_buffer * tank * (1.0 - (4.0 / 3.0) * g3_buffer * tank * tank);
  endfunction

  function automatic real dv_dt(real tank, real current, real source, int code);
    return (gf_current(source) - g_tank * tank - doublet_current(tank, code) - current)
        / (c_tank + c_code[code]);
  endfunction

  initial begin
    load_parameters();
    v = 0.0;
    il = 0.0;
    vin_last = 0.0;
    vtank = 0.0;
    vout = 0.0;
  end

  // one rk4 step; the source is taken as a straight line from the last tick to this one
  always @(posedge tick) begin
    int code;
    real mid, k1v, k1i, k2v, k2i, k3v, k3i, k4v, k4i, v_next, il_next;
    code = int'(q);
    mid = 0.5 * (vin_last + vin);
    k1v = dv_dt(v, il, vin_last, code);
    k1i = (v - r_tank * il) / l_tank;
    k2v = dv_dt(v + 0.5 * dt * k1v, il + 0.5 * dt * k1i, mid, code);
    k2i = (v + 0.5 * dt * k1v - r_tank * (il + 0.5 * dt * k1i)) / l_tank;
    k3v = dv_dt(v + 0.5 * dt * k2v, il + 0.5 * dt * k2i, mid, code);
    k3i = (v + 0.5 * dt * k2v - r_tank * (il + 0.5 * dt * k2i)) / l_tank;
    k4v = dv_dt(v + dt * k3v, il + dt * k3i, vin, code);
    k4i = (v + dt * k3v - r_tank * (il + dt * k3i)) / l_tank;
    v_next = v + dt / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
    il_next = il + dt / 6.0 * (k1i + 2.0 * k2i + 2.0 * k3i + k4i);
    v <= v_next;
    il <= il_next;
    vin_last <= vin;
    vtank <= v_next;
    vout <= buffer_output(v_next);
  end

endmodule
