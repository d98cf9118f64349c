// Timed real-number model of the escflash coarse-fine flash converter, with parameters from block characterisation.
`timescale 1ps / 1fs

module escflash (
  input  real  VDD,
  input  real  VSS,
  input  real  VREFH,
  input  real  VREFL,
  input  real  VIN,
  input  logic CLK,
  input  logic TEST,
  input  logic SEG1,
  input  logic SEG0,
  output logic D3,
  output logic D2,
  output logic D1,
  output logic D0
);

  // PARAMETERS
  real rs_ref;
  real r_seg [1:16];
  real th_tau0, th_tau1;                  // tau = th_tau0 + th_tau1 * VH
  real th_ped0, th_ped1, th_ped2;         // pedestal = th_ped0 + th_ped1 * VH + th_ped2 * VH^2
  real vos [1:15];                        // threshold minus tap, comparator on tap k in its surroundings
  real cmp_t0, cmp_tau, cmp_vswing;       // decision delay t0 + tau * ln(vswing / |overdrive|)
  real cmp_noise_rms;                     // estimate from .noise, input-referred over the decision bandwidth
  real mux_tau;
  real t_trk, t_ckbc, t_frz, t_sel, t_ckbf; // after CLK's fall
  real t_co;                              // after CLK's rise

  localparam int NPARAM = 1 + 16 + 2 + 3 + 15 + 4 + 1 + 5 + 1;
  bit seen [0:NPARAM-1];

  function automatic string param_name(input int index);
    if (index >= 1 && index <= 16) return $sformatf("r_seg%0d", index);
    if (index >= 22 && index <= 36) return $sformatf("vos%0d", index - 21);
    if (index == 0) return "rs_ref";
    if (index == 17) return "th_tau0";
    if (index == 18) return "th_tau1";
    if (index == 19) return "th_ped0";
    if (index == 20) return "th_ped1";
    if (index == 21) return "th_ped2";
    if (index == 37) return "cmp_t0";
    if (index == 38) return "cmp_tau";
    if (index == 39) return "cmp_vswing";
    if (index == 40) return "cmp_noise_rms";
    if (index == 41) return "mux_tau";
    if (index == 42) return "t_trk";
    if (index == 43) return "t_ckbc";
    if (index == 44) return "t_frz";
    if (index == 45) return "t_sel";
    if (index == 46) return "t_ckbf";
    return "t_co";
  endfunction

  function automatic int param_index(input string name);
    for (int i = 0; i < NPARAM; i++) if (name == param_name(i)) return i;
    return -1;
  endfunction

  task automatic set_param(input int index, input real value);
    if (index >= 1 && index <= 16) r_seg[index] = value;
    else if (index >= 22 && index <= 36) vos[index - 21] = value;
    else case (index)
      0:  rs_ref = value;
      17: th_tau0 = value;
      18: th_tau1 = value;
      19: th_ped0 = value;
      20: th_ped1 = value;
      21: th_ped2 = value;
      37: cmp_t0 = value;
      38: cmp_tau = value;
      39: cmp_vswing = value;
      40: cmp_noise_rms = value;
      41: mux_tau = value;
      42: t_trk = value;
      43: t_ckbc = value;
      44: t_frz = value;
      45: t_sel = value;
      46: t_ckbf = value;
      default: t_co = value;
    endcase
    seen[index] = 1'b1;
  endtask

  // One `name value` a line, SI units, `#` to the end of a line is a comment.
  task automatic read_params(input string file);
    int fd, line_number, index, count, first;
    byte c;
    bit numeric;
    string line, word, name, number, message;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "escflash model: can't open parameter file %s", file);
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;

      // words before any comment
      count = 0;
      name = "";
      number = "";
      first = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i < line.len()) c = line[i];
        else c = 8'h23;
        // Characters as codes: Icarus compares a byte with an escaped literal such as "\t" wrongly.
        if (c == 8'h23 || c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
          if (first >= 0) begin
            word = line.substr(first, i - 1);
            if (count == 0) name = word;
            if (count == 1) number = word;
            count++;
            first = -1;
          end
          if (c == 8'h23) break;
        end else if (first < 0) first = i;
      end
      if (count == 0) continue;

      numeric = (number.len() > 0);
      for (int i = 0; i < number.len(); i++) begin
        c = number[i];
        if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-")) numeric = 1'b0;
      end
      if (numeric) numeric = ($sscanf(number, "%g", value) == 1);
      if (count != 2 || !numeric)
        $fatal(1, "escflash model: %s line %0d is not `name value`: %s", file, line_number, line);
      index = param_index(name);
      if (index < 0) $fatal(1, "escflash model: %s line %0d names no parameter: %s", file, line_number, name);
      set_param(index, value);
    end
    $fclose(fd);
    for (int i = 0; i < NPARAM; i++)
      if (!seen[i]) begin
        message = $sformatf("%s gives no %s", file, param_name(i));
        $fatal(1, "escflash model: %s", message);
      end
    if (th_tau0 <= 0.0 || mux_tau <= 0.0 || cmp_vswing <= 0.0 || cmp_tau < 0.0 || cmp_noise_rms < 0.0)
      $fatal(1, "escflash model: %s holds a time constant, swing or noise out of range", file);
  endtask

  // NOISE
  // Comparator noise is an estimate from .noise (ngspice's devices are silent in transient), drawn as a seeded
  // Gaussian. The generator is xorshift64* with Box-Muller, written out here so that every simulator gives the
  // same sequence.
  longint unsigned noise_state;

  function automatic real uniform_open();
    longint unsigned x;
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    x = noise_state * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform_open();
    u2 = uniform_open();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // LADDER
  // The references reach the ladder through rs_ref at each end.
  function automatic real tap(input int k);
    real total, below;
    total = 2.0 * rs_ref;
    below = rs_ref;
    for (int i = 1; i <= 16; i++) begin
      total += r_seg[i];
      if (i <= k) below += r_seg[i];
    end
    return VREFL + (VREFH - VREFL) * below / total;
  endfunction

  // TRACK-AND-HOLD
  // VH follows VIN with tau(VH) while tracking. VIN is taken as constant between its events, and VH is brought up
  // to date at each VIN event and at sampling with the value VIN held before, so the order of simultaneous events
  // never matters.
  real vh = 0.0;
  real vin_last = 0.0;
  real t_last = 0.0;
  bit  tracking = 1'b1;
  localparam real SUBSTEP = 5e-12;

  function automatic real th_tau(input real v);
    return th_tau0 + th_tau1 * v;
  endfunction

  function automatic real pedestal(input real v);
    return th_ped0 + th_ped1 * v + th_ped2 * v * v;
  endfunction

  task automatic advance();
    real now, dt, step;
    now = $realtime * 1e-12;
    if (tracking) begin
      dt = now - t_last;
      while (dt > 0.0) begin
        step = (dt > SUBSTEP) ? SUBSTEP : dt;
        vh += (vin_last - vh) * (1.0 - $exp(-step / th_tau(vh)));
        dt -= step;
      end
    end
    t_last = now;
  endtask

  always @(VIN) begin
    advance();
    vin_last = VIN;
  end

  // COMPARATORS
  // A decision not through by the end of its window leaves the SR latch, and so the bit, as it was.
  function automatic real decision_time(input real overdrive);
    real magnitude;
    magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
    if (magnitude >= cmp_vswing) return cmp_t0;
    if (magnitude < 1e-300) return 1.0;
    return cmp_t0 + cmp_tau * $ln(cmp_vswing / magnitude);
  endfunction

  bit  coarse [1:3];
  bit  fine [1:3];
  real vh_held, vin_sampled;
  real t_fall;
  bit  test_taken;
  bit  [1:0] seg_taken;
  bit  [1:0] segment;
  real fine_overdrive [1:3];
  int  code;
  bit  started;

  initial begin
    string file;
    longint unsigned seed;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "escflash model: no +params=FILE");
    read_params(file);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    if (noise_state == 0) noise_state = 1;
    started = 1'b0;
    for (int i = 1; i <= 3; i++) begin
      coarse[i] = 1'b0;
      fine[i] = 1'b0;
    end
    {D3, D2, D1, D0} = 4'b0000;
  end

  // CONVERSION
  always @(negedge CLK) begin
    t_fall = $realtime * 1e-12;
    test_taken = TEST;
    seg_taken = {SEG1, SEG0};
    started = 1'b1;
    fork
      begin
        #(t_trk * 1e12);
        advance();
        tracking = 1'b0;
        vin_sampled = vin_last;
        vh_held = vh + pedestal(vh);
      end
      begin
        #(t_ckbc * 1e12);
        decide_coarse();
      end
      begin
        #(t_ckbf * 1e12);
        settle_fine();
      end
    join_none
  end

  task automatic decide_coarse();
    real overdrive, done;
    int ones;
    for (int c = 1; c <= 3; c++) begin
      overdrive = vh_held - (tap(4 * c) + vos[4 * c]) + cmp_noise_rms * gaussian();
      done = t_ckbc + decision_time(overdrive);
      if (done <= t_frz) coarse[c] = (overdrive > 0.0);
    end
    ones = int'(coarse[1]) + int'(coarse[2]) + int'(coarse[3]);
    segment = test_taken ? seg_taken : 2'(ones);
  endtask

  // The mux output starts from VIN (precharge) and settles towards its tap from SEL on.
  task automatic settle_fine();
    real target, y;
    for (int k = 1; k <= 3; k++) begin
      target = tap(4 * segment + k);
      y = target + (vin_sampled - target) * $exp(-(t_ckbf - t_sel) / mux_tau);
      fine_overdrive[k] = vh_held - (y + vos[4 * segment + k]) + cmp_noise_rms * gaussian();
    end
  endtask

  // Fine decisions must be through by CLK's rise, which also registers the code.
  always @(posedge CLK) begin
    real window, done;
    advance();
    tracking = 1'b1;
    if (started) begin
      window = $realtime * 1e-12 - t_fall;
      for (int k = 1; k <= 3; k++) begin
        done = t_ckbf + decision_time(fine_overdrive[k]);
        if (done <= window) fine[k] = (fine_overdrive[k] > 0.0);
      end
      code = 4 * int'(segment) + int'(fine[1]) + int'(fine[2]) + int'(fine[3]);
      {D3, D2, D1, D0} <= #(t_co * 1e12) 4'(code);
    end
  end

endmodule
