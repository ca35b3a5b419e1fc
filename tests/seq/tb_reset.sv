// Reset test of the sequencer: ready and retain must be known from the moment rst_n is low,
// through power-up with sleep_req unknown, the release and the first cycles after it.
`timescale 1ns / 1ps

module tb_reset;

  localparam time PERIOD = 10ns;
  localparam realtime STEP = 0.1;  // ns: outputs are sampled this often, not only at clock edges

  logic clk = 1'b0;
  logic rst_n;
  logic sleep_req;
  wire  ready;
  wire  retain;
  int   unknowns = 0;
  int   samples  = 0;
  bit   checking = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  tiadp10_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .sleep_req (sleep_req),
    .ready     (ready),
    .retain    (retain)
  );

  // every output sample from 2 ns after rst_n falls, which covers the kit models' unit delays
  always begin
    #STEP;
    if (checking) begin
      samples++;
      // Icarus gets $isunknown of a concatenation wrong, so test each bit
      if ($isunknown(ready) || $isunknown(retain)) begin
        unknowns++;
        if (unknowns <= 10) $display("unknown output at %0.1f ns: ready %b, retain %b", $realtime, ready, retain);
      end
    end
  end

  initial begin
    // POWER-UP
    // rst_n is low while the supply ramps; sleep_req comes from logic that is in reset too
    rst_n     = 1'bx;
    sleep_req = 1'bx;
    #1ns rst_n = 1'b0;
    #2ns checking = 1'b1;
    #(PERIOD * 3);
    // RELEASE
    // between clock edges, with sleep_req known half a cycle before
    #(PERIOD / 2) sleep_req = 1'b0;
    #(PERIOD / 2 + 3ns) rst_n = 1'b1;
    #(PERIOD * 5);
    // SLEEP, AND RESET IN RETAIN
    sleep_req = 1'b1;
    #(PERIOD * 6);
    rst_n = 1'b0;
    #(PERIOD * 2);
    sleep_req = 1'b0;
    rst_n     = 1'b1;
    #(PERIOD * 4);
    if (ready !== 1'b1) begin
      $display("ready is %b after the second release", ready);
      unknowns++;
    end
    // a run that sampled nothing has checked nothing
    if (samples == 0) begin
      $display("no output sample was taken");
      unknowns++;
    end
    $display("%0d samples", samples);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
