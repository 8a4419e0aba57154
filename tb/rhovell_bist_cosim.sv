// Rhovell self-test co-simulation wrapper

`timescale 1ns / 1ps

// The ports are one input and one output vector, because the co-simulation
// shims order scalar ports differently. The first bridge pin of each vector is
// its most significant bit.
module rhovell_bist_cosim (
  input  logic [18:0] inputs,
  output logic [27:0] outputs
);

  logic        CLK;
  logic        RST_N;
  logic        TEST;
  logic [15:0] Q;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic        DONE;
  logic        FAIL;
  logic [3:0]  FAIL_ADDR;

  // Unpack the bridges
  assign {CLK, RST_N, TEST, Q} = inputs;
  assign outputs = {CEN, WEN, A, D, DONE, FAIL, FAIL_ADDR};

  // Park the functional pins, since only test mode runs here
  rhovell_bist bist (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST),
    .F_CEN(1'b0), .F_WEN(1'b0), .F_A(4'd0), .F_D(16'd0),
    .Q(Q), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
    .DONE(DONE), .FAIL(FAIL), .FAIL_ADDR(FAIL_ADDR)
  );

endmodule
