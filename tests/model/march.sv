`timescale 1ns / 1ps

module march;

  localparam time     PERIOD     = 10ns;
  localparam realtime OFFSET_A   = 3.0;  // port clock edges after the clk edge
  localparam realtime OFFSET_B   = 3.3;  // 0.3 ns behind port A, so both word lines are high together
  localparam realtime SETTLE     = 4.0;  // dout is read this long after the port edge
  localparam int      PORT_A     = 0;
  localparam int      PORT_B     = 1;
  localparam int      SHOWN      = 20;   // failed reads printed in full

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

  logic [7:0] backgrounds [4] = '{8'h00, 8'h55, 8'h33, 8'h0f};

  int reads       = 0;
  int read_errors = 0;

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

  // ACCESSES
  // Inputs are driven while the port clock is low, en falls 1 ns after the edge, and dout is
  // taken SETTLE after the edge.
  task automatic access(input int port, input logic enable, input logic write,
                        input logic [4:0] word, input logic [7:0] data, output logic [7:0] dout);
    if (port == PORT_A) begin
      if (clka) @(negedge clka);
      {ena, wea, addra, dina} = {enable, write, word, data};
      @(posedge clka);
      #1 ena = 1'b0;
      #(SETTLE - 1);
      dout = douta;
    end else begin
      if (clkb) @(negedge clkb);
      {enb, web, addrb, dinb} = {enable, write, word, data};
      @(posedge clkb);
      #1 enb = 1'b0;
      #(SETTLE - 1);
      dout = doutb;
    end
  endtask

  task automatic read_check(input int port, input logic [4:0] word, input logic [7:0] expected,
                            input string pass);
    logic [7:0] dout;
    access(port, 1'b1, 1'b0, word, 'x, dout);
    reads++;
    if (dout !== expected) begin
      read_errors++;
      if (read_errors <= SHOWN)
        $display("FAIL at %0t: %s, port %s read word %0d as %h, expected %h",
                 $time, pass, port == PORT_A ? "A" : "B", word, dout, expected);
    end
  endtask

  // MARCH ELEMENT
  // Visits every stride-th word from first, up or down, reading on one port and writing on
  // the same or the other one.
  task automatic element(input int reader, input int writer, input int first, input int stride,
                         input bit up, input bit read, input logic [7:0] expected,
                         input bit write, input logic [7:0] data, input string pass);
    int         count = (32 - first + stride - 1) / stride;
    logic [7:0] dout;
    for (int step = 0; step < count; step++) begin
      int word;
      word = first + stride * (up ? step : count - 1 - step);
      if (read) read_check(reader, word, expected, pass);
      if (write) access(writer, 1'b1, 1'b1, word, data, dout);
    end
  endtask

  // MARCH C-
  // any (w0), up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0), any (r0)
  task automatic march_c(input int reader, input int writer, input int first, input int stride,
                         input logic [7:0] background, input string pass);
    logic [7:0] zero = background;
    logic [7:0] one  = ~background;
    element(reader, writer, first, stride, 1'b1, 1'b0, 'x,   1'b1, zero, pass);
    element(reader, writer, first, stride, 1'b1, 1'b1, zero, 1'b1, one,  pass);
    element(reader, writer, first, stride, 1'b1, 1'b1, one,  1'b1, zero, pass);
    element(reader, writer, first, stride, 1'b0, 1'b1, zero, 1'b1, one,  pass);
    element(reader, writer, first, stride, 1'b0, 1'b1, one,  1'b1, zero, pass);
    element(reader, writer, first, stride, 1'b1, 1'b1, zero, 1'b0, 'x,   pass);
  endtask

  // WATCHDOG
  initial begin
    #(PERIOD * 100000);
    $display("FAIL: the march did not finish");
    $fatal(1);
  end

  // SEQUENCE
  initial begin
    logic [7:0] dout;
    int         errors;

    // Reset, then one idle edge on each port to take ready
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    wait (ready === 1'b1);
    access(PORT_A, 1'b0, 1'b0, '0, '0, dout);
    access(PORT_B, 1'b0, 1'b0, '0, '0, dout);

    // Passes
    // Each port alone over all words, both ports at once on the two words of every row with
    // their word lines overlapping, and port A writing what port B reads
    foreach (backgrounds[index]) begin
      logic [7:0] background;
      background = backgrounds[index];
      march_c(PORT_A, PORT_A, 0, 1, background, $sformatf("port A, background %h", background));
      march_c(PORT_B, PORT_B, 0, 1, background, $sformatf("port B, background %h", background));
      fork
        march_c(PORT_A, PORT_A, 0, 2, background, $sformatf("both ports, A on even words, background %h", background));
        march_c(PORT_B, PORT_B, 1, 2, background, $sformatf("both ports, B on odd words, background %h", background));
      join
      march_c(PORT_B, PORT_A, 0, 1, background, $sformatf("A writes, B reads, background %h", background));
    end

    // Summary
    errors = read_errors + dut.protocol_errors + dut.collisions + dut.ignored_edges;
    $display("passes: 4 backgrounds of 4 March C- passes");
    $display("reads checked: %0d", reads);
    $display("read errors: %0d", read_errors);
    $display("collisions seen: %0d", dut.collisions);
    $display("protocol errors: %0d", dut.protocol_errors);
    $display("edges ignored by the lockout: %0d", dut.ignored_edges);
    $display("errors = %0d", errors);
    $finish(0);
  end

endmodule
