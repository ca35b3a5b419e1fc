`timescale 1ns / 1ps

module tb_model_seq;

  localparam time     PERIOD       = 10ns;
  localparam time     LAUNCH       = 2ns;   // sequencer inputs change and outputs are checked this long after a clk edge
  localparam realtime OFFSET_A     = 3.0;   // port clock edges after the clk edge
  localparam realtime OFFSET_B     = 6.5;
  localparam realtime SETTLE       = 4.0;   // dout is read this long after the port edge
  localparam int      WAKE_CYCLES  = 1;
  localparam int      DRAIN_CYCLES = 2;
  localparam int      EDGE_LIMIT   = 20;
  localparam int      PORT_A       = 0;
  localparam int      PORT_B       = 1;

  logic       clk = 1'b0;
  logic       clka = 1'b0;
  logic       clkb = 1'b0;
  logic       rst_n;  // unknown until the sequence starts
  logic       sleep_req = 1'b0;
  logic       ena = 1'b0, enb = 1'b0;
  logic       wea = 1'b0, web = 1'b0;
  logic [4:0] addra = '0, addrb = '0;
  logic [7:0] dina = '0, dinb = '0;
  wire  [7:0] douta, doutb;
  wire        ready;

  logic [7:0] pattern [32];

  int passed       = 0;
  int failed       = 0;
  int refusals     = 0;
  int unknowns     = 0;
  int retain_rises = 0;

  // CLOCKS
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(OFFSET_A);
    forever #(PERIOD / 2) clka = ~clka;
  end

  initial begin
    #(OFFSET_B);
    forever #(PERIOD / 2) clkb = ~clkb;
  end

  // DEVICE UNDER TEST
  tiadp10 dut (
    .clka      (clka),
    .clkb      (clkb),
    .ena       (ena),
    .enb       (enb),
    .wea       (wea),
    .web       (web),
    .addra     (addra),
    .addrb     (addrb),
    .dina      (dina),
    .dinb      (dinb),
    .douta     (douta),
    .doutb     (doutb),
    .clk       (clk),
    .rst_n     (rst_n),
    .sleep_req (sleep_req),
    .ready     (ready)
  );

  wire retain = dut.retain;

  // MONITORS
  always @(posedge retain) retain_rises++;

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
      if (rst_n === 1'b1 && ($isunknown(ready) || $isunknown(retain))) unknowns++;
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

  // One access on one port at that port's next rising edge. Inputs are driven while the port
  // clock is low and en falls 1 ns after the edge. The outputs are taken SETTLE after the edge.
  task automatic port_cycle(input int port, input logic enable, input logic write,
                            input logic [4:0] word, input logic [7:0] data,
                            output logic [7:0] dout_before, output logic [7:0] dout_after,
                            output int errors_added, output logic retain_at_edge);
    int errors_at_start;
    if (port == PORT_A) begin
      if (clka) @(negedge clka);
      {ena, wea, addra, dina} = {enable, write, word, data};
      dout_before = douta;
      errors_at_start = dut.protocol_errors;
      @(posedge clka);
      retain_at_edge = retain;
      #1 ena = 1'b0;
      #(SETTLE - 1);
      dout_after = douta;
    end else begin
      if (clkb) @(negedge clkb);
      {enb, web, addrb, dinb} = {enable, write, word, data};
      dout_before = doutb;
      errors_at_start = dut.protocol_errors;
      @(posedge clkb);
      retain_at_edge = retain;
      #1 enb = 1'b0;
      #(SETTLE - 1);
      dout_after = doutb;
    end
    errors_added = dut.protocol_errors - errors_at_start;
  endtask

  function automatic string port_name(input int port);
    return port == PORT_A ? "A" : "B";
  endfunction

  task automatic idle_edge(input int port);
    logic [7:0] old_dout, new_dout;
    int         added;
    logic       in_retain;
    port_cycle(port, 1'b0, 1'b0, '0, '0, old_dout, new_dout, added, in_retain);
  endtask

  task automatic write_word(input int port, input logic [4:0] word, input logic [7:0] data);
    logic [7:0] old_dout, new_dout;
    int         added;
    logic       in_retain;
    port_cycle(port, 1'b1, 1'b1, word, data, old_dout, new_dout, added, in_retain);
    check(added == 0 && new_dout === old_dout,
          $sformatf("port %s write of word %0d taken, dout held", port_name(port), word));
  endtask

  task automatic expect_word(input int port, input logic [4:0] word, input logic [7:0] expected,
                             input string what);
    logic [7:0] old_dout, new_dout;
    int         added;
    logic       in_retain;
    port_cycle(port, 1'b1, 1'b0, word, 'x, old_dout, new_dout, added, in_retain);
    check(added == 0 && new_dout === expected,
          $sformatf("%s: port %s reads word %0d as %h, expected %h", what, port_name(port), word, new_dout, expected));
  endtask

  // an access that must be refused, leaving dout as it was and counting one protocol error
  task automatic expect_refused(input int port, input logic write, input logic [4:0] word,
                                input logic in_retention, input string what);
    logic [7:0] old_dout, new_dout;
    int         added;
    logic       in_retain;
    port_cycle(port, 1'b1, write, word, ~pattern[word], old_dout, new_dout, added, in_retain);
    refusals++;
    check(in_retain === in_retention,
          $sformatf("%s: port %s edge with retain %b, expected %b", what, port_name(port), in_retain, in_retention));
    check(added == 1, $sformatf("%s: port %s access counted %0d protocol errors", what, port_name(port), added));
    check(new_dout === old_dout, $sformatf("%s: port %s dout moved from %h to %h", what, port_name(port), old_dout, new_dout));
  endtask

  task automatic expect_all(input string what);
    for (int word = 0; word < 32; word++)
      expect_word(word % 2 == 0 ? PORT_B : PORT_A, word, pattern[word], what);
  endtask

  // WATCHDOG
  initial begin
    #(PERIOD * 5000);
    $display("FAIL: the sequence did not finish");
    $fatal(1);
  end

  // SEQUENCE
  initial begin
    int edges;
    int rises;

    for (int word = 0; word < 32; word++) pattern[word] = 8'(word * 37 + 11) ^ 8'h5a;

    // Reset
    rst_n = 1'b0;
    #LAUNCH;
    check(ready === 1'b0 && retain === 1'b0, "reset drives ready and retain low before any edge");
    expect_refused(PORT_A, 1'b1, 5'd3, 1'b0, "write during reset");
    expect_refused(PORT_B, 1'b0, 5'd3, 1'b0, "read during reset");
    cycle(3);
    check(ready === 1'b0 && retain === 1'b0, "ready and retain stay low while rst_n is low");

    // Reset release
    rst_n = 1'b1;
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "first edge after reset release enters WAKE");
    edges_until_ready(1'b1, edges);
    expect_edges(edges + 1, 1 + WAKE_CYCLES, "ready rises after reset release");
    check(retain === 1'b0, "header stays on in ACTIVE");

    // Port A's next edge samples ready for the edge after it
    expect_refused(PORT_A, 1'b0, 5'd0, 1'b0, "read at the first port edge after ready rises");
    expect_word(PORT_A, 5'd0, 8'bx, "never-written word after power-up");
    expect_word(PORT_B, 5'd31, 8'bx, "never-written word after power-up");

    // Fill and read back
    fork
      for (int word = 0; word < 32; word += 2) write_word(PORT_A, word, pattern[word]);
      for (int word = 1; word < 32; word += 2) write_word(PORT_B, word, pattern[word]);
    join
    expect_all("after the fill");
    check(dut.protocol_errors == refusals,
          $sformatf("%0d protocol errors before sleep, expected %0d", dut.protocol_errors, refusals));

    // Sleep entry, accesses while ready is low
    // The first edge of each port after ready falls still takes an access, and the ones after
    // it are refused, in DRAIN and with the clock blocked in RETAIN.
    cycle();
    rises     = retain_rises;
    sleep_req = 1'b1;
    cycle();
    check(ready === 1'b0 && retain === 1'b0, "first edge after sleep_req enters DRAIN");
    fork
      begin
        edges_until_retain(1'b1, edges);
        expect_edges(edges, DRAIN_CYCLES, "header off after ready falls");
      end
      begin
        expect_word(PORT_B, 5'd7, pattern[7], "read at the first port edge after ready falls");
        expect_refused(PORT_B, 1'b1, 5'd9, 1'b0, "write in DRAIN");
        expect_refused(PORT_A, 1'b1, 5'd3, 1'b1, "write in RETAIN");
        expect_refused(PORT_B, 1'b0, 5'd4, 1'b1, "read in RETAIN");
      end
    join
    check(retain_rises == rises + 1, "header turns off once");
    check(dut.ready_copy[PORT_A] === 1'b0 && dut.ready_copy[PORT_B] === 1'b0,
          "both ports hold their ready copy low in RETAIN");
    cycle(10);
    check(retain === 1'b1 && ready === 1'b0, "RETAIN holds while sleep_req is high");

    // Wake from RETAIN
    sleep_req = 1'b0;
    edges_until_retain(1'b0, edges);
    expect_edges(edges, 1, "header on after the wake request");
    check(ready === 1'b0, "WAKE entered");
    edges_until_ready(1'b1, edges);
    expect_edges(edges, WAKE_CYCLES, "ready rises after the header turns on");
    expect_refused(PORT_A, 1'b0, 5'd3, 1'b0, "read at the first port edge after wake");
    expect_word(PORT_A, 5'd3, pattern[3], "first read after wake");
    expect_all("after retention");

    // Wake request in each DRAIN cycle
    // In the last one port A sees ready low for two edges although ready is high again at
    // the second, because its copy was taken at the edge before.
    cycle();
    for (int drain = 1; drain <= DRAIN_CYCLES; drain++) begin
      rises     = retain_rises;
      sleep_req = 1'b1;
      cycle();
      check(ready === 1'b0 && retain === 1'b0, $sformatf("DRAIN cycle %0d entered", drain));
      fork
        begin
          cycle(drain - 1);
          sleep_req = 1'b0;
          edges_until_ready(1'b1, edges);
          expect_edges(edges, 1, $sformatf("wake request in DRAIN cycle %0d returns to ACTIVE", drain));
        end
        if (drain == DRAIN_CYCLES) begin
          idle_edge(PORT_A);
          expect_refused(PORT_A, 1'b1, 5'd12, 1'b0, "write in the last DRAIN cycle");
          expect_refused(PORT_A, 1'b1, 5'd12, 1'b0, "write at the edge after ready rises again");
        end
      join
      check(retain_rises == rises && retain === 1'b0,
            $sformatf("wake request in DRAIN cycle %0d keeps the header on", drain));
      cycle(2);
    end
    expect_word(PORT_B, 5'd12, pattern[12], "word kept after refused writes");
    expect_word(PORT_A, 5'd9, pattern[9], "word kept after refused writes");

    // Summary
    check(dut.protocol_errors == refusals,
          $sformatf("%0d protocol errors in all, expected %0d", dut.protocol_errors, refusals));
    check(dut.collisions == 0, $sformatf("%0d collisions, expected none", dut.collisions));
    check(dut.ignored_edges == 0, $sformatf("%0d edges ignored by the lockout, expected none", dut.ignored_edges));
    check(unknowns == 0, $sformatf("%0d unknown samples of ready or retain after reset", unknowns));
    $display("checks run: %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

endmodule
