// Conversion sequencer and decision counter of the delay sensor.
`timescale 1ns/1ps

module control #(
  parameter int WARMUP = 128  // clk_ctrl cycles from en to the first accepted start
) (
  input  logic       clk_ctrl,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic [6:0] trim,
  input  logic [1:0] dpair,
  output logic       wake,
  output logic       eq,
  output logic       win,
  output logic [6:0] code,
  output logic       valid
);

  // The step counter times the warm-up while idle and the window while busy.
  localparam int STEP_BITS = (WARMUP > 128) ? $clog2(WARMUP) : 7;
  localparam int LAST_STEP = 127;  // step before the last counted edge
  localparam int WINDOW_STEPS = 125;

  logic [STEP_BITS-1:0] step;
  logic                 busy;      // conversion running
  logic                 warm;      // warm-up done
  logic                 spent;     // start not yet seen low since the last conversion began
  logic                 window;
  logic                 ready;
  logic [8:0]           count;     // count + 64

  // CONTROL
  logic go, done, warm_done;

  assign go        = start & warm & ~spent & ~busy;
  assign done      = busy & (step == STEP_BITS'(LAST_STEP));
  assign warm_done = (step == STEP_BITS'(WARMUP - 1));

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n)
      {step, busy, warm, spent, window, ready} <= '0;
    else if (!en)
      {step, busy, warm, spent, window, ready} <= '0;
    else begin
      if (go)
        step <= '0;
      else if (busy || !warm)
        step <= step + 1'b1;

      if (!warm && warm_done)
        warm <= 1'b1;

      busy   <= go | (busy & ~done);
      spent  <= go | (spent & start);
      window <= busy & (step < STEP_BITS'(WINDOW_STEPS));
      ready  <= done | (ready & ~go);
    end
  end

  // DECISION COUNTER
  // The counter holds count + 64 in nine bits, so -64 .. 313 never wraps and
  // the clamp needs no sign bit. The pair is gated by busy and adds 0, 1 or 2.
  // Bit 0 takes the full-adder sum and the upper bits are incremented by its
  // carry through a prefix AND of the register bits, so dpair reaches the
  // register through one majority gate, one AND and one XOR ahead of the load
  // multiplexer.
  logic [1:0] counted;
  logic       carry;
  logic [7:0] ones_below;
  logic [8:0] sum;

  assign counted = dpair & {2{busy}};
  assign carry = (count[0] & counted[0]) | (count[0] & counted[1]) | (counted[0] & counted[1]);
  assign sum[0] = count[0] ^ counted[0] ^ counted[1];

  for (genvar i = 0; i < 8; i++) begin : g_increment
    if (i == 0) begin : g_first
      assign ones_below[i] = 1'b1;
    end else begin : g_rest
      assign ones_below[i] = &count[i:1];
    end
    assign sum[i+1] = count[i+1] ^ (carry & ones_below[i]);
  end

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n)
      count <= 9'd64;
    else if (go && en)
      count <= 9'd64 - {{2{trim[6]}}, trim};
    else if (en)
      count <= sum;
  end

  // OUTPUTS
  // Code reads 0 while a conversion runs to keep the pins and the retiming
  // flip-flops behind them quiet.
  logic negative, overflow;

  assign negative = (count[8:6] == 3'b000);
  assign overflow = count[8] | (count[7] & count[6]);

  assign code  = (busy | negative) ? 7'd0 : overflow ? 7'd127 : {count[7], count[5:0]};
  assign wake  = busy;
  assign eq    = ~busy;
  assign win   = window;
  assign valid = ready;

endmodule
