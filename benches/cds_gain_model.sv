// ==============================================================================
// cds_gain_model.sv  Channel model on the cds_gain stimulus
// ==============================================================================
`timescale 1ns / 1ps

module cds_gain_model;

  // ----------------------------------------------------------------------------
  // Deck timing and levels (ns, V)
  // ----------------------------------------------------------------------------
  localparam real trow     = 500.0;
  localparam real tedge    = 5.0;
  localparam real tstep    = trow + 3500.0;
  localparam real dtest    = 0.125;
  localparam real vocm     = 0.8;
  localparam real tpre_end = trow - 100.0;
  localparam real taz      = trow + 200.0;
  localparam real waz      = 3100.0;
  localparam real theld    = trow + 3450.0;
  localparam real tread    = trow + 6000.0;
  localparam int  RAMP_STEPS = 10;

  real  col, testp, testn, vocm_pin;
  logic test_en, az;
  real  outp, outn;
  real  out_held, out_read, in_held, in_read;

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

  // ----------------------------------------------------------------------------
  // Stimulus and measures
  // ----------------------------------------------------------------------------
  initial begin
    col      = vocm;
    testp    = vocm;
    testn    = vocm;
    vocm_pin = vocm;
    test_en  = 1'b1;
    az       = 1'b1;

    // pre-phase, then the row's AZ pulse
    // AZ switches halfway through each of the deck's edges.
    wait_until(tpre_end + tedge / 2.0);
    az = 1'b0;
    wait_until(taz + tedge / 2.0);
    az = 1'b1;
    wait_until(taz + waz + tedge / 2.0);
    az = 1'b0;

    wait_until(theld);
    out_held = outp - outn;
    in_held  = testp - testn;

    // test step, ramped over one edge
    wait_until(tstep);
    for (int index = 1; index <= RAMP_STEPS; index++) begin
      #(tedge / RAMP_STEPS);
      testp = vocm - dtest * index / RAMP_STEPS;
      testn = vocm + dtest * index / RAMP_STEPS;
    end

    wait_until(tread);
    out_read = outp - outn;
    in_read  = testp - testn;

    $display("out_held = %.9g", out_held);
    $display("out_read = %.9g", out_read);
    $display("in_held = %.9g", in_held);
    $display("in_read = %.9g", in_read);
    $display("gain = %.9g", (out_read - out_held) / (in_held - in_read));
    $finish(0);
  end

endmodule
