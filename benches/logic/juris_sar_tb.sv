// Self-checking bench of juris_sar driving the real-number model of the converter.
`timescale 1ns/1fs
module juris_sar_tb;

  localparam realtime PERIOD = 15.625;
  localparam integer CYCLES = 16;
  localparam integer DECISIONS = 10;
  localparam real FULL_SCALE = 0.9;         // V, differential
  localparam real VCM = 0.45;
  localparam logic [4:0] TRIM_ZERO = 5'd16; // zero offset in the ideal parameters
  localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

  // DC inputs in LSB of full scale from the bottom. The interior ones lie half an LSB or
  // more from a code edge, so that a rounding error at a tie cannot flip a code; the two ends
  // and the two over-range inputs lie where no trial level is.
  localparam integer INPUTS = 16;
  real positions [0:INPUTS-1];
  initial begin
    positions[0] = 0.0;
    positions[1] = 1024.0;
    positions[2] = 511.5;
    positions[3] = 512.5;
    positions[4] = 0.5;
    positions[5] = 1023.5;
    positions[6] = 1.5;
    positions[7] = 1022.5;
    positions[8] = 341.5;
    positions[9] = 682.5;
    positions[10] = -57.0;
    positions[11] = 1081.0;
    positions[12] = 255.5;
    positions[13] = 768.75;
    positions[14] = 100.25;
    positions[15] = 900.5;
  end

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       sample, cmp_clk, valid;
  logic [9:0] dp, dn, code;
  real        vinp, vinn, vd;

  juris_sar sar (.clk, .rst_n, .cmp, .sample, .cmp_clk, .dp, .dn, .code, .valid);

  juris_adc_model model (.vinp, .vinn, .sample, .cmp_clk, .dp, .dn, .trim(TRIM_ZERO), .cmp);

  assign vinp = VCM + vd / 2;
  assign vinn = VCM - vd / 2;

  // CHECKS
  integer checks = 0;
  integer failures = 0;
  integer codes_checked = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic integer ideal_code(input real volts);
    real scaled;
    scaled = 512.0 * (1.0 + volts / FULL_SCALE);
    if (scaled < 0.0) return 0;
    if (scaled >= 1023.0) return 1023;
    return $rtoi($floor(scaled));
  endfunction

  function automatic real differential(input real position);
    return (position / 512.0 - 1.0) * FULL_SCALE;
  endfunction

  // CLOCK
  // The settled events fall in the middle of each phase, where every output and the model's
  // decision have settled.
  event high_settled, low_settled;

  initial forever begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 4) -> high_settled;
    #(PERIOD / 4) clk = 1'b0;
    #(PERIOD / 4) -> low_settled;
    #(PERIOD / 4);
  end

  // REFERENCE SCHEDULE
  // Reset enters cycle 14, and a conversion is whole once its cycle 0 has begun since reset.
  integer cycle;
  bit     tracked;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= 14;
      tracked <= 1'b0;
    end else begin
      cycle <= (cycle + 1) % CYCLES;
      if (cycle == CYCLES - 1) tracked <= 1'b1;
    end

  // Icarus reads $isunknown of a concatenation as true whatever its bits, so the outputs are
  // gathered into one vector first.
  logic [32:0] outputs;
  assign outputs = {sample, cmp_clk, dp, dn, code, valid};

  function automatic bit sample_expected(input bit high_phase);
    return rst_n && (cycle <= 2 || (cycle == 3 && high_phase));
  endfunction

  task automatic check_phase(input bit high_phase);
    string phase;
    phase = high_phase ? "high" : "low";

    // sample schedule
    check(sample === sample_expected(high_phase),
          $sformatf("sample is %b in the %s phase of cycle %0d", sample, phase, cycle));

    // valid schedule
    check(valid === (rst_n && tracked && cycle == 14),
          $sformatf("valid is %b in the %s phase of cycle %0d", valid, phase, cycle));

    // no unknown output
    check(!$isunknown(outputs),
          $sformatf("unknown output in the %s phase of cycle %0d: sample %b cmp_clk %b dp %b dn %b code %b valid %b",
                    phase, cycle, sample, cmp_clk, dp, dn, code, valid));
  endtask

  always @(high_settled) if (rst_n === 1'b1) check_phase(1'b1);
  always @(low_settled)  if (rst_n === 1'b1) check_phase(1'b0);

  // MID-SCALE PRESET
  // The trial code must read mid-scale from the low phase of cycle 1 until the first decision
  // is stored on the falling edge of cycle 4, and must not move in between.
  bit preset_window = 1'b0;

  always @(low_settled) begin
    if (rst_n === 1'b1 && tracked && cycle >= 1 && cycle <= 3)
      check(dp === MID_SCALE && dn === ~MID_SCALE,
            $sformatf("dp %b dn %b in the low phase of cycle %0d, not the mid-scale preset", dp, dn, cycle));
    if (rst_n === 1'b1 && tracked && cycle == 1) preset_window = 1'b1;
  end

  always @(high_settled)
    if (rst_n === 1'b1 && tracked && cycle >= 2 && cycle <= 4)
      check(dp === MID_SCALE && dn === ~MID_SCALE,
            $sformatf("dp %b dn %b in the high phase of cycle %0d, not the mid-scale preset", dp, dn, cycle));

  always @(negedge clk) if (cycle == 4) preset_window = 1'b0;
  always @(negedge rst_n) preset_window = 1'b0;

  always @(dp or dn)
    if (preset_window) check(1'b0, $sformatf("dp moved to %b before the first decision was stored", dp));

  // COMPLEMENT
  // The check waits for the end of the time step, since dp and dn settle in either order.
  always @(dp or dn) begin
    #0;
    if (rst_n === 1'b1) check(dn === ~dp, $sformatf("dn %b is not the complement of dp %b", dn, dp));
  end

  // RESET INTO HOLD
  // After release, a whole clock cycle with sample low must pass before the first track.
  realtime first_edge = -1.0;
  bit      awaiting_track = 1'b0;
  integer  edges_since_valid = 0;
  bit      valid_seen = 1'b0;

  always @(posedge rst_n) begin
    first_edge = -1.0;
    awaiting_track = 1'b1;
    edges_since_valid = 0;
    valid_seen = 1'b0;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && first_edge < 0.0) first_edge = $realtime;
    edges_since_valid++;
  end

  // The check waits a picosecond for the registers to take their reset values.
  always @(negedge rst_n) begin
    #0.001;
    check(sample === 1'b0, "sample is not low in reset");
    check(valid === 1'b0 && cmp_clk === 1'b0, "valid or cmp_clk is not low in reset");
  end

  always @(posedge sample)
    if (rst_n === 1'b1 && awaiting_track) begin
      awaiting_track = 1'b0;
      check(first_edge >= 0.0 && $realtime - first_edge >= PERIOD - 0.001,
            $sformatf("sample rose %0.3f ns after the first clock edge since reset, not a whole cycle",
                      first_edge < 0.0 ? 0.0 : $realtime - first_edge));
    end

  // VALID AND CODE TIMING
  // The first valid rises on the sixteenth rising edge after release, each later one sixteen
  // edges after the one before, and each lasts one cycle.
  always @(posedge valid) begin
    if (!valid_seen)
      check(edges_since_valid == CYCLES,
            $sformatf("first valid on rising edge %0d after reset, not %0d", edges_since_valid, CYCLES));
    else
      check(edges_since_valid == CYCLES,
            $sformatf("valid %0d rising edges after the one before, not %0d", edges_since_valid, CYCLES));
    valid_seen = 1'b1;
    edges_since_valid = 0;
  end

  always @(negedge valid)
    if (rst_n === 1'b1)
      check(edges_since_valid == 1, $sformatf("valid lasted %0d rising edges, not one", edges_since_valid));

  // The check waits for the end of the time step, since code and valid are registered together.
  always @(code) begin
    #0;
    if (rst_n === 1'b1)
      check(valid === 1'b1 && edges_since_valid == 0,
            $sformatf("code changed to %0d without a valid rising with it", code));
  end

  // CODES
  // The input held when sample falls is the one the next valid reports.
  real held;
  bit  held_known = 1'b0;

  always @(negedge sample)
    if (rst_n === 1'b1) begin
      held = vd;
      held_known = 1'b1;
    end

  always @(negedge rst_n) held_known = 1'b0;

  always @(high_settled)
    if (rst_n === 1'b1 && valid === 1'b1) begin
      check(held_known, "valid without a sampled input since the last one");
      if (held_known) begin
        check(code == ideal_code(held),
              $sformatf("code %0d for %+0.6f V, ideal %0d", code, held, ideal_code(held)));
        codes_checked++;
      end
      held_known = 1'b0;
    end

  // COMPARATOR CLOCK
  // Pulses are counted from the fall of sample to its next rise; a window opened by reset
  // must hold none, and one cut by reset is not judged.
  integer pulses = 0;
  bit     window_is_conversion = 1'b0;

  always @(posedge cmp_clk) begin
    check(sample === 1'b0, "cmp_clk rose while sample is high");
    pulses++;
  end

  always @(posedge sample) begin
    check(cmp_clk === 1'b0, "sample rose while cmp_clk is high");
    if (rst_n === 1'b1) begin
      if (window_is_conversion)
        check(pulses == DECISIONS, $sformatf("%0d cmp_clk pulses in a conversion, not %0d", pulses, DECISIONS));
      else
        check(pulses == 0, $sformatf("%0d cmp_clk pulses between reset and the first track", pulses));
    end
    window_is_conversion = 1'b0;
  end

  always @(negedge sample)
    if (rst_n === 1'b1) begin
      pulses = 0;
      window_is_conversion = 1'b1;
    end

  always @(negedge rst_n) begin
    pulses = 0;
    window_is_conversion = 1'b0;
  end

  // INPUTS
  integer next_input = 1;

  always @(low_settled)
    if (rst_n === 1'b1 && cycle == 8) begin
      vd = differential(positions[next_input % INPUTS]);
      next_input++;
    end

  // SEQUENCE
  task automatic wait_cycle(input integer target, input bit high_phase);
    do begin
      if (high_phase) @(high_settled);
      else @(low_settled);
    end while (cycle != target || rst_n !== 1'b1);
  endtask

  task automatic wait_valids(input integer count);
    repeat (count) @(posedge valid);
  endtask

  initial begin
    vd = differential(positions[0]);

    // Reset is driven low after time zero so that it has a falling edge.
    #1 rst_n = 1'b0;
    #(2.3 * PERIOD) rst_n = 1'b1;

    // one pass over every input
    wait (codes_checked == INPUTS);

    // reset while deciding, released high
    wait_cycle(8, 1'b0);
    #1.0 rst_n = 1'b0;
    @(posedge clk);
    #(1.4 * PERIOD) rst_n = 1'b1;
    wait_valids(2);

    // reset while sampling, released before an edge
    wait_cycle(2, 1'b1);
    #1.0 rst_n = 1'b0;
    @(low_settled);
    @(low_settled);
    #(PERIOD / 4 - 0.05) rst_n = 1'b1;
    wait_valids(2);

    // short reset during valid
    wait_cycle(14, 1'b0);
    #1.0 rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    wait_valids(2);

    // End after a rise of sample, so that the last conversion's pulses are judged.
    @(posedge sample);
    #(PERIOD);
    check(codes_checked >= INPUTS + 6, $sformatf("only %0d codes were checked", codes_checked));
    $display("SUMMARY checks=%0d failures=%0d codes=%0d", checks, failures, codes_checked);
    $finish;
  end

  initial begin
    #(200 * CYCLES * PERIOD);
    $display("FAIL %0.3f ns: the sequence did not finish", $realtime);
    $display("SUMMARY checks=%0d failures=%0d codes=%0d", checks, failures + 1, codes_checked);
    $finish;
  end

endmodule
