// Reset test of juris_sar alone: no output bit may be unknown once reset is asserted.
`timescale 1ns/1ps
module juris_sar_reset_tb;

  localparam realtime PERIOD = 15.625;
  localparam integer RESET_CYCLES = 3;
  localparam integer RUN_CYCLES = 40;

  // Every input starts unknown.
  logic       clk, rst_n, cmp;
  logic       sample, cmp_clk, valid;
  logic [9:0] dp, dn, code;

  juris_sar sar (.clk, .rst_n, .cmp, .sample, .cmp_clk, .dp, .dn, .code, .valid);

  // UNKNOWN BITS
  integer checks = 0;
  integer unknowns = 0;

  task automatic count_bits(input string name, input logic [9:0] bits, input integer width, input string when);
    for (int index = 0; index < width; index++) begin
      checks++;
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %0.3f ns, %s: %s bit %0d is %b", $realtime, when, name, index, bits[index]);
      end
    end
  endtask

  task automatic count_unknowns(input string when);
    count_bits("sample", {9'b0, sample}, 1, when);
    count_bits("cmp_clk", {9'b0, cmp_clk}, 1, when);
    count_bits("valid", {9'b0, valid}, 1, when);
    count_bits("dp", dp, 10, when);
    count_bits("dn", dn, 10, when);
    count_bits("code", code, 10, when);
  endtask

  initial begin
    // RESET FROM UNKNOWN
    // Reset falls from X while the clock and cmp are still unknown.
    #5 rst_n = 1'b0;
    #0.1 count_unknowns("reset asserted, clock unknown");

    // CLOCK IN RESET
    #5 clk = 1'b0;
    repeat (RESET_CYCLES) begin
      #(PERIOD / 2 - 0.1) clk = 1'b1;
      #0.1 count_unknowns("in reset, clock high");
      #(PERIOD / 2 - 0.1) clk = 1'b0;
      #0.1 count_unknowns("in reset, clock low");
    end

    // RELEASE
    // From release cmp is driven, and changes shortly after each comparator clock.
    #(PERIOD / 4) rst_n = 1'b1;
    cmp = 1'b0;
    #(PERIOD / 4);
    repeat (RUN_CYCLES) begin
      clk = 1'b1;
      #0.1 count_unknowns("after release, clock high");
      #(PERIOD / 2 - 0.1) clk = 1'b0;
      #0.1 count_unknowns("after release, clock low");
      #(PERIOD / 2 - 0.1);
    end

    $display("SUMMARY checks=%0d unknowns=%0d", checks, unknowns);
    $finish;
  end

  always @(posedge cmp_clk) #2 cmp = $urandom_range(1, 0);

endmodule
