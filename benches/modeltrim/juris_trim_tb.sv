// Sample-and-compare steps of the model at one differential input, for the trim procedure.
`timescale 1ns/1ps
module juris_trim_tb;

  localparam real PERIOD = 15.625;

  logic sample = 1'b0, cmp_clk = 1'b0, cmp;
  logic [9:0] dp, dn;
  logic [4:0] trim;
  real vinp, vinn, vcm, differential;
  integer trim_code, dac_code, count;

  juris_adc_model adc (.vinp, .vinn, .sample, .cmp_clk, .dp, .dn, .trim, .cmp);

  // STEPS
  // Each step tracks for 3.5 cycles with the array at the DAC code, as a conversion does,
  // fires the comparator half a cycle after SAMPLE falls and reads it at the next edge.
  initial begin
    if (!$value$plusargs("trim=%d", trim_code) || !$value$plusargs("dac=%d", dac_code) ||
        !$value$plusargs("count=%d", count) || !$value$plusargs("vcm=%f", vcm) ||
        !$value$plusargs("input=%f", differential))
      $fatal(1, "juris_trim_tb: +trim, +dac, +count, +vcm and +input must be given");
    trim = trim_code[4:0];
    dp = dac_code[9:0];
    dn = ~dac_code[9:0];
    vinp = vcm + differential / 2;
    vinn = vcm - differential / 2;
    repeat (count) begin
      #(PERIOD) sample = 1'b1;
      #(3.5 * PERIOD) sample = 1'b0;
      #(0.5 * PERIOD) cmp_clk = 1'b1;
      #(0.5 * PERIOD) cmp_clk = 1'b0;
      $display("decision %0d", !cmp);  // OUTP
    end
    $finish;
  end

endmodule
