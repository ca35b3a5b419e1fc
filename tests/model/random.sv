`timescale 1ns / 1ps

module random;

  localparam int      SEED   = 1213;
  localparam int      CYCLES = 10000;
  localparam realtime CYCLE  = 10.0;
  localparam realtime EDGE_A = 4.0;   // port A edge within the cycle, port B follows at a random phase
  localparam realtime HIGH   = 1.0;   // port clock pulse width
  localparam realtime CHECK  = 9.8;   // both douts are compared this far into the cycle
  localparam int      SHOWN  = 20;    // failed reads printed in full

  // port B phases against port A, in units of the word-line overlap window
  real phases [8] = '{-2.5, -0.8, -0.4, 0.0, 0.3, 0.7, 1.5, 2.5};

  logic       clk = 1'b0;
  logic       clka = 1'b0;
  logic       clkb = 1'b0;
  logic       rst_n;
  logic       sleep_req = 1'b0;
  logic       ena = 1'b0, enb = 1'b0;
  logic       wea = 1'b0, web = 1'b0;
  logic [4:0] addra = '0, addrb = '0;
  logic [7:0] dina = '0, dinb = '0;
  wire  [7:0] douta, doutb;
  wire        ready;

  logic [7:0] reference [32];  // X until written, and X after two overlapping writes

  int seed            = SEED;
  int reads           = 0;
  int read_errors     = 0;
  int hold_errors     = 0;
  int expected_writes = 0;  // same-word collisions by kind
  int expected_mixed  = 0;
  int expected_reads  = 0;
  int same_row        = 0;  // overlapping accesses to the two words of one row

  always #5 clk = ~clk;

  // MODEL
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

  real window;  // edges closer than this overlap

  // HELPERS
  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic wait_until(input realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic pulse_a(input realtime at);
    wait_until(at);
    clka = 1'b1;
    #(HIGH) clka = 1'b0;
  endtask

  task automatic pulse_b(input realtime at);
    wait_until(at);
    clkb = 1'b1;
    #(HIGH) clkb = 1'b0;
  endtask

  // one access against the reference, in time order
  task automatic apply(input logic write, input logic [4:0] word, input logic [7:0] data,
                       inout logic [7:0] held);
    if (write) reference[word] = data;
    else held = reference[word];
  endtask

  task automatic compare(input string port, input bit read, input logic [7:0] dout,
                         input logic [7:0] expected, input int cycle);
    if (read) reads++;
    if (dout === expected) return;
    if (read) read_errors++;
    else hold_errors++;
    if (read_errors + hold_errors <= SHOWN)
      $display("FAIL in cycle %0d: port %s dout %h, expected %h, %s", cycle, port, dout, expected,
               read ? "read" : "held");
  endtask

  // WATCHDOG
  initial begin
    #(CYCLE * (CYCLES + 100));
    $display("FAIL: the traffic did not finish");
    $fatal(1);
  end

  // SEQUENCE
  initial begin
    realtime    base;
    real        phase;
    logic [7:0] held_a;
    logic [7:0] held_b;
    logic [7:0] expected_a, expected_b;
    bit         read_a, read_b, overlap;
    int         mode, predicted, errors;

    // Port B's edges must stay outside its own lockout, and its read inside the cycle
    window = dut.T_WL_OFF_NS - dut.T_WL_NS;
    if (CYCLE - 2 * 2.5 * window < dut.T_CLK_NS + dut.T_IDLE_NS ||
        EDGE_A + 2.5 * window + dut.T_CQ_NS > CHECK) begin
      $display("FAIL: a word-line window of %0.3f ns does not fit the cycle of this bench", window);
      $fatal(1);
    end

    held_a = 'x;
    held_b = 'x;

    // Reset, then one idle edge on each port to take ready
    rst_n = 1'b0;
    #22 rst_n = 1'b1;
    wait (ready === 1'b1);
    base = CYCLE * $ceil($realtime / CYCLE);
    fork
      pulse_a(base + EDGE_A);
      pulse_b(base + EDGE_A);
    join
    base += CYCLE;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      // Traffic
      ena   = pick(10) != 0;
      wea   = pick(2);
      addra = pick(32);
      dina  = pick(256);
      enb   = pick(10) != 0;
      web   = pick(2);
      mode  = pick(10);
      if (mode < 3) addrb = addra;
      else if (mode < 6) addrb = addra ^ 5'd1;
      else addrb = pick(32);
      dinb  = pick(256);
      phase = phases[pick(8)] * window;

      // Reference
      read_a  = ena && !wea;
      read_b  = enb && !web;
      overlap = ena && enb && (phase < 0 ? -phase : phase) <= window;
      if (overlap && addra == addrb) begin
        if (wea && web) begin
          reference[addra] = 'x;
          expected_writes++;
        end else if (wea) begin
          reference[addra] = dina;
          held_b = 'x;
          expected_mixed++;
        end else if (web) begin
          reference[addrb] = dinb;
          held_a = 'x;
          expected_mixed++;
        end else begin
          held_a = reference[addra];
          held_b = reference[addrb];
          expected_reads++;
        end
      end else begin
        if (overlap && addra[4:1] == addrb[4:1]) same_row++;
        if (phase < 0) begin
          if (enb) apply(web, addrb, dinb, held_b);
          if (ena) apply(wea, addra, dina, held_a);
        end else begin
          if (ena) apply(wea, addra, dina, held_a);
          if (enb) apply(web, addrb, dinb, held_b);
        end
      end
      expected_a = held_a;
      expected_b = held_b;

      // Edges and check
      fork
        pulse_a(base + EDGE_A);
        pulse_b(base + EDGE_A + phase);
      join
      wait_until(base + CHECK);
      compare("A", read_a, douta, expected_a, cycle);
      compare("B", read_b, doutb, expected_b, cycle);

      // a wrong read is counted once, and dout is held to what it read
      held_a = douta;
      held_b = doutb;
      base += CYCLE;
    end

    // Summary
    predicted = expected_writes + expected_mixed + expected_reads;
    errors = read_errors + hold_errors + dut.protocol_errors + dut.ignored_edges
             + (dut.collisions > predicted ? dut.collisions - predicted : predicted - dut.collisions);
    $display("seed: %0d", SEED);
    $display("cycles: %0d", CYCLES);
    $display("reads checked: %0d", reads);
    $display("read errors: %0d", read_errors);
    $display("dout changes without a read: %0d", hold_errors);
    $display("collisions seen: %0d (expected %0d: %0d write and write, %0d write and read, %0d read and read)",
             dut.collisions, predicted, expected_writes, expected_mixed, expected_reads);
    $display("overlapping accesses to the other word of the same row: %0d", same_row);
    $display("protocol errors: %0d", dut.protocol_errors);
    $display("edges ignored by the lockout: %0d", dut.ignored_edges);
    $display("errors = %0d", errors);
    $finish(0);
  end

endmodule
