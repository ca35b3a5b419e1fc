`timescale 1ns / 1ps

module test_model;

  localparam int      PORT_A = 0;
  localparam int      PORT_B = 1;
  localparam realtime STEP   = 0.01;  // a check either side of an expected event
  localparam realtime TIE    = 0.002;

  // KNOWN ANSWERS
  // With these terms a read moves dout 1 + 2 + 0.5 + 0.25 = 3.75 ns after its edge, a write
  // lands 1 + 1.5 + 0.3 = 2.8 ns after its edge, the split is 20 uA * 0.5 ns / 50 fF = 200 mV,
  // two word lines overlap when their edges are at most 2.5 - 1.5 = 1.0 ns apart, and the
  // lockout reopens 1 + 3 = 4 ns after an edge.
  localparam real T_CQ     = 3.75;
  localparam real T_WRITE  = 2.8;
  localparam real SPLIT    = 200.0;
  localparam real OVERLAP  = 1.0;
  localparam real LOCKOUT  = 4.0;
  localparam real RAIL     = 60.0;  // slow rail, from power-up

  logic       clk = 1'b0;
  logic       clka = 1'b0, clkb = 1'b0;
  logic       rst_n;
  logic       sleep_req = 1'b0;
  logic       ena = 1'b0, enb = 1'b0;
  logic       wea = 1'b0, web = 1'b0;
  logic [4:0] addra = '0, addrb = '0;
  logic [7:0] dina = '0, dinb = '0;

  int passed = 0;
  int failed = 0;

  always #5 clk = ~clk;

  // MODELS UNDER TEST
  // All four see the same pins. low_current has half the cell current (100 mV split), slow_rail a
  // 60 ns rail recovery and short_pulse a word line that falls before the cell flips.
  `define MODEL_PINS \
      .clka (clka), .clkb (clkb), .ena (ena), .enb (enb), .wea (wea), .web (web), \
      .addra (addra), .addrb (addrb), .dina (dina), .dinb (dinb), \
      .clk (clk), .rst_n (rst_n), .sleep_req (sleep_req)

  `define MODEL_TERMS \
      .T_CLK_NS (1.0), .T_SAE_NS (2.0), .T_SENSE_NS (0.5), .T_OUT_NS (0.25), \
      .T_WL_NS (1.5), .T_IDLE_NS (3.0), .T_FLIP_NS (0.3), .C_BL_FF (50.0)

  wire [7:0] known_a, known_b, low_current_a, low_current_b, rail_a, rail_b, pulse_a, pulse_b;
  wire       known_ready, low_current_ready, rail_ready, pulse_ready;

  tiadp10 #(`MODEL_TERMS, .T_WL_OFF_NS (2.5), .I_CELL_UA (20.0), .T_RAIL_NS (3.0)) known (
    `MODEL_PINS, .douta (known_a), .doutb (known_b), .ready (known_ready));

  tiadp10 #(`MODEL_TERMS, .T_WL_OFF_NS (2.5), .I_CELL_UA (10.0), .T_RAIL_NS (3.0)) low_current (
    `MODEL_PINS, .douta (low_current_a), .doutb (low_current_b), .ready (low_current_ready));

  tiadp10 #(`MODEL_TERMS, .T_WL_OFF_NS (2.5), .I_CELL_UA (20.0), .T_RAIL_NS (RAIL)) slow_rail (
    `MODEL_PINS, .douta (rail_a), .doutb (rail_b), .ready (rail_ready));

  tiadp10 #(`MODEL_TERMS, .T_WL_OFF_NS (1.7), .I_CELL_UA (20.0), .T_RAIL_NS (3.0)) short_pulse (
    `MODEL_PINS, .douta (pulse_a), .doutb (pulse_b), .ready (pulse_ready));

  // HELPERS
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic wait_until(input realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // inputs 0.5 ns ahead of the edge, clock high for 0.5 ns, en low after it
  task automatic access_at(input int port, input realtime at, input logic write,
                           input logic [4:0] word, input logic [7:0] data);
    wait_until(at - 0.5);
    if (port == PORT_A) begin
      {ena, wea, addra, dina} = {1'b1, write, word, data};
      #0.5 clka = 1'b1;
      #0.5 {clka, ena} = 2'b00;
    end else begin
      {enb, web, addrb, dinb} = {1'b1, write, word, data};
      #0.5 clkb = 1'b1;
      #0.5 {clkb, enb} = 2'b00;
    end
  endtask

  task automatic idle_edge_at(input int port, input realtime at);
    wait_until(at);
    if (port == PORT_A) begin
      clka = 1'b1;
      #0.5 clka = 1'b0;
    end else begin
      clkb = 1'b1;
      #0.5 clkb = 1'b0;
    end
  endtask

  // SEQUENCE
  initial begin
    realtime start;
    int      baseline;

    rst_n = 1'b0;

    // Arithmetic of the equations
    check(known.T_CQ_NS > T_CQ - TIE && known.T_CQ_NS < T_CQ + TIE,
          $sformatf("T_CQ_NS is %0.4f ns, expected %0.2f", known.T_CQ_NS, T_CQ));
    check(known.T_WRITE_NS > T_WRITE - TIE && known.T_WRITE_NS < T_WRITE + TIE,
          $sformatf("T_WRITE_NS is %0.4f ns, expected %0.2f", known.T_WRITE_NS, T_WRITE));
    check(known.V_SPLIT_MV > SPLIT - TIE && known.V_SPLIT_MV < SPLIT + TIE,
          $sformatf("V_SPLIT_MV is %0.3f mV, expected %0.1f", known.V_SPLIT_MV, SPLIT));
    check(low_current.V_SPLIT_MV > SPLIT / 2 - TIE && low_current.V_SPLIT_MV < SPLIT / 2 + TIE,
          $sformatf("low_current V_SPLIT_MV is %0.3f mV, expected %0.1f", low_current.V_SPLIT_MV, SPLIT / 2));

    // Access during reset
    access_at(PORT_A, 2.0, 1'b1, 5'd4, 8'h11);
    check(known.protocol_errors == 1, "write during reset counted as a protocol error");

    // Reset release and ready copies
    wait_until(12.0);
    rst_n = 1'b1;
    wait_until(27.0);
    check(known_ready === 1'b1, "ready high after reset release");
    idle_edge_at(PORT_A, 27.0);
    idle_edge_at(PORT_B, 27.5);

    // Writes of words 4 and 5 in the same row
    fork
      access_at(PORT_A, 30.0, 1'b1, 5'd4, 8'h3c);
      access_at(PORT_B, 30.5, 1'b1, 5'd5, 8'ha5);
    join
    wait_until(36.0);
    check(known.memory[4] === 8'h3c && known.memory[5] === 8'ha5, "same row, other word, both writes land");
    check(known.collisions == 0, "same row, other word is no collision");
    check(short_pulse.memory[4] === 8'bx, "a word line that falls before the cell flips leaves the word X");

    // Rail recovery, word line at 59.9 ns (A) and 60.1 ns (B)
    fork
      access_at(PORT_A, RAIL - 2.6, 1'b0, 5'd4, 8'h00);
      access_at(PORT_B, RAIL - 2.4, 1'b0, 5'd5, 8'h00);
    join
    wait_until(RAIL - 2.4 + T_CQ + STEP);
    check(rail_a === 8'bx, $sformatf("read with its word line 0.1 ns before the rail recovers gives %h", rail_a));
    check(rail_b === 8'ha5, $sformatf("read with its word line 0.1 ns after the rail recovers gives %h", rail_b));
    check(known_a === 8'h3c && known_b === 8'ha5, "reads with the rail recovered");

    // Read clock-to-Q
    start = 70.0;
    access_at(PORT_A, start, 1'b0, 5'd5, 8'h00);
    wait_until(start + T_CQ - STEP);
    check(known_a === 8'h3c, $sformatf("dout holds its old value until %0.2f ns after the edge", T_CQ));
    wait_until(start + T_CQ + STEP);
    check(known_a === 8'ha5, $sformatf("dout moves %0.2f ns after the edge", T_CQ));
    check(low_current_a === 8'bx, "a split below V_SPLIT_MIN_MV reads X");

    // Write time
    start = 80.0;
    access_at(PORT_B, start, 1'b1, 5'd6, 8'h5a);
    wait_until(start + T_WRITE - STEP);
    check(known.memory[6] === 8'bx, $sformatf("word unchanged until %0.2f ns after the edge", T_WRITE));
    wait_until(start + T_WRITE + STEP);
    check(known.memory[6] === 8'h5a, $sformatf("word written %0.2f ns after the edge", T_WRITE));

    // Write then read of one word, overlapping
    baseline = known.collisions;
    start  = 90.0;
    fork
      access_at(PORT_A, start, 1'b1, 5'd9, 8'h81);
      access_at(PORT_B, start + OVERLAP - 0.05, 1'b0, 5'd9, 8'h00);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 1, "write then read 0.95 ns later is a collision");
    check(known_b === 8'bx, "the read of a collision returns X");
    check(known.memory[9] === 8'h81, "the write of a collision completes");

    // Write then read of one word, apart
    start = 100.0;
    fork
      access_at(PORT_A, start, 1'b1, 5'd9, 8'h42);
      access_at(PORT_B, start + OVERLAP + 0.05, 1'b0, 5'd9, 8'h00);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 1, "write then read 1.05 ns later is no collision");
    check(known_b === 8'h42, "a read 1.05 ns after a write returns the new data");

    // Read then write of one word, overlapping and apart
    start = 110.0;
    fork
      access_at(PORT_B, start, 1'b0, 5'd9, 8'h00);
      access_at(PORT_A, start + OVERLAP - 0.05, 1'b1, 5'd9, 8'h24);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 2, "read then write 0.95 ns later is a collision");
    check(known_b === 8'bx, "a read spoiled by a later write returns X");
    check(known.memory[9] === 8'h24, "the later write completes");

    start = 120.0;
    fork
      access_at(PORT_B, start, 1'b0, 5'd9, 8'h00);
      access_at(PORT_A, start + OVERLAP + 0.05, 1'b1, 5'd9, 8'h99);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 2, "read then write 1.05 ns later is no collision");
    check(known_b === 8'h24, "a read 1.05 ns ahead of a write returns the old data");
    check(known.memory[9] === 8'h99, "the write after a read completes");

    // Two writes and two reads of one word
    start = 130.0;
    fork
      access_at(PORT_A, start, 1'b1, 5'd10, 8'h0f);
      access_at(PORT_B, start + 0.5, 1'b1, 5'd10, 8'hf0);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 3, "two writes 0.5 ns apart are a collision");
    check(known.memory[10] === 8'bx, "two overlapping writes leave the word X");

    start = 140.0;
    fork
      access_at(PORT_A, start, 1'b0, 5'd6, 8'h00);
      access_at(PORT_B, start + 0.5, 1'b0, 5'd6, 8'h00);
    join
    wait_until(start + 8.0);
    check(known.collisions == baseline + 4, "two reads 0.5 ns apart are a collision");
    check(known_a === 8'h5a && known_b === 8'h5a, "two overlapping reads both return the data");

    // Lockout
    // Edges 3.95 and 4.05 ns after a taken read, both reading word 5
    start = 150.0;
    access_at(PORT_A, start, 1'b0, 5'd4, 8'h00);
    {ena, addra} = {1'b1, 5'd5};
    wait_until(start + LOCKOUT - 0.05);
    clka = 1'b1;
    #0.05 clka = 1'b0;
    wait_until(start + LOCKOUT + 0.05);
    clka = 1'b1;
    #0.05 {clka, ena} = 2'b00;
    wait_until(start + LOCKOUT - 0.05 + T_CQ + STEP);
    check(known.ignored_edges == 1, "an edge 3.95 ns after a taken one is ignored");
    check(known_a === 8'h3c, "the ignored edge leaves dout");
    wait_until(start + LOCKOUT + 0.05 + T_CQ + STEP);
    check(known_a === 8'ha5, "an edge 4.05 ns after a taken one reads");

    // Summary
    check(known.protocol_errors == 1, $sformatf("%0d protocol errors, expected 1", known.protocol_errors));
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
