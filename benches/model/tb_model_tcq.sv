// The model bench's Icarus run: one read clock-to-Q of the timed model, with the terms that
// scripts/model_bench.tcl measured in the block runs passed as parameters, or with the model's
// own defaults under MODEL_DEFAULTS. The read is the reference read of the extracted array:
// word 31 and then word 30 on port A, each bit moving.
`timescale 1ns / 1ps

module tb_model_tcq;

  parameter real T_CLK_NS       = 0.5;
  parameter real T_SAE_NS       = 1.5;
  parameter real T_SENSE_NS     = 0.2;
  parameter real T_OUT_NS       = 0.4;
  parameter real T_WL_NS        = 0.8;
  parameter real T_WL_OFF_NS    = 2.5;
  parameter real T_IDLE_NS      = 3.5;
  parameter real T_FLIP_NS      = 0.3;
  parameter real C_BL_FF        = 45.0;
  parameter real I_CELL_UA      = 40.0;
  parameter real V_SPLIT_MIN_MV = 104.0;

  logic       clk = 1'b0, clka = 1'b0, clkb = 1'b0;
  logic       rst_n = 1'b0, sleep_req = 1'b0;
  logic       ena = 1'b0, wea = 1'b0, enb = 1'b0, web = 1'b0;
  logic [4:0] addra = '0, addrb = '0;
  logic [7:0] dina = '0, dinb = '0;
  wire  [7:0] douta, doutb;
  wire        ready;
  realtime    edge_time, settled_time;

`ifdef MODEL_DEFAULTS
  tiadp10 dut (.*);
`else
  tiadp10 #(
    .T_CLK_NS       (T_CLK_NS),
    .T_SAE_NS       (T_SAE_NS),
    .T_SENSE_NS     (T_SENSE_NS),
    .T_OUT_NS       (T_OUT_NS),
    .T_WL_NS        (T_WL_NS),
    .T_WL_OFF_NS    (T_WL_OFF_NS),
    .T_IDLE_NS      (T_IDLE_NS),
    .T_FLIP_NS      (T_FLIP_NS),
    .C_BL_FF        (C_BL_FF),
    .I_CELL_UA      (I_CELL_UA),
    .V_SPLIT_MIN_MV (V_SPLIT_MIN_MV)
  ) dut (.*);
`endif

  always #5 clk = ~clk;

  task automatic port_a(input logic we, input logic [4:0] address, input logic [7:0] data);
    ena = 1'b1; wea = we; addra = address; dina = data;
    #8 clka = 1'b1;
    #3 clka = 1'b0;
    #9;
  endtask

  initial begin
    #22 rst_n = 1'b1;
    wait (ready === 1'b1);
    #20;
    port_a(1'b0, 5'd0, 8'h00);  // ready copy of port A set
    port_a(1'b1, 5'd30, 8'ha5);
    port_a(1'b1, 5'd31, 8'h5a);
    port_a(1'b0, 5'd31, 8'h00);
    if (douta !== 8'h5a) begin
      $fatal(1, "word 31 read back as %h", douta);
    end
    fork
      port_a(1'b0, 5'd30, 8'h00);
      begin
        @(posedge clka) edge_time = $realtime;
        wait (douta === 8'ha5) settled_time = $realtime;
      end
    join
    $display("tcq_ns = %.4f", settled_time - edge_time);
    $finish(0);
  end

  initial begin
    #2000 $fatal(1, "the read never settled");
  end

endmodule
