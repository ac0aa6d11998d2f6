// ==============================================================================
// levra_channel_tb.sv  Self-checking testbench of the channel model
// ==============================================================================
`timescale 1ns / 1ps

// Run from the project's root, because the parameter files are named from it.
module levra_channel_tb;

  // ----------------------------------------------------------------------------
  // Levels, times and the case files' values
  // ----------------------------------------------------------------------------
  localparam real VOCM     = 0.8;
  localparam real DTEST    = 0.125;
  localparam real DSMALL   = 0.5e-3;
  localparam real TAZ      = 6000.0;
  localparam real TWAIT    = 500.0;
  localparam real TSETTLE  = 5000.0;
  localparam real TAU      = 200.0;
  localparam real SLEW     = 2.0e6;
  localparam real GAIN     = 500.0;
  localparam real VOS      = 3.0e-3;

  // instances
  localparam int LINEAR = 0;
  localparam int OFFSET = 1;
  localparam int SKEW   = 2;
  localparam int FAULT  = 3;

  real  col, testp, testn, vocm;
  logic test_en, az;
  real  outp [4];
  real  outn [4];

  levra_channel #(.PARAMETER_FILE("tests/cases/model_parameters_linear.txt")) linear (
    .col(col), .testp(testp), .testn(testn), .vocm(vocm), .test_en(test_en), .az(az),
    .outp(outp[LINEAR]), .outn(outn[LINEAR]));
  levra_channel #(.PARAMETER_FILE("tests/cases/model_parameters_offset.txt")) offset (
    .col(col), .testp(testp), .testn(testn), .vocm(vocm), .test_en(test_en), .az(az),
    .outp(outp[OFFSET]), .outn(outn[OFFSET]));
  levra_channel #(.PARAMETER_FILE("tests/cases/model_parameters_skew.txt")) skew (
    .col(col), .testp(testp), .testn(testn), .vocm(vocm), .test_en(test_en), .az(az),
    .outp(outp[SKEW]), .outn(outn[SKEW]));
  levra_channel #(.PARAMETER_FILE("tests/cases/model_parameters_fault.txt")) fault (
    .col(col), .testp(testp), .testn(testn), .vocm(vocm), .test_en(test_en), .az(az),
    .outp(outp[FAULT]), .outn(outn[FAULT]));

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(string name, real got, real expected, real tolerance);
    if (got - expected <= tolerance && expected - got <= tolerance) begin
      passed++;
      $display("pass  %-40s %.9g (expected %.9g)", name, got, expected);
    end else begin
      failed++;
      $display("FAIL  %-40s %.9g (expected %.9g, tolerance %.3g)", name, got, expected, tolerance);
    end
  endtask

  function automatic real vod(int index);
    return outp[index] - outn[index];
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // Output change for a linear OTA (VID = VOD / A) after the bottom plates
  // move by dsig and dref, from the two charge balances:
  //   dVOD = (Cs/Cf_ref dref / D_ref - Cs/Cf_sig dsig / D_sig) / ((1/D_sig + 1/D_ref) / 2 + 1/A)
  //   D = Cs/Cf + 1 + Cin/Cf, each side its own
  // linear case, test step:  D = 5.2345, dVOD = 1 / (1 + D/500) = 0.9896395
  // fault case, test step:   D_sig = 3.11725, D_ref = 5.2345, dVOD = 0.6812982
  function automatic real hand_step(real cs_sig, real cin_sig, real cs_ref, real cin_ref, real dsig, real dref);
    real d_sig = cs_sig + 1.0 + cin_sig;
    real d_ref = cs_ref + 1.0 + cin_ref;
    return (cs_ref * dref / d_ref - cs_sig * dsig / d_sig) / ((1.0 / d_sig + 1.0 / d_ref) / 2.0 + 1.0 / GAIN);
  endfunction

  // ----------------------------------------------------------------------------
  // Output monitor
  // ----------------------------------------------------------------------------
  int not_finite = 0;
  int off_common = 0;

  initial begin
    #0.25;
    forever begin
      for (int index = 0; index < 4; index++) begin
        if (!finite(outp[index]) || !finite(outn[index])) not_finite++;
        if ((outp[index] + outn[index]) / 2.0 - vocm > 1e-12 || vocm - (outp[index] + outn[index]) / 2.0 > 1e-12)
          off_common++;
      end
      #1.0;
    end
  end

  // ----------------------------------------------------------------------------
  // Rows
  // ----------------------------------------------------------------------------
  real held [4];
  real initial_vod, early, late, final_vod, expected;

  // AZ with the inputs at rest, then the gain phase
  task automatic start_row(logic mode);
    col     = VOCM;
    testp   = VOCM;
    testn   = VOCM;
    test_en = mode;
    az      = 1'b1;
    #(TAZ);
    for (int index = 0; index < 4; index++) held[index] = vod(index);
    az = 1'b0;
    #(TWAIT);
  endtask

  // Inputs move and are read half-way between the model's 1 ns updates.
  initial begin
    vocm = VOCM;
    #0.5;
    start_row(1'b1);
    check("linear: stored offset is zero", held[LINEAR], 0.0, 1e-12);
    check("offset: stored offset", held[OFFSET], -VOS * GAIN / (GAIN + 1.0), 1e-9);

    // test step
    testp = VOCM - DTEST;
    testn = VOCM + DTEST;
    #(TSETTLE);
    expected = hand_step(4.0, 0.2345, 4.0, 0.2345, -DTEST, DTEST);
    check("linear: test step, hand value", vod(LINEAR) - held[LINEAR], expected, 1e-6);
    check("offset: test step as without offset", vod(OFFSET) - held[OFFSET],
          vod(LINEAR) - held[LINEAR], 1e-9);
    expected = hand_step(2.0, 0.11725, 4.0, 0.2345, -DTEST, DTEST);
    check("fault: test step, hand value", vod(FAULT) - held[FAULT], expected, 1e-6);
    check("fault: gain about 2.75", (vod(FAULT) - held[FAULT]) / (2.0 * DTEST), 2.75, 0.04);

    // TESTP alone, then TESTN alone
    start_row(1'b1);
    testp = VOCM - DTEST;
    #(TSETTLE);
    check("skew: TESTP step, signal side", vod(SKEW) - held[SKEW], hand_step(4.0, 0.5, 2.0, 0.1, -DTEST, 0.0), 1e-6);
    start_row(1'b1);
    testn = VOCM + DTEST;
    #(TSETTLE);
    check("skew: TESTN step, reference side", vod(SKEW) - held[SKEW], hand_step(4.0, 0.5, 2.0, 0.1, 0.0, DTEST), 1e-6);

    // pixel mode takes COL, test mode ignores it
    start_row(1'b0);
    col = VOCM - 2.0 * DTEST;
    #(TSETTLE);
    check("skew: COL step in pixel mode", vod(SKEW) - held[SKEW], hand_step(4.0, 0.5, 2.0, 0.1, -2.0 * DTEST, 0.0), 1e-6);
    start_row(1'b1);
    col = VOCM - 2.0 * DTEST;
    #(TSETTLE);
    check("skew: COL ignored in test mode", vod(SKEW) - held[SKEW], 0.0, 1e-9);

    // A 8 mV step stays far below slew x tau (0.4 V), so it settles exponentially.
    start_row(1'b1);
    initial_vod = vod(LINEAR);
    testp = VOCM - DSMALL;
    testn = VOCM + DSMALL;
    #(TAU);
    early = vod(LINEAR);
    #(2.0 * TAU);
    late = vod(LINEAR);
    #(TSETTLE);
    final_vod = vod(LINEAR);
    check("linear: error after tau / exp(-1)", (final_vod - early) / (final_vod - initial_vod) / $exp(-1.0), 1.0, 0.02);
    check("linear: error after 3 tau / exp(-3)", (final_vod - late) / (final_vod - initial_vod) / $exp(-3.0), 1.0, 0.02);

    // A 1 V step slews for about 0.3 us.
    start_row(1'b1);
    testp = VOCM - DTEST;
    testn = VOCM + DTEST;
    #20.0;
    early = vod(LINEAR);
    #200.0;
    late = vod(LINEAR);
    #(TSETTLE);
    check("linear: slew rate, V/us", (late - early) / 200.0e-9 / 1e6, SLEW / 1e6, 0.01 * SLEW / 1e6);
    check("linear: value after slewing", vod(LINEAR) - held[LINEAR], hand_step(4.0, 0.2345, 4.0, 0.2345, -DTEST, DTEST), 1e-6);

    // AZ brings both back to their stored offsets.
    az = 1'b1;
    #(TAZ);
    check("linear: back to its offset in AZ", vod(LINEAR), 0.0, 1e-6);
    check("offset: back to its offset in AZ", vod(OFFSET), -VOS * GAIN / (GAIN + 1.0), 1e-6);

    check("outputs finite at every sample", not_finite, 0, 0);
    check("output common mode at VOCM", off_common, 0, 0);

    $display("model testbench: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "model testbench: %0d checks failed", failed);
    $finish(0);
  end

endmodule
