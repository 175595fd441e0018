// Sequencer and successive-approximation register of the JURIS converter.
module juris_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,      // high when the input lies above the trial level
  output logic       sample,
  output logic       cmp_clk,
  output logic [9:0] dp,
  output logic [9:0] dn,
  output logic [9:0] code,
  output logic       valid
);

  localparam logic [3:0] LAST_TRACK = 4'd3;
  localparam logic [3:0] FIRST_DECISION = 4'd4;
  localparam logic [3:0] LAST_DECISION = 4'd13;
  localparam logic [3:0] RESET_CYCLE = 4'd14;
  localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

  logic [3:0] cycle;
  logic       track;       // rising-edge half of sample
  logic       track_end;   // falling-edge half of sample
  logic       fire;        // comparator enable, moves while clk is low
  logic [9:0] trial;

  // CYCLE COUNTER
  // Reset enters at cycle 14, so at least one whole hold cycle precedes the first track.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= RESET_CYCLE;
    else        cycle <= cycle + 4'd1;

  // SAMPLE
  // Sample rises with cycle 0 and falls on the falling edge of cycle 3, so it is
  // made of two registers on opposite edges that never change together.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) track <= 1'b0;
    else        track <= (cycle == 4'd15) || (cycle < LAST_TRACK);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) track_end <= 1'b0;
    else        track_end <= (cycle == LAST_TRACK);

  assign sample = track & ~track_end;

  // COMPARATOR CLOCK
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fire <= 1'b0;
    else        fire <= (cycle >= LAST_TRACK) && (cycle < LAST_DECISION);

  assign cmp_clk = clk & fire;

  // SUCCESSIVE APPROXIMATION
  // The trial code is preset during cycle 1, while the reference switches are
  // off, and holds until the first decision is stored.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) trial <= MID_SCALE;
    else if (cycle == 4'd1) trial <= MID_SCALE;
    else if (cycle >= FIRST_DECISION && cycle <= LAST_DECISION) begin
      trial[LAST_DECISION - cycle] <= cmp;
      if (cycle != LAST_DECISION) trial[LAST_DECISION - cycle - 4'd1] <= 1'b1;
    end

  assign dp = trial;
  assign dn = ~trial;

  // RESULT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      if (cycle == LAST_DECISION) code <= trial;
      valid <= (cycle == LAST_DECISION);
    end

endmodule
