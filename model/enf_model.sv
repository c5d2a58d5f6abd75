// ---------------------------------------------------------------------------
// enf_model.sv   Real-number model of the divide-by-1.5 LO generator
// ---------------------------------------------------------------------------
// The input is one tone (fin, amplitude); the filter is a table of complex
// I and Q gains at the chosen code. Every other figure is a parameter taken
// from block runs at the same corner and mismatch sample (benches/model_blocks.py).
`timescale 1ps / 1fs

module enf_model (
  input  real vcc,
  output real ck,
  output real lo_i,
  output real lo_q,
  output real rfout
);

  localparam int TABLE_SIZE = 128;
  localparam int HISTORY    = 256;
  localparam real PI        = 3.14159265358979;
  localparam int PARAMETERS = 44;       // names that set() knows

  // ---------------------------------------------------------------------------
  // parameters
  // ---------------------------------------------------------------------------
  real fin, source_emf;                 // input tone, Hz and V of EMF
  real front_i_re, front_i_im;          // input buffer's limiting: bases over the table's
  real front_q_re, front_q_im;          //   small-signal gains, I and Q
  real step;                            // time step, s
  real drive_i_re, drive_i_im;          // block-run drive at the gm bases (drive = 1)
  real drive_q_re, drive_q_im;
  real drive_i2_re, drive_i2_im;        //   and at 2 fin
  real drive_q2_re, drive_q2_im;
  real drive;
  real second_i_re, second_i_im;        // input buffer's 2 fin at the bases against the
  real second_q_re, second_q_im;        //   fundamental (phase against twice its phase)
  real gain_i, gain_q;                  // clock-line volts per gm-base volt, before the pole
  real delay_i, delay_q;                // gm stage delays, s
  real lo_feed_i, lo_feed_q;            // LO feedthrough at the clock lines, V
  real rf_feed_i, rf_feed_q;            // RF feedthrough, V per gm-base volt
  real load_pole;                       // clock-line pole, Hz
  real ck_offset;                       // clock-line DC offset, V
  real latch_i_rise, latch_i_fall;      // clock crossing to LO edge, s
  real latch_q_rise, latch_q_fall;
  real switch_edge;                     // quad switching time constant, s
  real out_swing, out_linear;           // output buffer limiter, V
  real out_pole;                        // output buffer pole, Hz
  real out_tail;                        // tail-node charging current at RFOUT, V s
  real out_rf_re, out_rf_im;            // output modulation by the input tone on the shared
                                        //   gate line, against the I side's RF phase
  real supply_nominal;                  // V
  real supply_gain;                     // output amplitude per volt of supply, 1/V
  real supply_delay;                    // output delay per volt of supply, s/V

  real table_f    [TABLE_SIZE];
  real table_i_re [TABLE_SIZE];
  real table_i_im [TABLE_SIZE];
  real table_q_re [TABLE_SIZE];
  real table_q_im [TABLE_SIZE];
  int  table_size;
  int  loaded;

  task automatic load(input string file);
    int    fd, count, more, character;
    string name;
    real   value, f, a, b, c, d;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "enf_model: cannot open %s", file);
    table_size = 0;
    loaded     = 0;
    more = 1;
    while (more) begin
      more = !$feof(fd) && $fscanf(fd, "%s", name) == 1;
      if (!more) begin
        // end of file
      end else if (name.substr(0, 0) == "#") begin
        character = $fgetc(fd);
        while (character != 10 && character != -1) character = $fgetc(fd);
      end else if (name == "filter") begin
        count = $fscanf(fd, "%f %f %f %f %f\n", f, a, b, c, d);
        if (count != 5) $fatal(1, "enf_model: short filter line in %s", file);
        if (table_size == TABLE_SIZE) $fatal(1, "enf_model: filter table over %0d points", TABLE_SIZE);
        table_f[table_size]    = f;
        table_i_re[table_size] = a;
        table_i_im[table_size] = b;
        table_q_re[table_size] = c;
        table_q_im[table_size] = d;
        table_size++;
      end else begin
        count = $fscanf(fd, "%f\n", value);
        if (count != 1) $fatal(1, "enf_model: no value for %s in %s", name, file);
        set(name, value);
      end
    end
    $fclose(fd);

    // a parameter left out would silently stay at zero
    if (loaded != PARAMETERS)
      $fatal(1, "enf_model: %s sets %0d parameters, the model has %0d", file, loaded, PARAMETERS);
  endtask

  // Icarus compiles a case on a string wrongly, so this is an if chain
  task automatic set(input string name, input real value);
    if      (name == "fin")            fin            = value;
    else if (name == "source_emf")     source_emf     = value;
    else if (name == "front_i_re")     front_i_re     = value;
    else if (name == "front_i_im")     front_i_im     = value;
    else if (name == "front_q_re")     front_q_re     = value;
    else if (name == "front_q_im")     front_q_im     = value;
    else if (name == "step")           step           = value;
    else if (name == "drive")          drive          = value;
    else if (name == "drive_i_re")     drive_i_re     = value;
    else if (name == "drive_i_im")     drive_i_im     = value;
    else if (name == "drive_q_re")     drive_q_re     = value;
    else if (name == "drive_q_im")     drive_q_im     = value;
    else if (name == "drive_i2_re")    drive_i2_re    = value;
    else if (name == "drive_i2_im")    drive_i2_im    = value;
    else if (name == "drive_q2_re")    drive_q2_re    = value;
    else if (name == "drive_q2_im")    drive_q2_im    = value;
    else if (name == "second_i_re")    second_i_re    = value;
    else if (name == "second_i_im")    second_i_im    = value;
    else if (name == "second_q_re")    second_q_re    = value;
    else if (name == "second_q_im")    second_q_im    = value;
    else if (name == "gain_i")         gain_i         = value;
    else if (name == "gain_q")         gain_q         = value;
    else if (name == "delay_i")        delay_i        = value;
    else if (name == "delay_q")        delay_q        = value;
    else if (name == "lo_feed_i")      lo_feed_i      = value;
    else if (name == "lo_feed_q")      lo_feed_q      = value;
    else if (name == "rf_feed_i")      rf_feed_i      = value;
    else if (name == "rf_feed_q")      rf_feed_q      = value;
    else if (name == "load_pole")      load_pole      = value;
    else if (name == "ck_offset")      ck_offset      = value;
    else if (name == "latch_i_rise")   latch_i_rise   = value;
    else if (name == "latch_i_fall")   latch_i_fall   = value;
    else if (name == "latch_q_rise")   latch_q_rise   = value;
    else if (name == "latch_q_fall")   latch_q_fall   = value;
    else if (name == "switch_edge")    switch_edge    = value;
    else if (name == "out_swing")      out_swing      = value;
    else if (name == "out_linear")     out_linear     = value;
    else if (name == "out_pole")       out_pole       = value;
    else if (name == "out_tail")       out_tail       = value;
    else if (name == "out_rf_re")      out_rf_re      = value;
    else if (name == "out_rf_im")      out_rf_im      = value;
    else if (name == "supply_nominal") supply_nominal = value;
    else if (name == "supply_gain")    supply_gain    = value;
    else if (name == "supply_delay")   supply_delay   = value;
    else $fatal(1, "enf_model: unknown parameter %s", name);
    loaded++;
  endtask

  // ---------------------------------------------------------------------------
  // filter: I and Q gain at fin, linear in frequency between table points
  // ---------------------------------------------------------------------------
  real amplitude_i, phase_i, amplitude_q, phase_q;
  real amplitude_i2, phase_i2, amplitude_q2, phase_q2;

  task automatic tune();
    int  k;
    real x, i_re, i_im, q_re, q_im, re, im;
    if (drive != 0) begin
      i_re = drive_i_re;  i_im = drive_i_im;
      q_re = drive_q_re;  q_im = drive_q_im;
    end else begin
      if (table_size < 2) $fatal(1, "enf_model: no filter table");
      if (fin < table_f[0] || fin > table_f[table_size - 1])
        $fatal(1, "enf_model: fin %g Hz outside the filter table", fin);
      k = 0;
      while (k < table_size - 2 && table_f[k + 1] < fin) k++;
      x = (fin - table_f[k]) / (table_f[k + 1] - table_f[k]);
      i_re = source_emf * ((1 - x) * table_i_re[k] + x * table_i_re[k + 1]);
      i_im = source_emf * ((1 - x) * table_i_im[k] + x * table_i_im[k + 1]);
      q_re = source_emf * ((1 - x) * table_q_re[k] + x * table_q_re[k + 1]);
      q_im = source_emf * ((1 - x) * table_q_im[k] + x * table_q_im[k + 1]);

      // input buffer's limiting
      re = i_re * front_i_re - i_im * front_i_im;
      im = i_re * front_i_im + i_im * front_i_re;
      i_re = re;  i_im = im;
      re = q_re * front_q_re - q_im * front_q_im;
      im = q_re * front_q_im + q_im * front_q_re;
      q_re = re;  q_im = im;
    end
    amplitude_i = $sqrt(i_re * i_re + i_im * i_im);
    phase_i     = $atan2(i_im, i_re);
    amplitude_q = $sqrt(q_re * q_re + q_im * q_im);
    phase_q     = $atan2(q_im, q_re);

    // 2 fin at the gm bases
    if (drive != 0) begin
      amplitude_i2 = $sqrt(drive_i2_re * drive_i2_re + drive_i2_im * drive_i2_im);
      phase_i2     = $atan2(drive_i2_im, drive_i2_re);
      amplitude_q2 = $sqrt(drive_q2_re * drive_q2_re + drive_q2_im * drive_q2_im);
      phase_q2     = $atan2(drive_q2_im, drive_q2_re);
    end else begin
      amplitude_i2 = amplitude_i * $sqrt(second_i_re * second_i_re + second_i_im * second_i_im);
      phase_i2     = 2 * phase_i + $atan2(second_i_im, second_i_re);
      amplitude_q2 = amplitude_q * $sqrt(second_q_re * second_q_re + second_q_im * second_q_im);
      phase_q2     = 2 * phase_q + $atan2(second_q_im, second_q_re);
    end
  endtask

  // ---------------------------------------------------------------------------
  // state
  // ---------------------------------------------------------------------------
  real t, ck_line, ck_before;
  real level_i, from_i, edge_i;         // LO I: target level, level before its last edge, edge time
  real level_q, from_q, edge_q;
  real switch_i, switch_q;              // quad switching functions, -1 .. 1
  real rf_i, rf_q, mixer, buffer;
  real drive_out, rectified, rectified_before, modulation;
  real history [HISTORY];
  int  head;
  real crossing, late, position;
  int  back;

  function automatic real smooth(input real from, input real to, input real at, input real now);
    return from + (to - from) * 0.5 * (1.0 + $tanh((now - at) / switch_edge));
  endfunction

  initial begin
    ck = 0;  lo_i = 0;  lo_q = 0;  rfout = 0;
  end

  task automatic run(input real stop);
    real alpha_load, alpha_out, w;
    tune();
    w          = 2 * PI * fin;
    alpha_load = 1 - $exp(-2 * PI * load_pole * step);
    alpha_out  = 1 - $exp(-2 * PI * out_pole * step);

    // master and slave start in opposite states, as the transistor latches do
    level_i = 1;   from_i = 1;   edge_i = -1;
    level_q = -1;  from_q = -1;  edge_q = -1;
    ck_line   = ck_offset;
    buffer    = 0;
    rectified = 0;
    head    = 0;
    for (int k = 0; k < HISTORY; k++) history[k] = 0;

    t = 0;
    while (t < stop) begin
      #(step * 1e12);
      t = t + step;

      // gm stages and quads
      rf_i     = amplitude_i * $cos(w * (t - delay_i) + phase_i) + amplitude_i2 * $cos(2 * w * (t - delay_i) + phase_i2);
      rf_q     = amplitude_q * $cos(w * (t - delay_q) + phase_q) + amplitude_q2 * $cos(2 * w * (t - delay_q) + phase_q2);
      switch_i = smooth(from_i, level_i, edge_i, t);
      switch_q = smooth(from_q, level_q, edge_q, t);

      // I cell straight, Q cell crossed
      mixer = (gain_i * rf_i + lo_feed_i) * switch_i + rf_feed_i * amplitude_i * $cos(w * t + phase_i)
            - (gain_q * rf_q + lo_feed_q) * switch_q - rf_feed_q * amplitude_q * $cos(w * t + phase_q);

      // clock lines: one pole, then the offset the latches see
      ck_before = ck_line;
      ck        = ck + (mixer - ck) * alpha_load;
      ck_line   = ck + ck_offset;

      // master takes the inverted slave on a rising clock crossing
      if (ck_before < 0 && ck_line >= 0) begin
        crossing = t - step * ck_line / (ck_line - ck_before);
        from_i   = smooth(from_i, level_i, edge_i, t);
        level_i  = -level_q;
        edge_i   = crossing + (level_i > 0 ? latch_i_rise : latch_i_fall);
      end

      // slave copies the master on a falling crossing
      if (ck_before > 0 && ck_line <= 0) begin
        crossing = t - step * ck_line / (ck_line - ck_before);
        from_q   = smooth(from_q, level_q, edge_q, t);
        level_q  = level_i;
        edge_q   = crossing + (level_q > 0 ? latch_q_rise : latch_q_fall);
      end
      lo_i = switch_i;
      lo_q = switch_q;

      // output buffer: limiter, pole, and the tail node's charging current
      // (the tail follows the higher base, so it moves at twice fout and
      // reaches the single-ended output as an even-order term); the input
      // tone on the gate line modulates its tail, which puts fin/3 and fin
      // on the output as sidebands of fout
      drive_out        = ck_line / out_linear;
      rectified_before = rectified;
      rectified        = drive_out * $tanh(drive_out);
      modulation       = out_rf_re * $cos(w * t + phase_i) - out_rf_im * $sin(w * t + phase_i);
      buffer = buffer + ((out_swing * $tanh(drive_out) + out_tail * (rectified - rectified_before) / step)
                         * (1 + modulation) - buffer) * alpha_out;

      // supply: amplitude and delay per volt, around a fixed delay of HISTORY/2 steps
      head          = (head + 1) % HISTORY;
      history[head] = buffer;
      late          = HISTORY / 2 + supply_delay * (vcc - supply_nominal) / step;
      if (late < 0 || late > HISTORY - 2) $fatal(1, "enf_model: supply delay beyond the history");
      back     = int'($floor(late));
      position = late - back;
      rfout    = (1 + supply_gain * (vcc - supply_nominal))
               * ((1 - position) * history[(head - back + HISTORY) % HISTORY]
                  + position * history[(head - back - 1 + HISTORY) % HISTORY]);
    end
  endtask

endmodule
