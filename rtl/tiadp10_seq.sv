// Power-down and wake-up sequencer of the tiadp10 macro.
module tiadp10_seq #(
  parameter int WAKE_CYCLES  = 1,
  parameter int DRAIN_CYCLES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep_req,
  output logic ready,
  output logic retain
);

  // STATE ENCODING
  // One-hot with RESET as all zeros, so ready and retain are flip-flop
  // outputs and leaving reset changes a single bit.
  typedef enum logic [3:0] {
    RESET  = 4'b0000,
    WAKE   = 4'b0001,
    ACTIVE = 4'b0010,
    DRAIN  = 4'b0100,
    RETAIN = 4'b1000
  } state_t;

  localparam int LONGEST     = WAKE_CYCLES > DRAIN_CYCLES ? WAKE_CYCLES : DRAIN_CYCLES;
  localparam int COUNT_WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

  if (WAKE_CYCLES < 1 || DRAIN_CYCLES < 1) begin : check_cycles
    $error("WAKE_CYCLES and DRAIN_CYCLES must be at least 1");
  end

  localparam logic [COUNT_WIDTH-1:0] WAKE_LOAD  = COUNT_WIDTH'(WAKE_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] DRAIN_LOAD = COUNT_WIDTH'(DRAIN_CYCLES - 1);

  state_t                 state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;  // cycles left in WAKE or DRAIN
  logic                   gate;
  logic                   gated_clk;

  // CLOCK GATE
  // The gate reopens as soon as sleep_req falls, so the edge that leaves
  // RETAIN is the first one after the request.
  assign gate = !(retain && sleep_req);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (gate),
    .GCLK (gated_clk)
  );

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      RESET: begin
        state_next = WAKE;
        count_next = WAKE_LOAD;
      end
      WAKE:
        if (count == '0) state_next = ACTIVE;
        else count_next = count - 1'b1;
      ACTIVE:
        if (sleep_req) begin
          state_next = DRAIN;
          count_next = DRAIN_LOAD;
        end
      DRAIN:
        if (!sleep_req) state_next = ACTIVE;
        else if (count == '0) state_next = RETAIN;
        else count_next = count - 1'b1;
      RETAIN:
        if (!sleep_req) begin
          state_next = WAKE;
          count_next = WAKE_LOAD;
        end
      default: state_next = RESET;
    endcase
  end

  // STATE REGISTER
  // rst_n is released without a synchronizer. The count resets to its WAKE
  // load, so leaving RESET flips one bit, and a release inside the recovery
  // window can only move that flip by one cycle.
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      count <= WAKE_LOAD;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // OUTPUTS
  assign ready  = state[1];  // ACTIVE bit
  assign retain = state[3];  // RETAIN bit

endmodule
