// Self-checking testbench of the tiadp10 power-down and wake-up sequencer.
`timescale 1ns / 1ps

module tb_seq;

  parameter  int  WAKE_CYCLES  = 1;
  parameter  int  DRAIN_CYCLES = 2;
  localparam time PERIOD       = 10ns;
  localparam time LAUNCH       = 2ns;  // inputs change and outputs are checked this long after an edge
  localparam int  EDGE_LIMIT   = 20;

  logic clk       = 1'b0;
  logic rst_n;  // unknown until the first statement, so reset sees a falling edge
  logic sleep_req = 1'b0;
  wire  ready;
  wire  retain;

  int passed       = 0;
  int failed       = 0;
  int unknowns     = 0;
  int order_errors = 0;
  int gated_edges  = 0;
  int retain_rises = 0;

  always #(PERIOD / 2) clk = ~clk;

  // DEVICE UNDER TEST
`ifdef NETLIST
  tiadp10_seq dut (
`else
  tiadp10_seq #(
    .WAKE_CYCLES  (WAKE_CYCLES),
    .DRAIN_CYCLES (DRAIN_CYCLES)
  ) dut (
`endif
    .clk       (clk),
    .rst_n     (rst_n),
    .sleep_req (sleep_req),
    .ready     (ready),
    .retain    (retain)
  );

  // MONITORS
  always @(posedge dut.gated_clk) gated_edges++;
  always @(posedge retain) retain_rises++;

  // retain may only move while ready is low, and ready only while retain is low
  always @(retain) if (rst_n === 1'b1 && ready !== 1'b0) order_errors++;
  always @(ready) if (rst_n === 1'b1 && retain !== 1'b0) order_errors++;

  // HELPERS
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s (ready %b, retain %b)", $time, what, ready, retain);
    end
  endtask

  task automatic cycle(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #LAUNCH;
      // Icarus gets $isunknown of a concatenation wrong, so test each bit
      if ($isunknown(ready) || $isunknown(retain)) unknowns++;
    end
  endtask

  task automatic edges_until_ready(input logic value, output int edges);
    edges = 0;
    do begin
      cycle();
      edges++;
    end while (ready !== value && edges < EDGE_LIMIT);
  endtask

  task automatic edges_until_retain(input logic value, output int edges);
    edges = 0;
    do begin
      cycle();
      edges++;
    end while (retain !== value && edges < EDGE_LIMIT);
  endtask

  task automatic expect_edges(input int edges, input int expected, input string what);
    check(edges == expected, $sformatf("%s after %0d edges, expected %0d", what, edges, expected));
  endtask

  // WATCHDOG
  initial begin
    #(PERIOD * 1000);
    $display("FAIL: sequence did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(0);
  end

  // SEQUENCE
  initial begin
    int edges;
    int rises;

    // Reset
    rst_n = 1'b0;
    #LAUNCH;
    check(ready === 1'b0 && retain === 1'b0, "reset drives ready and retain low before any edge");
    cycle(3);
    check(ready === 1'b0 && retain === 1'b0, "ready and retain stay low while rst_n is low");

    // Reset to ACTIVE
    rst_n = 1'b1;
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "first edge after reset release enters WAKE");
    edges_until_ready(1'b1, edges);
    expect_edges(edges + 1, 1 + WAKE_CYCLES, "ready rises after reset release");
    check(retain === 1'b0, "header stays on in ACTIVE");

    gated_edges = 0;
    cycle(4);
    check(gated_edges == 4, "gated clock runs in ACTIVE");

    // ACTIVE to RETAIN
    sleep_req = 1'b1;
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "first edge after sleep_req enters DRAIN");
    edges_until_retain(1'b1, edges);
    expect_edges(edges, DRAIN_CYCLES, "retain rises after ready falls");
    check(ready === 1'b0, "ready stays low in RETAIN");

    // Clock gate in RETAIN
    gated_edges = 0;
    cycle(10);
    check(gated_edges == 0, $sformatf("gated clock stopped in RETAIN, %0d edges seen", gated_edges));
    check(retain === 1'b1 && ready === 1'b0, "RETAIN holds while sleep_req is high");

    // Wake from RETAIN
    sleep_req   = 1'b0;
    gated_edges = 0;
    edges_until_retain(1'b0, edges);
    expect_edges(edges, 1, "retain falls after the wake request");
    check(gated_edges == 1, "gate passes the first edge after the wake request");
    edges_until_ready(1'b1, edges);
    expect_edges(edges, WAKE_CYCLES, "ready rises after retain falls");

    // Wake request in the first DRAIN cycle
    rises     = retain_rises;
    sleep_req = 1'b1;
    cycle();
    check(ready === 1'b0, "DRAIN entered");
    sleep_req = 1'b0;
    edges_until_ready(1'b1, edges);
    expect_edges(edges, 1, "wake in the first DRAIN cycle returns to ACTIVE");
    check(retain_rises == rises, "wake in the first DRAIN cycle keeps the header on");

    // Wake request in the last DRAIN cycle
    sleep_req = 1'b1;
    cycle(DRAIN_CYCLES);
    check(ready === 1'b0 && retain === 1'b0, "last DRAIN cycle reached");
    sleep_req = 1'b0;
    edges_until_ready(1'b1, edges);
    expect_edges(edges, 1, "wake in the last DRAIN cycle returns to ACTIVE");
    check(retain_rises == rises, "wake in the last DRAIN cycle keeps the header on");

    // Sleep request during WAKE
    sleep_req = 1'b1;
    edges_until_retain(1'b1, edges);
    expect_edges(edges, 1 + DRAIN_CYCLES, "retain rises after sleep_req");
    sleep_req = 1'b0;
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "WAKE entered");
    sleep_req = 1'b1;
    edges_until_ready(1'b1, edges);
    expect_edges(edges + 1, 1 + WAKE_CYCLES, "WAKE completes although sleep_req is high");
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "ACTIVE leaves for DRAIN at the next edge");
    edges_until_retain(1'b1, edges);
    expect_edges(edges, DRAIN_CYCLES, "retain rises again");

    // Reset in RETAIN
    #(PERIOD / 4);
    rst_n = 1'b0;
    #LAUNCH;
    check(ready === 1'b0 && retain === 1'b0, "reset turns the header on at once");
    cycle(2);
    sleep_req = 1'b0;
    rst_n     = 1'b1;
    edges_until_ready(1'b1, edges);
    expect_edges(edges, 1 + WAKE_CYCLES, "ready rises after the second reset");

    // Summary
    check(unknowns == 0, $sformatf("%0d unknown output samples", unknowns));
    check(order_errors == 0, $sformatf("%0d changes of ready and retain out of order", order_errors));
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  end

endmodule
