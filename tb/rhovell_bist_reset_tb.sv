// Rhovell self-test reset testbench

`timescale 1ns / 1ps

module rhovell_bist_reset_tb;

  localparam integer SCRAMBLES = 32;
  localparam integer MIDRUN_RESETS = 32;

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic        TEST = 1'b1;
  logic        F_CEN = 1'b0;
  logic        F_WEN = 1'b0;
  logic [3:0]  F_A = 4'd0;
  logic [15:0] F_D = 16'd0;
  logic [15:0] Q = 'x;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic        DONE;
  logic        FAIL;
  logic [3:0]  FAIL_ADDR;

  rhovell_bist dut (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST),
    .F_CEN(F_CEN), .F_WEN(F_WEN), .F_A(F_A), .F_D(F_D),
    .Q(Q), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
    .DONE(DONE), .FAIL(FAIL), .FAIL_ADDR(FAIL_ADDR)
  );

  integer seed = 1;
  integer checks = 0;
  integer unknown_outputs = 0;
  integer errors = 0;
  logic   clock_running = 1'b0;

  // 20 MHz clock, started on demand
  always #25 if (clock_running) CLK = ~CLK;

  task automatic report_error(input string message);
    errors = errors + 1;
    if (errors <= 20) $display("tb: ERROR %s at %0.1f ns", message, $realtime);
  endtask

  // Count unknown bits on every output and check the idle values
  task automatic check_outputs(input string where);
    logic [27:0] outputs;
    integer index;
    integer unknown;
    outputs = {CEN, WEN, A, D, DONE, FAIL, FAIL_ADDR};
    unknown = 0;
    for (index = 0; index < 28; index = index + 1)
      if ($isunknown(outputs[index])) unknown = unknown + 1;
    checks = checks + 1;
    unknown_outputs = unknown_outputs + unknown;
    if (unknown != 0)
      report_error($sformatf("%s: %0d unknown output bits (%b)", where, unknown, outputs));
    else if (TEST && outputs !== 28'd0)
      report_error($sformatf("%s: outputs %b are not idle", where, outputs));
    else if (!TEST && outputs !== {F_CEN, F_WEN, F_A, F_D, 6'd0})
      report_error($sformatf("%s: outputs %b do not follow the functional pins", where, outputs));
  endtask

  // Load random values into every register
  task automatic scramble_registers;
    dut.state           = $random(seed);
    dut.element         = $random(seed);
    dut.address         = $random(seed);
    dut.second          = $random(seed);
    dut.test_cen        = $random(seed);
    dut.test_wen        = $random(seed);
    dut.test_addr       = $random(seed);
    dut.test_data       = $random(seed);
    dut.captured        = $random(seed);
    dut.captured_q      = $random(seed);
    dut.captured_expect = $random(seed);
    dut.captured_addr   = $random(seed);
    dut.FAIL            = $random(seed);
    dut.FAIL_ADDR       = $random(seed);
    dut.DONE            = $random(seed);
  endtask

  task automatic randomise_functional_pins;
    F_CEN = $random(seed);
    F_WEN = $random(seed);
    F_A   = $random(seed);
    F_D   = $random(seed);
  endtask

  integer trial;
  integer cycles;

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // Power-up with unknown registers and Q, clock stopped
    #2 RST_N = 1'b0;
    #8;
    check_outputs("power-up reset, TEST high");
    TEST = 1'b0;
    randomise_functional_pins();
    #1 check_outputs("power-up reset, TEST low");
    TEST = 1'b1;
    #1 check_outputs("power-up reset, TEST high again");
    $display("tb: power-up reset checked, %0d unknown output bits", unknown_outputs);

    // Random register contents, reset asserted with the clock stopped
    for (trial = 0; trial < SCRAMBLES; trial = trial + 1) begin
      RST_N = 1'b1;
      #5 scramble_registers();
      #5 RST_N = 1'b0;
      #1 check_outputs($sformatf("scramble %0d", trial));
    end
    $display("tb: %0d scrambled states reset, %0d unknown output bits", SCRAMBLES, unknown_outputs);

    // Reset asserted part way through a run, away from any clock edge
    clock_running = 1'b1;
    for (trial = 0; trial < MIDRUN_RESETS; trial = trial + 1) begin
      Q = $random(seed);
      @(posedge CLK) #5 RST_N = 1'b1;
      cycles = 1 + {$random(seed)} % 200;
      repeat (cycles) @(negedge CLK) #3 Q = $random(seed);
      #({$random(seed)} % 20) RST_N = 1'b0;
      #1 check_outputs($sformatf("reset after %0d cycles", cycles));
      @(negedge CLK) #5 check_outputs($sformatf("held reset after %0d cycles", cycles));
    end
    $display("tb: %0d resets during a run, %0d unknown output bits", MIDRUN_RESETS, unknown_outputs);

    $display("SUMMARY case=reset checks=%0d unknown=%0d errors=%0d", checks, unknown_outputs, errors);
    $finish;
  end

endmodule
