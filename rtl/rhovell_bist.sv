// Rhovell March C- self-test

`timescale 1ns / 1ps

module rhovell_bist (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TEST,

  // Functional pins, passed through while TEST is low
  input  logic        F_CEN,
  input  logic        F_WEN,
  input  logic [3:0]  F_A,
  input  logic [15:0] F_D,

  // Macro pins
  input  logic [15:0] Q,
  output logic        CEN,
  output logic        WEN,
  output logic [3:0]  A,
  output logic [15:0] D,

  // Status for the tester. Only DONE = 1 with FAIL = 0 is a pass, because
  // FAIL = 0 alone also holds during the run and with TEST low. The status
  // clears while TEST is low, so it must be read before TEST is released.
  output logic        DONE,
  output logic        FAIL,
  output logic [3:0]  FAIL_ADDR
);

  // Controller states
  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] RUN   = 2'd1;
  localparam logic [1:0] DRAIN = 2'd2;

  // March C- elements
  localparam logic [2:0] UP_W0    = 3'd0;
  localparam logic [2:0] UP_R0W1  = 3'd1;
  localparam logic [2:0] UP_R1W0  = 3'd2;
  localparam logic [2:0] DN_R0W1  = 3'd3;
  localparam logic [2:0] DN_R1W0  = 3'd4;
  localparam logic [2:0] UP_R0    = 3'd5;

  logic [1:0] state;
  logic [2:0] element;
  logic [3:0] address;
  logic       second;

  // Registered macro pins in test mode
  logic       test_cen;
  logic       test_wen;
  logic [3:0] test_addr;
  logic       test_data;

  // Read check pipeline
  logic        captured;
  logic [15:0] captured_q;
  logic        captured_expect;
  logic [3:0]  captured_addr;

  // Decode the operation at the sequencer position
  logic op_read;
  logic op_value;
  logic two_ops;
  logic descending;
  logic last_address;
  logic last_op;
  logic turning;

  always_comb begin
    two_ops      = (element != UP_W0) && (element != UP_R0);
    descending   = (element == DN_R0W1) || (element == DN_R1W0);
    op_read      = (element == UP_R0) || (two_ops && !second);
    op_value     = ((element == UP_R1W0) || (element == DN_R1W0)) ^ second;
    last_address = descending ? (address == 4'd0) : (address == 4'd15);
    last_op      = (element == UP_R0) && last_address;
    turning      = (element == UP_R1W0) || (element == DN_R1W0);
  end

  // Sequence the operations and drive the macro pins
  // Every register runs on CLK fall, so the pins are stable around the
  // macro's sampling rise and a read's Q is taken at the end of its own
  // high phase.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= IDLE;
      element   <= UP_W0;
      address   <= 4'd0;
      second    <= 1'b0;
      test_cen  <= 1'b0;
      test_wen  <= 1'b0;
      test_addr <= 4'd0;
      test_data <= 1'b0;
    end else if (!TEST) begin
      state     <= IDLE;
      element   <= UP_W0;
      address   <= 4'd0;
      second    <= 1'b0;
      test_cen  <= 1'b0;
      test_wen  <= 1'b0;
      test_addr <= 4'd0;
      test_data <= 1'b0;
    end else if (state == IDLE || state == RUN) begin
      state     <= last_op ? DRAIN : RUN;
      test_cen  <= 1'b1;
      test_wen  <= !op_read;
      test_addr <= address;
      test_data <= op_value;

      // Step the operation, then the address, then the element
      // The address wraps into the next element when both run the same
      // way, and stays put where the direction turns.
      if (two_ops && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        if (last_address) element <= element + 3'd1;
        if (!last_address || !turning) address <= descending ? address - 4'd1 : address + 4'd1;
      end
    end else begin
      test_cen <= 1'b0;
      test_wen <= 1'b0;
    end
  end

  // Capture Q at the fall of the read's own cycle
  // The next read's rise reopens the macro's output latch, so Q is never
  // sampled there. The compare waits one more cycle for slow Q and logic.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      captured        <= 1'b0;
      captured_q      <= 16'd0;
      captured_expect <= 1'b0;
      captured_addr   <= 4'd0;
    end else begin
      captured <= TEST && test_cen && !test_wen;
      if (TEST && test_cen && !test_wen) begin
        captured_q      <= Q;
        captured_expect <= test_data;
        captured_addr   <= test_addr;
      end
    end
  end

  // Compare and hold the first miss
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      FAIL      <= 1'b0;
      FAIL_ADDR <= 4'd0;
      DONE      <= 1'b0;
    end else if (!TEST) begin
      FAIL      <= 1'b0;
      FAIL_ADDR <= 4'd0;
      DONE      <= 1'b0;
    end else begin
      if (captured && !FAIL && (captured_q != {16{captured_expect}})) begin
        FAIL      <= 1'b1;
        FAIL_ADDR <= captured_addr;
      end

      // Raise DONE a cycle after the last compare
      if (state == DRAIN && !test_cen && !captured) DONE <= 1'b1;
    end
  end

  // Select the macro pins
  assign CEN = TEST ? test_cen  : F_CEN;
  assign WEN = TEST ? test_wen  : F_WEN;
  assign A   = TEST ? test_addr : F_A;
  assign D   = TEST ? {16{test_data}} : F_D;

endmodule
