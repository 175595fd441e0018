// Slow differential ramp through juris_sar and the model, one code a conversion to a file.
`timescale 1ns/1ps
module juris_ramp_tb;

  localparam real PERIOD = 15.625;
  localparam real FULL_SCALE = 0.9;
  localparam real LSB = 2.0 * FULL_SCALE / 1024.0;

  logic clk = 1'b0, rst_n = 1'b0;
  logic sample, cmp_clk, cmp, valid;
  logic [9:0] dp, dn, code;
  real vinp, vinn, vcm, start, step;
  integer hits, overrange, total, count, fd;

  juris_sar sar (.clk, .rst_n, .cmp, .sample, .cmp_clk, .dp, .dn, .code, .valid);
  juris_adc_model adc (.vinp, .vinn, .sample, .cmp_clk, .dp, .dn, .trim(5'd16), .cmp);

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply(input real differential);
    vinp = vcm + differential / 2;
    vinn = vcm - differential / 2;
  endtask

  // RAMP
  // It runs from overrange LSB below full scale to as many above, in hits steps a code,
  // and each step is held over one whole conversion.
  initial begin
    if (!$value$plusargs("hits=%d", hits) || !$value$plusargs("overrange=%d", overrange) ||
        !$value$plusargs("vcm=%f", vcm))
      $fatal(1, "juris_ramp_tb: +hits, +overrange and +vcm must be given");
    step = LSB / hits;
    start = -FULL_SCALE - overrange * LSB + step / 2;
    total = (1024 + 2 * overrange) * hits;
    fd = $fopen("codes.txt", "w");
    count = 0;
    apply(start);
    #(3 * PERIOD) rst_n = 1'b1;
  end

  // Valid comes in cycle 14, after the next sample has ended, so the code read belongs to the
  // step applied two valids earlier. The first two codes are dropped.
  always @(posedge clk) if (valid) begin
    if (count >= 2) $fdisplay(fd, "%0d", code);
    count++;
    apply(start + count * step);
    if (count == total + 2) begin
      $fclose(fd);
      $finish;
    end
  end

endmodule
