// Rhovell self-test testbench

`timescale 1ns / 1ps

module rhovell_bist_tb;

  localparam integer OPERATIONS = 160;
  localparam integer TIMEOUT_CYCLES = 400;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        TEST = 1'b0;
  logic        F_CEN = 1'b0;
  logic        F_WEN = 1'b0;
  logic [3:0]  F_A = 4'd0;
  logic [15:0] F_D = 16'd0;
  logic [15:0] Q;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic        DONE;
  logic        FAIL;
  logic [3:0]  FAIL_ADDR;
  logic [15:0] flip = 16'd0;

  rhovell_bist dut (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST),
    .F_CEN(F_CEN), .F_WEN(F_WEN), .F_A(F_A), .F_D(F_D),
    .Q(Q), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
    .DONE(DONE), .FAIL(FAIL), .FAIL_ADDR(FAIL_ADDR)
  );

  rhovell_macro_model macro (
    .CLK(CLK), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .FLIP(flip), .Q(Q)
  );

  // 20 MHz clock
  always #25 CLK = ~CLK;

  // Reference March C- sequence
  logic       reference_write   [0:OPERATIONS-1];
  logic [3:0] reference_address [0:OPERATIONS-1];
  logic       reference_value   [0:OPERATIONS-1];
  integer     reference_element [0:OPERATIONS-1];

  task automatic add_operation(input integer element, input logic write,
                               input logic [3:0] address, input logic value,
                               inout integer count);
    reference_write[count]   = write;
    reference_address[count] = address;
    reference_value[count]   = value;
    reference_element[count] = element;
    count = count + 1;
  endtask

  task automatic build_reference;
    integer count;
    integer element;
    integer step;
    logic [3:0] address;
    logic read_value;
    count = 0;
    for (element = 0; element < 6; element = element + 1) begin
      for (step = 0; step < 16; step = step + 1) begin
        address = (element == 3 || element == 4) ? 4'(15 - step) : 4'(step);
        read_value = (element == 2 || element == 4);
        if (element == 0) begin
          add_operation(element, 1'b1, address, 1'b0, count);
        end else if (element == 5) begin
          add_operation(element, 1'b0, address, 1'b0, count);
        end else begin
          add_operation(element, 1'b0, address, read_value, count);
          add_operation(element, 1'b1, address, !read_value, count);
        end
      end
    end
  endtask

  // Injected read faults
  integer inject_count = 0;
  integer inject_operation [0:1];
  integer inject_bit [0:1];

  function automatic integer find_read(input integer element, input integer address);
    integer index;
    find_read = -1;
    for (index = 0; index < OPERATIONS; index = index + 1)
      if (reference_element[index] == element && reference_address[index] == address[3:0]
          && !reference_write[index])
        find_read = index;
  endfunction

  // Bench state
  integer errors = 0;
  integer unknown_outputs = 0;
  integer operation = 0;
  integer sequence_errors = 0;
  logic   checking = 1'b0;
  logic   run_active = 1'b0;
  integer total_operations = 0;
  logic   last_done = 1'b0;
  logic   last_fail = 1'b0;
  logic [3:0] last_address = 4'd0;

  task automatic report_error(input string message);
    errors = errors + 1;
    if (errors <= 20) $display("tb: ERROR %s at %0.1f ns", message, $realtime);
  endtask

  // Check every access against the reference
  always @(posedge CLK) begin
    if (run_active && CEN === 1'b1) begin
      if (operation >= OPERATIONS) begin
        sequence_errors = sequence_errors + 1;
        report_error($sformatf("access %0d beyond the %0d of March C-", operation, OPERATIONS));
      end else begin
        if (operation == 0 || reference_element[operation] != reference_element[operation - 1])
          $display("tb: element %0d starts at operation %0d, %0.1f ns",
                   reference_element[operation], operation, $realtime);
        if (WEN !== reference_write[operation] || A !== reference_address[operation]
            || (reference_write[operation] && D !== {16{reference_value[operation]}})) begin
          sequence_errors = sequence_errors + 1;
          report_error($sformatf("operation %0d is WEN=%b A=%0d D=%h, expected WEN=%b A=%0d value %b",
                          operation, WEN, A, D, reference_write[operation],
                          reference_address[operation], reference_value[operation]));
        end
      end
      operation = operation + 1;
      total_operations = total_operations + 1;
    end
  end

  // Set the flip mask for the next access
  always @(negedge CLK) begin
    integer index;
    flip = 16'd0;
    for (index = 0; index < inject_count; index = index + 1)
      if (run_active && operation == inject_operation[index]) begin
        flip = 16'd1 << inject_bit[index];
        $display("tb: corrupting bit %0d of operation %0d (element %0d, address %0d)",
                 inject_bit[index], operation, reference_element[operation],
                 reference_address[operation]);
      end
  end

  // Count unknown outputs once reset has been applied
  always @(negedge CLK) begin
    #5;
    if (checking) unknown_outputs = unknown_outputs + count_unknown();
  end

  function automatic integer count_unknown;
    logic [27:0] outputs;
    integer index;
    outputs = {CEN, WEN, A, D, DONE, FAIL, FAIL_ADDR};
    count_unknown = 0;
    for (index = 0; index < 28; index = index + 1)
      if ($isunknown(outputs[index])) count_unknown = count_unknown + 1;
  endfunction

  // Check the functional pass-through
  task automatic check_passthrough(input integer vectors, inout integer seed);
    integer index;
    for (index = 0; index < vectors; index = index + 1) begin
      F_CEN = $random(seed);
      F_WEN = $random(seed);
      F_A   = $random(seed);
      F_D   = $random(seed);
      #1;
      if ({CEN, WEN, A, D} !== {F_CEN, F_WEN, F_A, F_D})
        report_error($sformatf("pass-through gives %b %b %h %h for %b %b %h %h",
                        CEN, WEN, A, D, F_CEN, F_WEN, F_A, F_D));
      if (DONE !== 1'b0 || FAIL !== 1'b0)
        report_error("status is not clear with TEST low");
    end
    F_CEN = 1'b0;
  endtask

  // Run one March C- and judge it
  task automatic run_march(input logic expect_fail, input logic [3:0] expect_address,
                           input integer run_number);
    integer cycles;
    logic   done_seen;
    logic   fail_at_done;
    logic   fail_before;
    logic [3:0] address_at_done;

    @(posedge CLK) #5;
    operation = 0;
    run_active = 1'b1;
    TEST = 1'b1;
    $display("tb: run %0d, TEST raised at %0.1f ns", run_number, $realtime);

    // The last compare must settle a cycle ahead of DONE
    cycles = 0;
    done_seen = 1'b0;
    fail_before = 1'b0;
    while (!done_seen && cycles < TIMEOUT_CYCLES) begin
      @(negedge CLK) #5;
      cycles = cycles + 1;
      if (DONE === 1'b1) begin
        done_seen = 1'b1;
        if (FAIL !== fail_before) report_error("FAIL moved on the edge that raised DONE");
      end
      fail_before = FAIL;
    end
    if (!done_seen) begin
      report_error($sformatf("DONE not raised within %0d cycles", TIMEOUT_CYCLES));
    end else begin
      $display("tb: DONE after %0d cycles, FAIL=%b FAIL_ADDR=%0d", cycles, FAIL, FAIL_ADDR);
    end
    if (operation != OPERATIONS)
      report_error($sformatf("%0d accesses, March C- has %0d", operation, OPERATIONS));

    // Hold the status and stay idle
    fail_at_done = FAIL;
    address_at_done = FAIL_ADDR;
    last_done = DONE;
    last_fail = FAIL;
    last_address = FAIL_ADDR;
    repeat (10) begin
      @(negedge CLK) #5;
      if (DONE !== 1'b1 || FAIL !== fail_at_done || FAIL_ADDR !== address_at_done)
        report_error("status moved after DONE");
    end
    if (operation != OPERATIONS) report_error("accesses after DONE");

    if (FAIL !== expect_fail)
      report_error($sformatf("FAIL=%b, expected %b", FAIL, expect_fail));
    if (expect_fail && FAIL_ADDR !== expect_address)
      report_error($sformatf("FAIL_ADDR=%0d, expected %0d", FAIL_ADDR, expect_address));

    run_active = 1'b0;
  endtask

  // Main sequence
  integer seed = 1;
  integer runs = 1;
  logic   expect_fail = 1'b0;
  integer expect_address = 0;
  string  case_name = "clean";
  string  inject_text;
  integer parsed;
  integer elements [0:1];
  integer addresses [0:1];
  integer run;
  integer index;

  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("runs=%d", runs));
    void'($value$plusargs("expect_fail=%d", expect_fail));
    void'($value$plusargs("expect_addr=%d", expect_address));
    build_reference();

    // Parse up to two injections as element:address:bit
    if ($value$plusargs("inject=%s", inject_text)) begin
      parsed = $sscanf(inject_text, "%d:%d:%d,%d:%d:%d",
                       elements[0], addresses[0], inject_bit[0],
                       elements[1], addresses[1], inject_bit[1]);
      if (parsed != 3 && parsed != 6) begin
        report_error($sformatf("cannot read +inject=%s", inject_text));
      end else begin
        inject_count = parsed / 3;
        for (index = 0; index < inject_count; index = index + 1) begin
          inject_operation[index] = find_read(elements[index], addresses[index]);
          if (inject_operation[index] < 0 || inject_bit[index] < 0 || inject_bit[index] > 15)
            report_error($sformatf("no read to corrupt at element %0d address %0d bit %0d",
                            elements[index], addresses[index], inject_bit[index]));
        end
      end
    end
    $display("tb: case %s, %0d run(s), expecting FAIL=%b FAIL_ADDR=%0d",
             case_name, runs, expect_fail, expect_address);

    // Reset with the clock running
    repeat (3) @(negedge CLK);
    @(posedge CLK) #5 RST_N = 1'b1;
    checking = 1'b1;
    $display("tb: reset released at %0.1f ns", $realtime);

    for (run = 1; run <= runs; run = run + 1) begin
      check_passthrough(8, seed);
      run_march(expect_fail, 4'(expect_address), run);
      @(posedge CLK) #5 TEST = 1'b0;
      @(negedge CLK) #5;
      check_passthrough(8, seed);
    end

    if (macro.timing_errors != 0)
      report_error($sformatf("%0d setup or hold misses at the macro pins", macro.timing_errors));
    if (macro.unknown_pins != 0)
      report_error($sformatf("%0d accesses with unknown macro pins", macro.unknown_pins));

    $display("SUMMARY case=%s done=%b fail=%b fail_addr=%0d operations=%0d errors=%0d unknown=%0d",
             case_name, last_done, last_fail, last_address, total_operations, errors, unknown_outputs);
    $finish;
  end

endmodule
