// Runs tatra_loop on a parameter file and a stimulus file
//   vvp -n tatra_loop.vvp +params=FILE +stim=FILE +bits=FILE [+states=FILE]
`timescale 1ns / 1ps

module tatra_loop_tb;
  localparam real HALF_NS = 25.0;
  localparam int COUNT = 37;

  // every name of model/params.py's IDEAL, exactly once
  string names [0:COUNT-1] = '{
    "r1_in_a", "r1_in_b", "r1_dac_a", "r1_dac_b", "r1_dump", "r1_off_a", "r1_off_b", "r1_carry", "r1_settle",
    "r1_clip_v", "r1_beta", "r1_a0_db", "r1_a_edge_db", "r1_edge_v", "r1_noise_v",
    "r2_in_a", "r2_in_b", "r2_dac_a", "r2_dac_b", "r2_dump", "r2_off_a", "r2_off_b", "r2_carry", "r2_settle",
    "r2_clip_v", "r2_beta", "r2_a0_db", "r2_a_edge_db", "r2_edge_v", "r2_noise_v",
    "lag_a_s", "lag_b_s", "lag_slope_s_per_v", "lag_curve_s_per_v2",
    "comp_offset_v", "comp_hyst_v", "seed"
  };
  real values [0:COUNT-1];
  bit  given [0:COUNT-1];

  logic clk, rst, dout;
  real v1, v2;
  int periods;

  tatra_loop dut (.clk, .rst, .dout, .v1, .v2);

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    int i = index_of(name);
    if (i < 0) $fatal(1, "tb: no parameter %s", name);
    return values[i];
  endfunction

  function automatic int find(input string text, input byte c);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == c) return i;
    return -1;
  endfunction

  // the line up to a '#', with nothing but blanks left meaning an empty line
  function automatic string content(input string line);
    string word;
    int hash = find(line, "#");
    if (hash == 0) return "";
    if (hash > 0) line = line.substr(0, hash - 1);
    if ($sscanf(line, "%s", word) != 1) return "";
    return line;
  endfunction

  task automatic read_params(input string path);
    int fd, number, eq, i;
    string line, text, name, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number += 1;
      text = content(line);
      if (text == "") continue;
      eq = find(text, "=");
      if (eq <= 0 || eq == text.len() - 1)
        $fatal(1, "tb: %s:%0d: expected name = value, got %s", path, number, line);
      if ($sscanf(text.substr(0, eq - 1), "%s%s", name, rest) != 1)
        $fatal(1, "tb: %s:%0d: bad name in %s", path, number, line);
      if ($sscanf(text.substr(eq + 1, text.len() - 1), "%g%s", value, rest) != 1)
        $fatal(1, "tb: %s:%0d: bad value in %s", path, number, line);
      if (value != value || value - value != 0.0)
        $fatal(1, "tb: %s:%0d: %s is not finite", path, number, name);
      i = index_of(name);
      if (i < 0) $fatal(1, "tb: %s:%0d: unknown parameter %s", path, number, name);
      if (given[i]) $fatal(1, "tb: %s:%0d: %s given twice", path, number, name);
      values[i] = value;
      given[i] = 1;
    end
    $fclose(fd);
    for (i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "tb: %s: missing parameter %s", path, names[i]);
  endtask

  task automatic apply_params();
    dut.res1.in_weight[0] = value_of("r1_in_a");
    dut.res1.in_weight[1] = value_of("r1_in_b");
    dut.res1.dac_weight[0] = value_of("r1_dac_a");
    dut.res1.dac_weight[1] = value_of("r1_dac_b");
    dut.res1.offset_v[0] = value_of("r1_off_a");
    dut.res1.offset_v[1] = value_of("r1_off_b");
    dut.res1.dump = value_of("r1_dump");
    dut.res1.carry = value_of("r1_carry");
    dut.res1.settle = value_of("r1_settle");
    dut.res1.clip_v = value_of("r1_clip_v");
    dut.res1.beta = value_of("r1_beta");
    dut.res1.a0_db = value_of("r1_a0_db");
    dut.res1.a_edge_db = value_of("r1_a_edge_db");
    dut.res1.edge_v = value_of("r1_edge_v");
    dut.res1.noise_v = value_of("r1_noise_v");
    dut.res1.seed = value_of("seed");

    dut.res2.in_weight[0] = value_of("r2_in_a");
    dut.res2.in_weight[1] = value_of("r2_in_b");
    dut.res2.dac_weight[0] = value_of("r2_dac_a");
    dut.res2.dac_weight[1] = value_of("r2_dac_b");
    dut.res2.offset_v[0] = value_of("r2_off_a");
    dut.res2.offset_v[1] = value_of("r2_off_b");
    dut.res2.dump = value_of("r2_dump");
    dut.res2.carry = value_of("r2_carry");
    dut.res2.settle = value_of("r2_settle");
    dut.res2.clip_v = value_of("r2_clip_v");
    dut.res2.beta = value_of("r2_beta");
    dut.res2.a0_db = value_of("r2_a0_db");
    dut.res2.a_edge_db = value_of("r2_a_edge_db");
    dut.res2.edge_v = value_of("r2_edge_v");
    dut.res2.noise_v = value_of("r2_noise_v");
    dut.res2.seed = value_of("seed");

    dut.input_switches.lag_a_s = value_of("lag_a_s");
    dut.input_switches.lag_b_s = value_of("lag_b_s");
    dut.input_switches.lag_slope_s_per_v = value_of("lag_slope_s_per_v");
    dut.input_switches.lag_curve_s_per_v2 = value_of("lag_curve_s_per_v2");

    dut.comp.offset_v = value_of("comp_offset_v");
    dut.comp.hyst_v = value_of("comp_hyst_v");
  endtask

  // Stimulus lines (volts, hertz, radians, seconds):
  //   periods N | first_sample_s T0 | period_s T | tone AMP HZ PHASE T_REF | envelope START SCALE
  task automatic read_stimulus(input string path);
    int fd, number, start, got;
    string line, text, key, rest;
    real a, b, c, e;
    bit has_periods, has_first, has_period;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open stimulus file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number += 1;
      text = content(line);
      if (text == "") continue;
      void'($sscanf(text, "%s", key));
      if (key == "periods") begin
        got = $sscanf(text, "%s%d%s", key, periods, rest);
        if (got != 2 || periods < 1 || has_periods) $fatal(1, "tb: %s:%0d: bad line %s", path, number, line);
        has_periods = 1;
      end else if (key == "first_sample_s") begin
        got = $sscanf(text, "%s%g%s", key, a, rest);
        if (got != 2 || has_first) $fatal(1, "tb: %s:%0d: bad line %s", path, number, line);
        dut.input_switches.first_sample_s = a;
        has_first = 1;
      end else if (key == "period_s") begin
        got = $sscanf(text, "%s%g%s", key, a, rest);
        if (got != 2 || a <= 0.0 || has_period) $fatal(1, "tb: %s:%0d: bad line %s", path, number, line);
        dut.input_switches.period_s = a;
        has_period = 1;
      end else if (key == "tone") begin
        got = $sscanf(text, "%s%g%g%g%g%s", key, a, b, c, e, rest);
        if (got != 5) $fatal(1, "tb: %s:%0d: bad line %s", path, number, line);
        dut.input_switches.add_tone(a, b, c, e);
      end else if (key == "envelope") begin
        got = $sscanf(text, "%s%d%g%s", key, start, a, rest);
        if (got != 3 || start < 0) $fatal(1, "tb: %s:%0d: bad line %s", path, number, line);
        dut.input_switches.add_step(start, a);
      end else
        $fatal(1, "tb: %s:%0d: unknown line %s", path, number, line);
    end
    $fclose(fd);
    if (!(has_periods && has_first && has_period))
      $fatal(1, "tb: %s: needs periods, first_sample_s and period_s", path);
  endtask

  initial begin
    string params_path, stim_path, bits_path, states_path;
    int bits_fd, states_fd;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "tb: no +params=FILE");
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "tb: no +stim=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "tb: no +bits=FILE");
    read_params(params_path);
    apply_params();
    read_stimulus(stim_path);

    bits_fd = $fopen(bits_path, "w");
    if (bits_fd == 0) $fatal(1, "tb: cannot write %s", bits_path);
    states_fd = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_fd = $fopen(states_path, "w");
      if (states_fd == 0) $fatal(1, "tb: cannot write %s", states_path);
    end

    // reset
    clk = 0;
    rst = 1;
    repeat (2) begin
      #HALF_NS clk = 1;
      #HALF_NS clk = 0;
    end
    #(HALF_NS / 2) rst = 0;
    #(HALF_NS / 2);

    // Period j starts at the rising edge. Just before the falling edge's processes run, the
    // comparator holds d[j-1] and the resonators v[j-1].
    for (int j = 0; j <= periods; j++) begin
      clk = 1;
      #HALF_NS clk = 0;
      if (j > 0) begin
        $fwrite(bits_fd, "%0d\n", dout);
        if (states_fd != 0) $fwrite(states_fd, "%.12e %.12e\n", v1, v2);
      end
      #HALF_NS;
    end

    $fclose(bits_fd);
    if (states_fd != 0) $fclose(states_fd);
    $finish;
  end
endmodule
