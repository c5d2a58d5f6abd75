// ---------------------------------------------------------------------------
// enf_model_tb.sv   Model run: parameters in, waveform waveform out
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module enf_model_tb;

  real   vcc, stop, ripple, ripple_frequency, every;
  string parameters, waveform;
  int    fd, count;

  wire real ck, lo_i, lo_q, rfout;

  enf_model model (.vcc(vcc), .ck(ck), .lo_i(lo_i), .lo_q(lo_q), .rfout(rfout));

  // supply with an optional ripple (peak volts)
  always @(model.t) vcc = model.supply_nominal + ripple * $sin(2 * 3.14159265358979 * ripple_frequency * model.t);

  // every sample after the first 'every' steps
  always @(model.t) begin
    count++;
    if (count % int'(every) == 0) $fdisplay(fd, "%.6e %.9e %.9e %.9e %.9e", model.t, rfout, ck, lo_i, lo_q);
  end

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "enf_model_tb: +parameters=FILE missing");
    if (!$value$plusargs("waveform=%s", waveform))           $fatal(1, "enf_model_tb: +waveform=FILE missing");
    if (!$value$plusargs("stop=%f", stop))             $fatal(1, "enf_model_tb: +stop=SECONDS missing");
    if (!$value$plusargs("every=%f", every))           every = 1;
    if (!$value$plusargs("ripple=%f", ripple))         ripple = 0;
    if (!$value$plusargs("ripple_frequency=%f", ripple_frequency)) ripple_frequency = 0;
    model.load(parameters);
    vcc   = model.supply_nominal;
    count = 0;
    fd    = $fopen(waveform, "w");
    if (fd == 0) $fatal(1, "enf_model_tb: cannot write %s", waveform);
    $fdisplay(fd, "time rfout ck lo_i lo_q");
    model.run(stop);
    #1;                                   // lets the last sample be written
    $fclose(fd);
    $finish;
  end

endmodule
