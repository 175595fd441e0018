// Single-vector wrapper of juris_sar for ngspice's d_cosim.
`timescale 1ps/1ps
module juris_sar_cosim (
  input  logic [2:0]  in,    // clk rst_n cmp
  output logic [31:0] out    // sample cmp_clk dp[9:0] dn[9:0] code[9:0]
);

  logic       sample, cmp_clk, valid;
  logic [9:0] dp, dn, code;

  juris_sar sar (
    .clk(in[2]), .rst_n(in[1]), .cmp(in[0]),
    .sample, .cmp_clk, .dp, .dn, .code, .valid
  );

  // The Icarus shim of d_cosim hangs on vectors wider than 32 bits, so valid
  // stays inside and the bench reads code in cycle 15.
  assign out = {sample, cmp_clk, dp, dn, code};

endmodule
