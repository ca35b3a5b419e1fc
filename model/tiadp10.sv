// Timed behavioural model of the tiadp10 dual-port SRAM macro, for simulation only.
`timescale 1ns / 1ps

module tiadp10 #(
  parameter real T_CLK_NS       = 0.784, // tt, from the model bench
  parameter real T_SAE_NS       = 1.434, // tt, from the model bench
  parameter real T_SENSE_NS     = 0.249, // tt, from the model bench
  parameter real T_OUT_NS       = 0.498, // tt, from the model bench
  parameter real T_WL_NS        = 1.086, // tt, from the model bench
  parameter real T_WL_OFF_NS    = 1.940, // tt, from the model bench
  parameter real T_IDLE_NS      = 3.376, // tt, from the model bench
  parameter real T_FLIP_NS      = 0.285, // tt, from the model bench
  parameter real C_BL_FF        = 57.5,  // tt, from the model bench
  parameter real I_CELL_UA      = 91.8,  // tt, from the model bench
  parameter real V_SPLIT_MIN_MV = 104.0,
  parameter real T_RAIL_NS      = 3.0    // ss, -40 C, from the wake record
) (
  input  logic       clka,
  input  logic       clkb,
  input  logic       ena,
  input  logic       enb,
  input  logic       wea,
  input  logic       web,
  input  logic [4:0] addra,
  input  logic [4:0] addrb,
  input  logic [7:0] dina,
  input  logic [7:0] dinb,
  output logic [7:0] douta,
  output logic [7:0] doutb,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep_req,
  output logic       ready
);

  // TIMING EQUATIONS
  localparam real T_CQ_NS    = T_CLK_NS + T_SAE_NS + T_SENSE_NS + T_OUT_NS;
  localparam real T_WRITE_NS = T_CLK_NS + T_WL_NS + T_FLIP_NS;
  localparam real V_SPLIT_MV = 1000.0 * I_CELL_UA * (T_SAE_NS - T_WL_NS) / C_BL_FF;  // uA * ns / fF = V

  localparam bit SPLIT_OK = V_SPLIT_MV >= V_SPLIT_MIN_MV;
  localparam bit FLIP_OK  = T_WL_NS + T_FLIP_NS <= T_WL_OFF_NS;  // cell flipped before the word line falls

  localparam bit PORT_A = 1'b0;
  localparam bit PORT_B = 1'b1;
  localparam int SLOTS  = 4;

  initial begin
    if (!SPLIT_OK)
      $warning("tiadp10: bit-line split at sae is %0.1f mV, below the %0.1f mV the sense amplifier needs, so every read returns X",
               V_SPLIT_MV, V_SPLIT_MIN_MV);
    if (!FLIP_OK)
      $warning("tiadp10: the word line falls %0.3f ns after it rises, before the cell flips (%0.3f ns), so every write leaves X",
               T_WL_OFF_NS - T_WL_NS, T_FLIP_NS);
  end

  // SEQUENCER
  logic retain;

  tiadp10_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .sleep_req (sleep_req),
    .ready     (ready),
    .retain    (retain)
  );

  // ARRAY RAIL
  // The header is on from power-up and again whenever retain falls. Reads whose word line
  // rises before vdda has recovered return X.
  realtime rail_ready_at;

  initial rail_ready_at = T_RAIL_NS;

  always @(negedge retain) rail_ready_at <= $realtime + T_RAIL_NS;

  // ARRAY AND OUTPUTS
  logic [7:0] memory [32];  // X until written
  logic [7:0] dout   [2];

  assign douta = dout[PORT_A];
  assign doutb = dout[PORT_B];

  int protocol_errors = 0;  // accesses while the port saw ready low
  int collisions      = 0;  // same word, overlapping word-line pulses
  int ignored_edges   = 0;  // enabled edges inside the lockout

  // PORT STATE
  logic       ready_copy [2];  // the port's ready flop, sampled at its own rising edge
  realtime    idle_at    [2];  // lockout reopens
  realtime    line_on    [2];  // word-line window of the port's last access
  realtime    line_off   [2];
  realtime    done_at    [2];  // dout of the port's last read
  bit         writes     [2];
  logic [4:0] address    [2];
  int         last_slot  [2];

  initial
    for (int port = 0; port < 2; port++) begin
      idle_at[port]   = 0.0;
      line_on[port]   = -2.0;
      line_off[port]  = -1.0;
      done_at[port]   = 0.0;
      last_slot[port] = 0;
    end

  // ready_sync in the circuit is reset by rst_n low or retain high. An rst_n that is low from
  // time 0 never falls, so the reset is also applied once after time 0 has settled.
  wire ready_reset_n = !retain && rst_n;

  always @(negedge ready_reset_n)
    for (int port = 0; port < 2; port++) ready_copy[port] <= ready_reset_n === 1'b0 ? 1'b0 : 1'bx;

  initial #0
    for (int port = 0; port < 2; port++) if (ready_reset_n === 1'b0) ready_copy[port] = 1'b0;

  // ACCESS RECORDS
  // Every taken access gets a slot whose process runs its timing. Icarus loses the arguments
  // of a task forked with join_none, so the processes are static, one for each slot. Four
  // slots leave room for a read that still drives dout after its port has taken more edges.
  bit         slot_start   [2][SLOTS];  // toggled to start the slot
  bit         slot_write   [2][SLOTS];
  bit         slot_spoiled [2][SLOTS];  // data undefined, X on dout or in the word
  logic [4:0] slot_address [2][SLOTS];
  logic [7:0] slot_data    [2][SLOTS];

  function automatic string port_name(input bit port);
    return port == PORT_A ? "A" : "B";
  endfunction

  // PORT EDGES
  always @(posedge clka) port_edge(PORT_A, ena, wea, addra, dina);
  always @(posedge clkb) port_edge(PORT_B, enb, web, addrb, dinb);

  task automatic port_edge(input bit port, input logic enable, input logic write,
                           input logic [4:0] word, input logic [7:0] data);
    realtime now       = $realtime;
    logic    was_ready = ready_copy[port];
    bit      unknown;
    int      slot;

    // clock blocked in RETAIN
    if (retain !== 1'b0) begin
      if (enable === 1'b1) begin
        protocol_errors++;
        $warning("tiadp10: port %s access at %0.3f ns with its clock blocked in retention, ignored",
                 port_name(port), now);
      end
      return;
    end

    // ready flop, taken for the next edge
    if (ready_reset_n === 1'b1) ready_copy[port] = ready;

    // take gate, en & ready_sync & idle
    if (enable === 1'b0) return;
    if (was_ready === 1'b0) begin
      if (enable === 1'b1) begin
        protocol_errors++;
        $warning("tiadp10: port %s access at %0.3f ns while ready is low, ignored", port_name(port), now);
      end
      return;
    end
    if (now < idle_at[port]) begin
      ignored_edges++;
      $warning("tiadp10: port %s edge at %0.3f ns inside the lockout of the access in flight, ignored",
               port_name(port), now);
      return;
    end

    unknown = enable !== 1'b1 || was_ready !== 1'b1 || write === 1'bx || write === 1'bz;
    if (unknown)
      $warning("tiadp10: port %s edge at %0.3f ns with en, ready or we unknown, data undefined",
               port_name(port), now);

    // taken
    slot = (last_slot[port] + 1) % SLOTS;
    last_slot[port] = slot;

    idle_at[port]  = now + T_CLK_NS + T_IDLE_NS;
    line_on[port]  = now + T_CLK_NS + T_WL_NS;
    line_off[port] = now + T_CLK_NS + T_WL_OFF_NS;
    writes[port]   = write !== 1'b0;
    address[port]  = word;

    slot_write[port][slot]   = writes[port];
    slot_address[port][slot] = word;
    slot_data[port][slot]    = unknown ? 8'bx : data;
    slot_spoiled[port][slot] = unknown;

    if (!writes[port]) begin
      done_at[port] = now + T_CQ_NS;
      if (line_on[port] < rail_ready_at) begin
        slot_spoiled[port][slot] = 1'b1;
        $warning("tiadp10: port %s read at %0.3f ns before vdda has recovered (%0.3f ns), data undefined",
                 port_name(port), now, rail_ready_at);
      end
    end

    check_collision(port);
    slot_start[port][slot] = !slot_start[port][slot];
  endtask

  // COLLISIONS
  task automatic check_collision(input bit port);
    bit    other      = !port;
    string word       = $sformatf("word %0d", address[port]);
    string this_port  = port_name(port);
    string other_port = port_name(other);

    if (line_on[port] > line_off[other] || line_on[other] > line_off[port]) return;
    if ((address[port] == address[other]) === 1'b0) return;
    collisions++;

    if (!writes[port] && !writes[other]) begin
      $warning("tiadp10: collision at %0.3f ns, both ports read %s, data valid", $realtime, word);
    end else if (writes[port] && writes[other]) begin
      slot_spoiled[port][last_slot[port]]   = 1'b1;
      slot_spoiled[other][last_slot[other]] = 1'b1;
      $warning("tiadp10: collision at %0.3f ns, both ports write %s, the word is undefined", $realtime, word);
    end else if (writes[port]) begin
      spoil_read(other);
      $warning("tiadp10: collision at %0.3f ns, port %s writes %s while port %s reads it, read data undefined",
               $realtime, this_port, word, other_port);
    end else begin
      spoil_read(port);
      $warning("tiadp10: collision at %0.3f ns, port %s writes %s while port %s reads it, read data undefined",
               $realtime, other_port, word, this_port);
    end
  endtask

  // a read whose dout has already moved is set to X at once
  task automatic spoil_read(input bit port);
    slot_spoiled[port][last_slot[port]] = 1'b1;
    if ($realtime >= done_at[port]) dout[port] = 8'bx;
  endtask

  // ACCESS TIMING
  for (genvar port = 0; port < 2; port++) begin : access_port
    for (genvar slot = 0; slot < SLOTS; slot++) begin : access_slot
      logic [7:0] value;

      always @(slot_start[port][slot])
        if (slot_write[port][slot]) begin
          #(T_WRITE_NS);
          value = slot_spoiled[port][slot] || !FLIP_OK ? 8'bx : slot_data[port][slot];
          if ($isunknown(slot_address[port][slot]))
            for (int word = 0; word < 32; word++) memory[word] = 8'bx;
          else
            memory[slot_address[port][slot]] = value;
        end else begin
          #(T_CLK_NS + T_SAE_NS);
          value = memory[slot_address[port][slot]];
          #(T_SENSE_NS + T_OUT_NS);
          dout[port] = slot_spoiled[port][slot] || !SPLIT_OK ? 8'bx : value;
        end
    end
  end

endmodule
