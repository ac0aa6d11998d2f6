// ==============================================================================
// levra_channel.sv  Real-number model of the CDS channel
// ==============================================================================
`timescale 1ns / 1ps

// PARAMETER_FILE names the parameter file. Left empty, the file is taken from
// the run's +levra_params=FILE plusarg.
module levra_channel #(
  parameter string PARAMETER_FILE = ""
) (
  input  real  col,
  input  real  testp,
  input  real  testn,
  input  real  vocm,
  input  logic test_en,
  input  logic az,
  output real  outp,
  output real  outn
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  // The output moves once every 1 ns. That resolves the 5 ns clock and test
  // edges and is well under tau at every corner, and the exponential update is
  // exact for a held target, so the step only places edges and the slew limit.
  localparam real STEP_NS    = 1.0;
  localparam real STEP_S     = 1.0e-9;
  localparam int  MAX_POINTS = 64;
  localparam int  BRACKETS   = 60;
  localparam int  HALVINGS   = 64;

  // ----------------------------------------------------------------------------
  // Parameters from the file
  // ----------------------------------------------------------------------------
  localparam int  SCALARS = 6;
  string names [SCALARS] = '{"cs_cf_sig", "cin_cf_sig", "cs_cf_ref", "cin_cf_ref", "tau", "slew"};

  real scalar     [SCALARS];
  real cs_cf_sig, cin_cf_sig, cs_cf_ref, cin_cf_ref;
  real tau, slew;
  real point_vod  [MAX_POINTS];
  real point_vid  [MAX_POINTS];
  int  points;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------
  real share_sig, share_ref, feedback;
  real vod_az, vid_az;
  real bottom_sig, bottom_ref;
  real bottom_sig_az, bottom_ref_az;
  real drive, solved_drive;
  real target, vod, increment;
  real decay, slew_step;
  bit  started, solved;

  // Icarus crashes on a queue inside an automatic task, so a line's words are
  // kept here.
  string words [$];

  assign outp = vocm + vod / 2.0;
  assign outn = vocm - vod / 2.0;

  // ----------------------------------------------------------------------------
  // Parameter file reader
  // ----------------------------------------------------------------------------
  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // a decimal number, with optional sign, fraction and exponent, and nothing else
  function automatic bit is_number(string word);
    int index = 0;
    int digits = 0;
    if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
    while (index < word.len() && is_digit(word[index])) begin index++; digits++; end
    if (index < word.len() && word[index] == ".") begin
      index++;
      while (index < word.len() && is_digit(word[index])) begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      index++;
      if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
      digits = 0;
      while (index < word.len() && is_digit(word[index])) begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == word.len();
  endfunction

  // Icarus reads "\r" as a plain r, so the control characters go by code.
  function automatic bit is_space(byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic read_parameters();
    string path, line, word, location;
    int    handle, number, index, found, start;
    real   value, vid;
    bit    seen [SCALARS];

    if (PARAMETER_FILE != "") path = PARAMETER_FILE;
    else if (!$value$plusargs("levra_params=%s", path))
      $fatal(1, "levra_channel: no parameter file, give +levra_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "levra_channel: cannot open the parameter file %s", path);

    foreach (seen[index]) seen[index] = 0;
    points = 0;
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      location = $sformatf("%s:%0d", path, number);

      // words of the line
      words.delete();
      start = -1;
      for (index = 0; index <= line.len(); index++) begin
        if (index == line.len() || is_space(line[index])) begin
          if (start >= 0) words.push_back(line.substr(start, index - 1));
          start = -1;
        end else if (start < 0) start = index;
      end
      if (words.size() == 0) continue;
      word = words[0];
      if (word[0] == "#") continue;

      // transfer point, VOD then VID
      if (words[0] == "transfer") begin
        if (words.size() < 3 || !is_number(words[1]) || !is_number(words[2]))
          $fatal(1, "levra_channel: %s: a transfer line needs two numbers, VOD and VID", location);
        if (points == MAX_POINTS)
          $fatal(1, "levra_channel: %s: more than %0d transfer points", location, MAX_POINTS);
        value = words[1].atoreal();
        vid   = words[2].atoreal();
        if (value - value != 0.0 || vid - vid != 0.0)
          $fatal(1, "levra_channel: %s: a transfer value is not finite", location);
        point_vod[points] = value;
        point_vid[points] = vid;
        points++;
        continue;
      end

      // scalar
      found = -1;
      for (index = 0; index < SCALARS; index++) if (words[0] == names[index]) found = index;
      if (found < 0) $fatal(1, "levra_channel: %s: unknown name %s", location, words[0]);
      if (seen[found]) $fatal(1, "levra_channel: %s: %s is given twice", location, words[0]);
      if (words.size() < 2 || !is_number(words[1]))
        $fatal(1, "levra_channel: %s: %s needs a number", location, words[0]);
      value = words[1].atoreal();
      if (value - value != 0.0) $fatal(1, "levra_channel: %s: %s is not finite", location, words[0]);
      scalar[found] = value;
      seen[found] = 1;
    end
    $fclose(handle);

    // completeness and sense
    for (index = 0; index < SCALARS; index++)
      if (!seen[index]) $fatal(1, "levra_channel: %s: %s is missing", path, names[index]);
    if (points < 4) $fatal(1, "levra_channel: %s: %0d transfer points, at least 4 are needed", path, points);
    for (index = 1; index < points; index++)
      if (point_vod[index] <= point_vod[index - 1])
        $fatal(1, "levra_channel: %s: the transfer's VOD does not rise at point %0d", path, index + 1);

    cs_cf_sig  = scalar[0];
    cin_cf_sig = scalar[1];
    cs_cf_ref  = scalar[2];
    cin_cf_ref = scalar[3];
    tau        = scalar[4];
    slew       = scalar[5];
    if (cs_cf_sig <= 0.0 || cs_cf_ref <= 0.0 || cin_cf_sig < 0.0 || cin_cf_ref < 0.0)
      $fatal(1, "levra_channel: %s: Cs/Cf must be positive and Cin/Cf not negative", path);
    if (tau <= 0.0 || slew <= 0.0) $fatal(1, "levra_channel: %s: tau and slew must be positive", path);
  endtask

  // ----------------------------------------------------------------------------
  // OTA static transfer, VID needed for a VOD
  // ----------------------------------------------------------------------------
  function automatic real transfer(real level);
    int segment = 0;
    while (segment < points - 2 && level > point_vod[segment + 1]) segment++;
    return point_vid[segment] + (point_vid[segment + 1] - point_vid[segment])
           * (level - point_vod[segment]) / (point_vod[segment + 1] - point_vod[segment]);
  endfunction

  // ----------------------------------------------------------------------------
  // Balance solver
  // ----------------------------------------------------------------------------
  // VID that the network offers less the VID that the OTA needs, after a
  // change of VOD from start_vod. It falls with change while every segment of
  // the transfer rises faster than -loop, which the set-up checks.
  function automatic real excess(real start_vid, real start_vod, real offered, real loop, real change);
    return start_vid + offered - loop * change - transfer(start_vod + change);
  endfunction

  function automatic real balance(real start_vid, real start_vod, real offered, real loop);
    real low = -1.0;
    real high = 1.0;
    real middle;
    int  count;

    // bracket
    for (count = 0; count < BRACKETS && excess(start_vid, start_vod, offered, loop, low) <= 0.0; count++)
      low = 2.0 * low;
    for (count = 0; count < BRACKETS && excess(start_vid, start_vod, offered, loop, high) >= 0.0; count++)
      high = 2.0 * high;
    if (excess(start_vid, start_vod, offered, loop, low) <= 0.0
        || excess(start_vid, start_vod, offered, loop, high) >= 0.0)
      $fatal(1, "levra_channel: no balance found at %0.1f ns", $realtime);

    // bisection
    for (count = 0; count < HALVINGS; count++) begin
      middle = (low + high) / 2.0;
      if (excess(start_vid, start_vod, offered, loop, middle) > 0.0) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // ----------------------------------------------------------------------------
  // Set-up
  // ----------------------------------------------------------------------------
  initial begin
    vod = 0.0;
    read_parameters();

    // each side's share of its own plates' moves at its amplifier input
    share_sig = 1.0 / (cs_cf_sig + 1.0 + cin_cf_sig);
    share_ref = 1.0 / (cs_cf_ref + 1.0 + cin_cf_ref);
    feedback  = (share_sig + share_ref) / 2.0;
    for (int index = 1; index < points; index++)
      if ((point_vid[index] - point_vid[index - 1]) / (point_vod[index] - point_vod[index - 1]) <= -feedback)
        $fatal(1, "levra_channel: the transfer falls too steeply at point %0d for a single balance", index + 1);

    // stored offset, the OTA's output in unity feedback (VID = -VOD)
    vod_az = balance(0.0, 0.0, 0.0, 1.0);
    vid_az = -vod_az;

    decay     = $exp(-STEP_S / tau);
    slew_step = slew * STEP_S;
    vod       = vod_az;
    target    = vod_az;
    started   = 0;
    solved    = 0;
  end

  // ----------------------------------------------------------------------------
  // Charge balance and settling
  // ----------------------------------------------------------------------------
  initial begin
    forever begin
      #(STEP_NS);
      if (az !== 1'b0 && az !== 1'b1 || test_en !== 1'b0 && test_en !== 1'b1)
        $fatal(1, "levra_channel: AZ or TEST_EN is unknown at %0.1f ns", $realtime);

      // bottom plates, and the levels that AZ stores
      bottom_sig = test_en ? testp : col;
      bottom_ref = test_en ? testn : vocm;
      if (az || !started) begin
        bottom_sig_az = bottom_sig;
        bottom_ref_az = bottom_ref;
      end
      started = 1;

      // final VOD
      //   dINN = (Cs/Cf_sig dVbottom_sig + dVOD/2) share_sig
      //   dINP = (Cs/Cf_ref dVbottom_ref - dVOD/2) share_ref
      //   VID_az + dINP - dINN = g(VOD_az + dVOD)
      if (az) begin
        target = vod_az;
        solved = 0;
      end else begin
        drive = cs_cf_ref * (bottom_ref - bottom_ref_az) * share_ref
              - cs_cf_sig * (bottom_sig - bottom_sig_az) * share_sig;
        if (!solved || drive != solved_drive) begin
          target       = vod_az + balance(vid_az, vod_az, drive, feedback);
          solved_drive = drive;
          solved       = 1;
        end
      end

      // one time constant, slew limited
      increment = (target - vod) * (1.0 - decay);
      if (increment > slew_step) increment = slew_step;
      if (increment < -slew_step) increment = -slew_step;
      vod = vod + increment;
    end
  end

endmodule
