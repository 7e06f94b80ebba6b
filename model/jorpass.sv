// =============================================================================
// jorpass.sv : real-number model of the Jorpass divider
// =============================================================================
module jorpass;

  // ---------------------------------------------------------------------------
  // Corner parameters
  // ---------------------------------------------------------------------------
  localparam int NAMES = 49;

  string names [0:NAMES-1] = '{
      "corner", "code", "c0", "cp", "c2", "c3", "c4", "cp2", "cp3", "cp4",
      "g1a", "g1b", "g2a", "g2b", "g3a", "g3b", "g4a", "g4b",
      "t1a", "t1b", "t2a", "t2b", "t3a", "t3b", "t4a", "t4b",
      "go1", "go2", "go3", "go4",
      "rn1", "rp2", "rp3", "rp4",
      "gxn1", "gxp2", "gxp3", "gxp4",
      "an1", "ap2", "ap3", "ap4",
      "tn1", "tp2", "tp3", "tp4",
      "abuf", "fbuf", "cbuf"};

  real   value_of [0:NAMES-1];
  int    line_of  [0:NAMES-1];
  string params_file;
  string corner;
  int    code;

  real c0, cp, c2, c3, c4;
  real cf [2:4];
  real ga [1:4], gb [1:4];
  real ta [1:4], tb [1:4];
  real go [1:4];
  real rn1, rp2, rp3, rp4;
  real gxn1, gxp2, gxp3, gxp4;
  real ac [1:4], tc [1:4];         // conveyor into z1..z4: n1, p2, p3, p4
  real abuf, fbuf, cbuf, tbuf;
  bit  buffer_pole;

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Plain decimal or exponent form, no unit suffix
  function automatic bit is_number(string text);
    int i;
    int digits;
    int exponent_digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_word(string text);
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || text[i] == "_" ||
            (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")))
        return 0;
    return text.len() > 0 && !is_digit(text[0]);
  endfunction

  function automatic bit is_integer(string text);
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return text.len() > 0;
  endfunction

  task automatic read_params(string file);
    int    fd;
    int    line_number;
    int    count;
    int    index;
    string line;
    string name;
    string text;
    string extra;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", file);
    for (int i = 0; i < NAMES; i++) line_of[i] = 0;
    line_number = 0;

    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name  = "";
      text  = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count == 1) $fatal(1, "%s:%0d: %s has no value", file, line_number, name);
      if (count > 2) $fatal(1, "%s:%0d: text after the value of %s", file, line_number, name);

      index = name_index(name);
      if (index < 0) $fatal(1, "%s:%0d: unknown name %s", file, line_number, name);
      if (line_of[index] != 0)
        $fatal(1, "%s:%0d: %s repeated, first on line %0d", file, line_number, name, line_of[index]);
      line_of[index] = line_number;

      if (name == "corner") begin
        if (!is_word(text)) $fatal(1, "%s:%0d: corner %s is not a word", file, line_number, text);
        corner = text;
        continue;
      end
      if (name == "code") begin
        if (!is_integer(text) || text.len() > 2 || text.atoi() > 15)
          $fatal(1, "%s:%0d: code %s is not an integer from 0 to 15", file, line_number, text);
        code = text.atoi();
        continue;
      end
      if (name == "fbuf" && text == "inf") begin
        value_of[index] = 0.0;
        continue;
      end
      if (!is_number(text)) $fatal(1, "%s:%0d: %s value %s does not parse", file, line_number, name, text);
      value = text.atoreal();
      if (!(value > -1e300 && value < 1e300))
        $fatal(1, "%s:%0d: %s value %s is out of range", file, line_number, name, text);

      // Capacitances, time constants and resistances
      if (value < 0 && (name[0] == "c" || name[0] == "t" || name[0] == "r"))
        $fatal(1, "%s:%0d: %s is negative", file, line_number, name);
      if (value <= 0 && (name == "c0" || name == "c2" || name == "c3" || name == "c4" || name == "fbuf" ||
                         name == "an1" || name == "ap2" || name == "ap3" || name == "ap4"))
        $fatal(1, "%s:%0d: %s must be above zero", file, line_number, name);
      value_of[index] = value;
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (line_of[i] == 0) $fatal(1, "%s: %s is missing", file, names[i]);
  endtask

  function automatic real named_value(string name);
    return value_of[name_index(name)];
  endfunction

  task automatic unpack_params;
    c0 = named_value("c0");
    cp = named_value("cp");
    c2 = named_value("c2");
    c3 = named_value("c3");
    c4 = named_value("c4");
    cf[2] = named_value("cp2");
    cf[3] = named_value("cp3");
    cf[4] = named_value("cp4");
    ac[1] = named_value("an1");
    ac[2] = named_value("ap2");
    ac[3] = named_value("ap3");
    ac[4] = named_value("ap4");
    tc[1] = named_value("tn1");
    tc[2] = named_value("tp2");
    tc[3] = named_value("tp3");
    tc[4] = named_value("tp4");
    for (int k = 1; k <= 4; k++) begin
      ga[k] = named_value($sformatf("g%0da", k));
      gb[k] = named_value($sformatf("g%0db", k));
      ta[k] = named_value($sformatf("t%0da", k));
      tb[k] = named_value($sformatf("t%0db", k));
      go[k] = named_value($sformatf("go%0d", k));
    end
    rn1  = named_value("rn1");
    rp2  = named_value("rp2");
    rp3  = named_value("rp3");
    rp4  = named_value("rp4");
    gxn1 = named_value("gxn1");
    gxp2 = named_value("gxp2");
    gxp3 = named_value("gxp3");
    gxp4 = named_value("gxp4");
    abuf = named_value("abuf");
    fbuf = named_value("fbuf");
    cbuf = named_value("cbuf");

    // fbuf inf is read as 0 and leaves the buffer without a pole
    buffer_pole = fbuf > 0;
    tbuf = buffer_pole ? 1.0 / (2.0 * 3.14159265358979324 * fbuf) : 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  localparam int SINE    = 0;
  localparam int COSINE  = 1;
  localparam int Z       = 1;     // v_zk - vcm at Z + k
  localparam int XA      = 5;     // xak at XA + k
  localparam int XB      = 9;     // xbk at XB + k
  localparam int OUT     = 14;
  localparam int CONVEY  = 14;    // conveyor k's current into z at CONVEY + k
  localparam int STATES  = 19;

  real state [0:STATES-1];
  real probe [0:STATES-1];
  real rate  [0:STATES-1];
  real level;                     // input step, V
  real amplitude;                 // input sine, V
  real omega;                     // input sine, rad/s
  real time_s;

  // ---------------------------------------------------------------------------
  // Node equations
  // ---------------------------------------------------------------------------
  // rate is the time derivative of probe. An output of zero lag is x = g v
  // and its own state is left still.
  task automatic node_equations;
    real v  [1:4];
    real xa [1:4];
    real xb [1:4];
    real dvin;
    real into [1:4];
    real i_z  [1:4];

    for (int k = 1; k <= 4; k++) begin
      v[k]  = probe[Z + k];
      xa[k] = ta[k] > 0 ? probe[XA + k] : ga[k] * v[k];
      xb[k] = tb[k] > 0 ? probe[XB + k] : gb[k] * v[k];
    end

    // Sine source
    rate[SINE]   =  omega * probe[COSINE];
    rate[COSINE] = -omega * probe[SINE];
    dvin         =  amplitude * omega * probe[COSINE];

    // Conveyor inputs
    into[1] = (xb[1] + xb[2] + xb[3] + xa[4] + xb[4]) / (1 + rn1 * gxn1);
    into[2] = xa[1] / (1 + rp2 * gxp2);
    into[3] = xa[2] / (1 + rp3 * gxp3);
    into[4] = xa[3] / (1 + rp4 * gxp4);

    // Conveyor current to z, gain and lag
    for (int k = 1; k <= 4; k++) begin
      i_z[k] = tc[k] > 0 ? probe[CONVEY + k] : ac[k] * into[k];
      rate[CONVEY + k] = tc[k] > 0 ? (ac[k] * into[k] - probe[CONVEY + k]) / tc[k] : 0.0;
    end

    // z nodes
    rate[Z + 1] = (c0 * dvin - i_z[1] - go[1] * v[1]) / (c0 + cp);
    rate[Z + 2] = (i_z[2] - go[2] * v[2]) / (c2 + cf[2]);
    rate[Z + 3] = (i_z[3] - go[3] * v[3]) / (c3 + cf[3]);
    rate[Z + 4] = (i_z[4] - go[4] * v[4]) / (c4 + cf[4]);

    // Transconductor outputs
    for (int k = 1; k <= 4; k++) begin
      rate[XA + k] = ta[k] > 0 ? (ga[k] * v[k] - probe[XA + k]) / ta[k] : 0.0;
      rate[XB + k] = tb[k] > 0 ? (gb[k] * v[k] - probe[XB + k]) / tb[k] : 0.0;
    end

    // Buffer
    rate[OUT] = buffer_pole ? (abuf * v[1] - probe[OUT]) / tbuf : 0.0;
  endtask

  // Input step: only z1 moves at once, through the divider of c0 and cp
  task automatic input_step(real change);
    level          = level + change;
    state[Z + 1]   = state[Z + 1] + change * c0 / (c0 + cp);
  endtask

  function automatic real vin;
    return level + amplitude * state[SINE];
  endfunction

  function automatic real vout;
    return buffer_pole ? state[OUT] : abuf * state[Z + 1];
  endfunction

  // ---------------------------------------------------------------------------
  // Exact discretisation
  // ---------------------------------------------------------------------------
  // The node equations are linear, and the sine source runs as two more
  // states, so the model is integrated by exact discretisation: the state
  // after a step h is exp(A h) times the state before, with A read off the
  // node equations one unit state at a time. exp(A h) is a Taylor series of
  // 14 terms on A h scaled below a norm of 0.5 (truncation below 1e-16),
  // squared back up, so only rounding error is left. The step only sets where
  // the output is sampled: 1/32 of the period for a tone, and 20 ns (a whole
  // fraction of the period for a burst) for the step and burst runs. A tone
  // settles by whole powers of exp(A h) over 2^k periods.
  //
  // States that never move (the lag of an output with none, the source in a
  // step run) are left out, and the matrices below hold the moving ones only.
  localparam int TAYLOR_TERMS = 14;

  real a_full      [0:STATES-1][0:STATES-1];
  real a_matrix    [0:STATES-1][0:STATES-1];
  real step_matrix [0:STATES-1][0:STATES-1];
  real jump_matrix [0:STATES-1][0:STATES-1];
  real term        [0:STATES-1][0:STATES-1];
  real product     [0:STATES-1][0:STATES-1];
  int  moving      [0:STATES-1];
  int  size;
  real next_state  [0:STATES-1];

  // step_matrix = exp(A h)
  task automatic discretise(real h);
    real norm;
    real row_sum;
    real scaled;
    int  squarings;
    bit  used;
    real sum;

    // A, one column a unit state
    for (int j = 0; j < STATES; j++) begin
      for (int i = 0; i < STATES; i++) probe[i] = (i == j) ? 1.0 : 0.0;
      node_equations();
      for (int i = 0; i < STATES; i++) a_full[i][j] = rate[i];
    end

    // Moving states
    size = 0;
    for (int i = 0; i < STATES; i++) begin
      used = 0;
      for (int j = 0; j < STATES; j++)
        if (a_full[i][j] != 0.0 || a_full[j][i] != 0.0) used = 1;
      if (used) begin
        moving[size] = i;
        size++;
      end
    end
    for (int i = 0; i < size; i++)
      for (int j = 0; j < size; j++) a_matrix[i][j] = a_full[moving[i]][moving[j]];

    // Scaling
    norm = 0.0;
    for (int i = 0; i < size; i++) begin
      row_sum = 0.0;
      for (int j = 0; j < size; j++) row_sum += a_matrix[i][j] < 0 ? -a_matrix[i][j] : a_matrix[i][j];
      if (row_sum > norm) norm = row_sum;
    end
    scaled = h;
    squarings = 0;
    while (norm * scaled > 0.5) begin
      scaled = scaled / 2;
      squarings++;
    end

    // Taylor series
    for (int i = 0; i < size; i++)
      for (int j = 0; j < size; j++) begin
        step_matrix[i][j] = (i == j) ? 1.0 : 0.0;
        term[i][j]        = step_matrix[i][j];
      end
    for (int n = 1; n <= TAYLOR_TERMS; n++) begin
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) begin
          sum = 0.0;
          for (int k = 0; k < size; k++) sum += term[i][k] * a_matrix[k][j];
          product[i][j] = sum * scaled / n;
        end
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) begin
          term[i][j]         = product[i][j];
          step_matrix[i][j] += product[i][j];
        end
    end

    // Squaring
    repeat (squarings) begin
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) begin
          sum = 0.0;
          for (int k = 0; k < size; k++) sum += step_matrix[i][k] * step_matrix[k][j];
          product[i][j] = sum;
        end
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) step_matrix[i][j] = product[i][j];
    end
  endtask

  // jump_matrix = exp(A h 2^doublings)
  task automatic make_jump(int doublings);
    real sum;
    for (int i = 0; i < size; i++)
      for (int j = 0; j < size; j++) jump_matrix[i][j] = step_matrix[i][j];
    repeat (doublings) begin
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) begin
          sum = 0.0;
          for (int k = 0; k < size; k++) sum += jump_matrix[i][k] * jump_matrix[k][j];
          product[i][j] = sum;
        end
      for (int i = 0; i < size; i++)
        for (int j = 0; j < size; j++) jump_matrix[i][j] = product[i][j];
    end
  endtask

  task automatic advance(real h);
    real sum;
    for (int i = 0; i < size; i++) begin
      sum = 0.0;
      for (int j = 0; j < size; j++) sum += step_matrix[i][j] * state[moving[j]];
      next_state[i] = sum;
    end
    for (int i = 0; i < size; i++) state[moving[i]] = next_state[i];
    time_s += h;
  endtask

  task automatic jump(real duration);
    real sum;
    for (int i = 0; i < size; i++) begin
      sum = 0.0;
      for (int j = 0; j < size; j++) sum += jump_matrix[i][j] * state[moving[j]];
      next_state[i] = sum;
    end
    for (int i = 0; i < size; i++) state[moving[i]] = next_state[i];
    time_s += duration;
  endtask

  task automatic clear_state;
    for (int i = 0; i < STATES; i++) state[i] = 0.0;
    level  = 0.0;
    time_s = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------
  localparam int  TONE_DOUBLINGS = 5;
  localparam int  TONE_SAMPLES   = 1 << TONE_DOUBLINGS;    // samples a period
  localparam real TRANSIENT_STEP = 20e-9;

  int    out_fd;
  string out_file;
  string mode;

  task automatic write_sample;
    $fwrite(out_fd, "%.9e %.12e %.12e %.12e %.12e %.12e %.12e\n", time_s, vin(),
            state[Z + 1], state[Z + 2], state[Z + 3], state[Z + 4], vout());
  endtask

  task automatic write_window(int window, real h);
    repeat (TONE_SAMPLES) begin
      $fwrite(out_fd, "%0d %.12e %.12e\n", window, vin(), vout());
      advance(h);
    end
  endtask

  // Tones: one line each of frequency and settling periods, a power of two.
  // One period is written after the settling periods (window 0) and one
  // after as many again (window 1), so the runner can see the transient gone.
  task automatic run_tones(string file);
    int    fd;
    int    count;
    int    line_number;
    string line;
    real   frequency;
    int    periods;
    int    doublings;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the tone list", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%f %d", frequency, periods);
      if (count <= 0) continue;
      doublings = $clog2(periods);
      if (count != 2 || frequency <= 0 || periods < 1 || (1 << doublings) != periods)
        $fatal(1, "%s:%0d: tone line does not parse", file, line_number);

      clear_state();
      amplitude     = 0.05;
      omega         = 2.0 * 3.14159265358979324 * frequency;
      state[COSINE] = 1.0;
      discretise(1.0 / (frequency * TONE_SAMPLES));
      make_jump(TONE_DOUBLINGS + doublings);

      $fwrite(out_fd, "tone %.12e %0d\n", frequency, TONE_SAMPLES);
      jump(periods / frequency);
      write_window(0, 1.0 / (frequency * TONE_SAMPLES));
      jump(periods / frequency);
      write_window(1, 1.0 / (frequency * TONE_SAMPLES));
    end
    $fclose(fd);
  endtask

  task automatic run_step(real change, real stop);
    clear_state();
    amplitude = 0.0;
    omega     = 0.0;
    discretise(TRANSIENT_STEP);
    input_step(change);
    while (time_s < stop) begin
      write_sample();
      advance(TRANSIENT_STEP);
    end
  endtask

  // The burst starts and stops at zero crossings of the input, so vin stays
  // continuous and only its slope jumps.
  task automatic run_burst(real frequency, real peak, int periods, real stop);
    int  per_period;
    real h;
    clear_state();
    amplitude     = peak;
    omega         = 2.0 * 3.14159265358979324 * frequency;
    state[COSINE] = 1.0;
    per_period    = $rtoi(1.0 / (frequency * TRANSIENT_STEP) + 0.5);
    h             = 1.0 / (frequency * per_period);
    discretise(h);
    repeat (periods * per_period) begin
      write_sample();
      advance(h);
    end
    input_step(amplitude * state[SINE]);
    state[SINE]   = 0.0;
    state[COSINE] = 0.0;
    while (time_s < stop) begin
      write_sample();
      advance(h);
    end
  endtask

  initial begin
    string tones;
    real   change;
    real   stop;
    real   frequency;
    int    periods;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=tones|step|burst");
    read_params(params_file);
    unpack_params();

    out_fd = $fopen(out_file, "w");
    if (out_fd == 0) $fatal(1, "%s: cannot write", out_file);
    $fwrite(out_fd, "corner %s code %0d cbuf %g\n", corner, code, cbuf);

    if (mode == "tones") begin
      if (!$value$plusargs("tones=%s", tones)) $fatal(1, "no +tones=FILE");
      run_tones(tones);
    end
    else if (mode == "step") begin
      if (!$value$plusargs("size=%f", change) || !$value$plusargs("stop=%f", stop))
        $fatal(1, "step needs +size=V and +stop=S");
      run_step(change, stop);
    end
    else if (mode == "burst") begin
      if (!$value$plusargs("size=%f", change) || !$value$plusargs("stop=%f", stop) ||
          !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("periods=%d", periods))
        $fatal(1, "burst needs +frequency=HZ, +size=V, +periods=N and +stop=S");
      run_burst(frequency, change, periods, stop);
    end
    else $fatal(1, "unknown mode %s", mode);

    $fwrite(out_fd, "done\n");
    $fclose(out_fd);
    $finish;
  end

endmodule
