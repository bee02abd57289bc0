// Self-checking testbench of seq

`timescale 1ns / 1ps

module seq_tb;

  localparam int N_BIAS = 24;
  localparam int RST_EDGE = 2 + N_BIAS;
  localparam int DVALID_EDGE = RST_EDGE + 4;
  localparam time PERIOD = 50;

  logic CLK = 1'b0;
  logic PD = 1'b1;
  logic RST_INT, DVALID, S0, S1, S2, S3, S4, S5;
  logic [5:0] schedule;
  int failures = 0;
  int checks = 0;

  seq #(.N_BIAS(N_BIAS)) dut (.*);

  assign schedule = {S5, S4, S3, S2, S1, S0};

  always #(PERIOD / 2) CLK = ~CLK;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic check_cleared(input string when);
    check(RST_INT === 1'b1, {when, ": RST_INT not high"});
    check(DVALID === 1'b0, {when, ": DVALID not low"});
    check(schedule === 6'b000001, $sformatf("%s: schedule %b, not S0", when, schedule));
  endtask

  // Step to just after the next rising edge.
  task automatic edge_after;
    @(posedge CLK);
    #1;
  endtask

  // Release PD a quarter period after a rising edge, then check every edge up to DVALID
  // and beyond. Edges are numbered from 1, the first one after the release.
  task automatic release_and_count(input string label, input int extra);
    int expected_ring;
    @(posedge CLK);
    #(PERIOD / 4);
    PD = 1'b0;
    #1;
    check_cleared({label, ", just released"});
    for (int edge_number = 1; edge_number <= DVALID_EDGE + extra; edge_number++) begin
      edge_after();
      check(RST_INT === (edge_number < RST_EDGE),
            $sformatf("%s, edge %0d: RST_INT is %b", label, edge_number, RST_INT));
      check(DVALID === (edge_number >= DVALID_EDGE),
            $sformatf("%s, edge %0d: DVALID is %b", label, edge_number, DVALID));
      expected_ring = (edge_number <= RST_EDGE) ? 0 : (edge_number - RST_EDGE) % 6;
      check(schedule === 6'(1 << expected_ring),
            $sformatf("%s, edge %0d: schedule %b, expected S%0d", label, edge_number, schedule, expected_ring));
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-down holds everything
    repeat (3) edge_after();
    check_cleared("PD high");

    // Release, count and run the ring
    release_and_count("first release", 40);

    // PD clears at once, with no clock edge
    @(negedge CLK);
    PD = 1'b1;
    #1;
    check_cleared("PD raised while running");
    repeat (2) edge_after();
    check_cleared("PD held");

    // PD raised again in the middle of the count
    release_and_count("second release", 0);
    PD = 1'b1;
    #1;
    check_cleared("PD raised after DVALID");
    @(posedge CLK);
    #(PERIOD / 4);
    PD = 1'b0;
    repeat (N_BIAS / 2) edge_after();
    check(RST_INT === 1'b1 && DVALID === 1'b0, "mid-count: RST_INT or DVALID moved early");
    #(PERIOD / 5);
    PD = 1'b1;
    #1;
    check_cleared("PD raised mid-count");
    repeat (3) edge_after();
    check_cleared("PD held after mid-count");
    release_and_count("release after mid-count", 12);

    // Corrupt ring states go to S0 on the next edge
    for (int value = 0; value < 64; value++) begin
      if ($countones(value) == 1) continue;
      @(negedge CLK);
      dut.state = 6'(value);
      edge_after();
      check(schedule === 6'b000001, $sformatf("corrupt state %b went to %b, not S0", 6'(value), schedule));
    end

    // Every legal state moves to the next one
    for (int step = 0; step < 6; step++) begin
      @(negedge CLK);
      dut.state = 6'(1 << step);
      edge_after();
      check(schedule === 6'(1 << ((step + 1) % 6)),
            $sformatf("S%0d went to %b", step, schedule));
    end

    // A ring held at S0 while RST_INT is high, even from a corrupt state
    @(negedge CLK);
    PD = 1'b1;
    #1;
    PD = 1'b0;
    @(negedge CLK);
    dut.state = 6'b101101;
    edge_after();
    check(schedule === 6'b000001, $sformatf("corrupt state under RST_INT went to %b", schedule));
    repeat (5) begin
      edge_after();
      check(schedule === 6'b000001, "schedule moved while RST_INT was high");
    end

    // Power-up with PD low: random registers reach a legal state
    for (int trial = 0; trial < 20; trial++) begin
      @(negedge CLK);
      dut.release_sync = 2'($urandom);
      dut.count = $urandom;
      dut.RST_INT = 1'($urandom);
      dut.DVALID = 1'($urandom);
      dut.state = 6'($urandom);
      edge_after();
      check($countones(schedule) == 1, $sformatf("power-up trial %0d: schedule %b one edge on", trial, schedule));
      edge_after();
      check(dut.count <= N_BIAS + 3, $sformatf("power-up trial %0d: count %0d out of range", trial, dut.count));
      repeat (DVALID_EDGE) edge_after();
      check(RST_INT === 1'b0 && DVALID === 1'b1, $sformatf("power-up trial %0d: not settled", trial));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $display("FAIL: time-out");
    $fatal(1);
  end

endmodule
