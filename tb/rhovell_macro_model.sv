// Rhovell macro behavioural model

`timescale 1ns / 1ps

module rhovell_macro_model (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [15:0] FLIP,
  output logic [15:0] Q
);

  real access_ns  = 12.0;
  real reopen_ns  = 0.2;
  real setup_ns   = 2.0;
  real hold_ns    = 2.0;

  logic [15:0] memory [0:15];
  realtime     last_change = 0;
  realtime     last_rise = -1000;
  integer      timing_errors = 0;
  integer      unknown_pins = 0;
  integer      accesses = 0;

  initial begin
    Q = 'x;
    if ($value$plusargs("access_ns=%f", access_ns))
      $display("model: read access %0.1f ns after CLK rise", access_ns);
  end

  // Track pin changes for setup and hold
  always @(CEN or WEN or A or D) begin
    if ($realtime - last_rise < hold_ns) begin
      timing_errors = timing_errors + 1;
      if (timing_errors <= 5)
        $display("model: ERROR pins moved %0.2f ns after CLK rise at %0t", $realtime - last_rise, $realtime);
    end
    last_change = $realtime;
  end

  // Sample at CLK rise
  always @(posedge CLK) begin
    last_rise = $realtime;
    if ($isunknown(CEN)) begin
      unknown_pins = unknown_pins + 1;
    end else if (CEN) begin
      accesses = accesses + 1;
      if ($realtime - last_change < setup_ns) begin
        timing_errors = timing_errors + 1;
        if (timing_errors <= 5)
          $display("model: ERROR pins moved %0.2f ns before CLK rise at %0t", $realtime - last_change, $realtime);
      end
      if ($isunknown({WEN, A}) || (WEN && $isunknown(D))) begin
        unknown_pins = unknown_pins + 1;
      end else if (WEN) begin
        memory[A] = D;
      end else begin
        // Drive the complement between latch reopen and access time, so
        // that a sample taken in that window reads every bit wrong.
        Q <= #(reopen_ns) ~memory[A];
        Q <= #(access_ns) memory[A] ^ FLIP;
      end
    end
  end

endmodule
