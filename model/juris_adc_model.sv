// Real-number model of the JURIS sampling front end, capacitor arrays and comparator.
`timescale 1ns/1ps
module juris_adc_model #(
  parameter string PARAMS = "juris_adc_model.params"
) (
  input  real        vinp,
  input  real        vinn,
  input  logic       sample,
  input  logic       cmp_clk,
  input  logic [9:0] dp,
  input  logic [9:0] dn,
  input  logic [4:0] trim,
  output logic       cmp       // OUTN: high when the input lies above the trial level
);

  // PARAMETERS
  // Read once from the file named by PARAMS, one "name value" pair a line. Every name must
  // appear, since a missing capacitor or offset would silently read as zero.
  real cap_p [0:10];           // F, bit 10 is the dummy
  real cap_n [0:10];
  real cap_top [0:1];          // F, top-plate parasitic to ground, P then N
  real vrefp, vrefn, vcm;      // V
  real offset [0:31];          // V, comparator input offset at each trim code
  real noise_rms;              // V, comparator input-referred noise
  real error_poly [0:3];       // V, sampled differential error against the differential input
  real track_tau;              // ns, bottom-plate tracking time constant
  real track_step;             // ns
  real decision_time;          // ns, clock edge to comparator output
  integer seed;

  localparam integer NAMES = 22 + 2 + 3 + 32 + 1 + 4 + 3 + 1;

  initial begin : read_params
    integer fd, count, index, found;
    string name;
    real value;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "juris_adc_model: cannot open %s", PARAMS);
    found = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        found = found + 1;
        if ($sscanf(name, "cap_p_%d", index) == 1 && index >= 0 && index <= 10) cap_p[index] = value;
        else if ($sscanf(name, "cap_n_%d", index) == 1 && index >= 0 && index <= 10) cap_n[index] = value;
        else if ($sscanf(name, "offset_%d", index) == 1 && index >= 0 && index <= 31) offset[index] = value;
        else if ($sscanf(name, "error_%d", index) == 1 && index >= 0 && index <= 3) error_poly[index] = value;
        else if (name == "cap_top_p") cap_top[0] = value;
        else if (name == "cap_top_n") cap_top[1] = value;
        else if (name == "vrefp") vrefp = value;
        else if (name == "vrefn") vrefn = value;
        else if (name == "vcm") vcm = value;
        else if (name == "noise_rms") noise_rms = value;
        else if (name == "track_tau_ns") track_tau = value;
        else if (name == "track_step_ns") track_step = value;
        else if (name == "decision_time_ns") decision_time = value;
        else if (name == "seed") seed = $rtoi(value);
        else $fatal(1, "juris_adc_model: unknown parameter %s in %s", name, PARAMS);
      end else if (count != -1) begin
        $fatal(1, "juris_adc_model: unreadable line in %s after %0d parameters", PARAMS, found);
      end
    end
    $fclose(fd);
    if (found != NAMES) $fatal(1, "juris_adc_model: %s holds %0d parameters, not %0d", PARAMS, found, NAMES);
    if (track_tau <= 0.0 || track_step <= 0.0) $fatal(1, "juris_adc_model: tracking time constant and step must be positive");
    tabulate();
  end

  // CODE CAPACITANCE
  // Each side's capacitance of every pattern of the low five and the high six bits, so that
  // the capacitance switched to VREFP by a code is two lookups. Side 0 is P, side 1 is N.
  real low_cap [0:1][0:31];
  real high_cap [0:1][0:63];
  real total_cap [0:1];

  task automatic tabulate;
    for (int side = 0; side < 2; side++) begin
      for (int pattern = 0; pattern < 64; pattern++) begin
        if (pattern < 32) low_cap[side][pattern] = 0.0;
        high_cap[side][pattern] = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++) if (pattern[bit_index]) begin
          if (pattern < 32 && bit_index < 5) low_cap[side][pattern] += side ? cap_n[bit_index] : cap_p[bit_index];
          high_cap[side][pattern] += side ? cap_n[bit_index + 5] : cap_p[bit_index + 5];
        end
      end
      total_cap[side] = low_cap[side][31] + high_cap[side][63];
    end
  endtask

  function automatic real set_cap(input logic [10:0] data, input integer side);
    return low_cap[side][data[4:0]] + high_cap[side][data[10:5]];
  endfunction

  // SAMPLING
  // While SAMPLE is high each side's bottom plates follow their input with one time
  // constant. The front end's static error is added when SAMPLE falls, split between sides.
  real plate_p, plate_n;       // bottom-plate voltage during tracking
  real held_p, held_n;         // sampled bottom-plate voltage

  function automatic real sampled_error(input real differential);
    return error_poly[0] + differential * (error_poly[1] + differential * (error_poly[2] + differential * error_poly[3]));
  endfunction

  function automatic real plates(input logic [10:0] data, input integer side);
    real set;
    set = set_cap(data, side);
    return (set * vrefp + (total_cap[side] - set) * vrefn) / total_cap[side];
  endfunction

  initial begin
    plate_p = 0.0;
    plate_n = 0.0;
    held_p = 0.0;
    held_n = 0.0;
  end

  always @(posedge sample) begin : track
    real decay;
    plate_p = plates({1'b0, dp}, 0);
    plate_n = plates({1'b1, dn}, 1);
    decay = 1.0 - $exp(-track_step / track_tau);
    while (sample) begin
      #(track_step);
      plate_p += (vinp - plate_p) * decay;
      plate_n += (vinn - plate_n) * decay;
    end
  end

  always @(negedge sample) begin : hold
    real error;
    error = sampled_error(plate_p - plate_n);
    held_p = plate_p + error / 2;
    held_n = plate_n - error / 2;
  end

  // ARRAYS
  // Charge on each top plate is fixed when SAMPLE falls, with the top plate at VCM and the
  // bottom plates at the held input. The P side takes DP with its dummy at VREFN, the N side
  // DN with its dummy at VREFP.
  function automatic real top_plate(input logic [10:0] data, input integer side, input real held);
    real set;
    set = set_cap(data, side);
    return vcm + (set * vrefp + (total_cap[side] - set) * vrefn - total_cap[side] * held)
                 / (total_cap[side] + cap_top[side]);
  endfunction

  // COMPARATOR
  // OUTP rises when TOPP - TOPN + noise exceeds the offset of the trim code; the latch holds
  // its output until the next decision.
  real top_p, top_n, noise;
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    top_p = top_plate({1'b0, dp}, 0, held_p);
    top_n = top_plate({1'b1, dn}, 1, held_n);
    noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    cmp <= #(decision_time) (top_p - top_n + noise <= offset[trim]);
  end

endmodule
