// ==============================================================================
// linearity_model.sv  Channel model over 256 test steps
// ==============================================================================
`timescale 1ns / 1ps

// Every row is a cds_gain row with its own test step. TESTP - TESTN steps from
// -0.25 to +0.25 V, which moves VOD by about +1 to -1 V, and the file given by
// +linearity_out=FILE receives the step and the VOD change of every row.
module linearity_model;

  // ----------------------------------------------------------------------------
  // Row timing and levels (ns, V)
  // ----------------------------------------------------------------------------
  localparam real trow     = 500.0;
  localparam real tedge    = 5.0;
  localparam real rowtime  = 10000.0;
  localparam real vocm     = 0.8;
  localparam real tpre_end = trow - 100.0;
  localparam real taz      = 200.0;
  localparam real waz      = 3100.0;
  localparam real tstep    = 3500.0;
  localparam real theld    = 3450.0;
  localparam real tread    = 6000.0;
  localparam real trest    = 9900.0;
  localparam int  STEPS    = 256;
  localparam real SPAN     = 0.5;

  real  col, testp, testn, vocm_pin;
  logic test_en, az;
  real  outp, outn;
  real  start, step, out_held, in_held;
  string path;
  int   handle;

  levra_channel dut (
    .col     (col),
    .testp   (testp),
    .testn   (testn),
    .vocm    (vocm_pin),
    .test_en (test_en),
    .az      (az),
    .outp    (outp),
    .outn    (outn)
  );

  task automatic wait_until(real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  initial begin
    if (!$value$plusargs("linearity_out=%s", path))
      $fatal(1, "linearity_model: no output file, give +linearity_out=FILE");
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "linearity_model: cannot write %s", path);
    $fdisplay(handle, "# input_v output_v");

    col      = vocm;
    testp    = vocm;
    testn    = vocm;
    vocm_pin = vocm;
    test_en  = 1'b1;
    az       = 1'b1;

    // AZ switches halfway through each edge, and the test inputs move between
    // the model's updates.
    wait_until(tpre_end + tedge / 2.0);
    az = 1'b0;
    for (int row = 0; row < STEPS; row++) begin
      start = trow + row * rowtime;
      step  = SPAN * (row / (STEPS - 1.0) - 0.5);

      wait_until(start + taz + tedge / 2.0);
      az = 1'b1;
      wait_until(start + taz + waz + tedge / 2.0);
      az = 1'b0;

      wait_until(start + theld);
      out_held = outp - outn;
      in_held  = testp - testn;

      wait_until(start + tstep + tedge / 2.0);
      testp = vocm + step / 2.0;
      testn = vocm - step / 2.0;

      wait_until(start + tread);
      $fdisplay(handle, "%.9e %.9e", testp - testn - in_held, outp - outn - out_held);

      wait_until(start + trest + tedge / 2.0);
      testp = vocm;
      testn = vocm;
    end
    $fclose(handle);
    $finish(0);
  end

endmodule
