// Self-checking testbench for the conversion control.
`timescale 1ns/1ps

// REFERENCE MODEL
// Written per edge index after the start edge, independent of the RTL structure.
module control_model #(
  parameter int WARMUP = 128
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

  int phase;        // -1 idle, else edges since the start edge
  int warm_cycles;  // edges seen with en high
  bit armed;
  int total;

  always @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      phase = -1;
      warm_cycles = 0;
      armed = 1;
      total = 0;
      wake = 0;
      win = 0;
      valid = 0;
    end else if (!en) begin
      phase = -1;
      warm_cycles = 0;
      armed = 1;
      wake = 0;
      win = 0;
      valid = 0;
    end else if (phase >= 0) begin
      phase = phase + 1;
      total = total + dpair[0] + dpair[1];
      win = (phase >= 1) && (phase <= 125);
      if (!start)
        armed = 1;
      if (phase == 128) begin
        phase = -1;
        wake = 0;
        valid = 1;
      end
    end else begin
      if (start && armed && warm_cycles >= WARMUP) begin
        phase = 0;
        armed = 0;
        wake = 1;
        win = 0;
        valid = 0;
        total = -int'($signed(trim));
      end else if (!start) begin
        armed = 1;
      end
      if (warm_cycles < WARMUP)
        warm_cycles = warm_cycles + 1;
    end
  end

  assign eq = ~wake;
  assign code = (wake || total < 0) ? 7'd0 : (total > 127) ? 7'd127 : 7'(total);

endmodule


module control_tb;

  localparam int SHORT_WARMUP = 2;
  localparam int RANDOM_CASES = 400;

  logic       clk_ctrl = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic [6:0] trim = 7'd0;
  logic [1:0] dpair = 2'd0;

  always #1 clk_ctrl = ~clk_ctrl;  // 500 MHz

  // DEVICES AND MODELS
  // The short warm-up pair sees the same stimulus and is checked only against its model.
  logic       wake, eq, win, valid;
  logic [6:0] code;
  logic       m_wake, m_eq, m_win, m_valid;
  logic [6:0] m_code;
  logic       s_wake, s_eq, s_win, s_valid;
  logic [6:0] s_code;
  logic       sm_wake, sm_eq, sm_win, sm_valid;
  logic [6:0] sm_code;

  control dut (
    .clk_ctrl, .rst_n, .en, .start, .trim, .dpair,
    .wake, .eq, .win, .code, .valid
  );

  control_model model (
    .clk_ctrl, .rst_n, .en, .start, .trim, .dpair,
    .wake(m_wake), .eq(m_eq), .win(m_win), .code(m_code), .valid(m_valid)
  );

  control #(.WARMUP(SHORT_WARMUP)) dut_short (
    .clk_ctrl, .rst_n, .en, .start, .trim, .dpair,
    .wake(s_wake), .eq(s_eq), .win(s_win), .code(s_code), .valid(s_valid)
  );

  control_model #(.WARMUP(SHORT_WARMUP)) model_short (
    .clk_ctrl, .rst_n, .en, .start, .trim, .dpair,
    .wake(sm_wake), .eq(sm_eq), .win(sm_win), .code(sm_code), .valid(sm_valid)
  );

  // BOOKKEEPING
  int failures = 0;
  int unknown_outputs = 0;
  int edge_index = 0;
  int seed = 20240611;
  int printed = 0;
  bit checking = 0;

  always @(posedge clk_ctrl) edge_index <= edge_index + 1;

  task automatic fail(input string what);
    failures++;
    if (printed < 40) begin
      printed++;
      $display("FAIL at %0t (edge %0d): %s", $realtime, edge_index, what);
    end
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition)
      fail(what);
  endtask

  function automatic int clamp(input int value);
    return (value < 0) ? 0 : (value > 127) ? 127 : value;
  endfunction

  // LOCKSTEP COMPARISON
  // Outputs are compared half a clk_ctrl period after every edge, away from all input changes.
  always @(posedge clk_ctrl) begin
    #0.5;
    if (checking) begin
      if ({wake, eq, win, valid, code} !== {m_wake, m_eq, m_win, m_valid, m_code})
        fail($sformatf("main vs model: wake %b/%b eq %b/%b win %b/%b valid %b/%b code %0d/%0d",
                       wake, m_wake, eq, m_eq, win, m_win, valid, m_valid, code, m_code));
      if ({s_wake, s_eq, s_win, s_valid, s_code} !== {sm_wake, sm_eq, sm_win, sm_valid, sm_code})
        fail($sformatf("short vs model: wake %b/%b eq %b/%b win %b/%b valid %b/%b code %0d/%0d",
                       s_wake, sm_wake, s_eq, sm_eq, s_win, sm_win, s_valid, sm_valid,
                       s_code, sm_code));
    end
  end

  // STIMULUS HELPERS
  // Every helper changes inputs just after a falling edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk_ctrl);
  endtask

  function automatic logic [1:0] stream(input int mode, input int step);
    case (mode)
      0: return 2'b00;
      1: return 2'b11;
      2: return 2'($random(seed));
      3: return (step >= 3 && step <= 127) ? 2'($random(seed)) : 2'b00;  // as the steering block delivers
      4: return step[0] ? 2'b01 : 2'b10;
      default: return (step % 5 == 0) ? 2'b11 : 2'b00;
    endcase
  endfunction

  task automatic check_idle(input string where);
    expect_true(wake === 1'b0 && eq === 1'b1 && win === 1'b0, {where, ": not idle"});
  endtask

  task automatic warm_up();
    en = 1'b1;
    cycles(130);
  endtask

  // One conversion from idle, warm and armed. The edge after the start raise is
  // the start edge (k = 0), and every following edge is checked against its
  // expected outputs. Kind: 0 plain, 1 start dropped at abort_at and raised
  // again later, 2 reset at abort_at, 3 en dropped at abort_at.
  task automatic convert(input int trim_value, input int mode, input int kind, input int abort_at);
    int expected, valid_edge, win_cycles, wake_cycles, k, first_win;
    logic [6:0] final_code;
    bit aborted;
    expected = -trim_value;
    valid_edge = -1;
    first_win = -1;
    win_cycles = 0;
    wake_cycles = 0;
    aborted = 0;
    trim = 7'(trim_value);
    start = 1'b1;
    dpair = stream(mode, 0);
    for (k = 0; k <= 131; k++) begin
      @(negedge clk_ctrl);
      if (!aborted && k <= 128) begin
        if (wake) wake_cycles++;
        if (win) begin
          win_cycles++;
          if (first_win < 0) first_win = k;
        end
        if (valid === 1'b1 && valid_edge < 0) valid_edge = k;
        if (k == 128) final_code = code;
        if (k == 0) expect_true(wake === 1'b1 && eq === 1'b0 && win === 1'b0 && valid === 1'b0,
                                "start edge outputs");
        if (k >= 1 && k <= 127) expect_true(wake === 1'b1 && eq === 1'b0, "wake during conversion");
        if (k == 128 || (k > 128 && kind != 1)) check_idle("after conversion");
        // A start seen low and raised again begins the next conversion at the first idle edge.
        if (k == 129 && kind == 1)
          expect_true(wake === (abort_at + 21 <= 129), "restart after a start raised again");
      end
      if (kind >= 2 && k == abort_at) begin
        if (kind == 2) begin
          #0.3 rst_n = 1'b0;
          #0.2;
          check_idle("during reset");
          expect_true(valid === 1'b0, "valid during reset");
          #0.2 rst_n = 1'b1;
        end else begin
          en = 1'b0;
        end
        aborted = 1;
      end
      if (kind == 3 && aborted && k == abort_at + 1) begin
        check_idle("after en drop");
        expect_true(valid === 1'b0, "valid after en drop");
      end
      if (kind == 1 && k == abort_at) start = 1'b0;
      if (kind == 1 && k == abort_at + 20) start = 1'b1;
      dpair = stream(mode, k + 1);
      if (k + 1 <= 128) expected += dpair[0] + dpair[1];
    end
    if (!aborted) begin
      expect_true(valid_edge == 128, $sformatf("valid rose at edge %0d, expected 128", valid_edge));
      expect_true(first_win == 1, $sformatf("win rose at edge %0d, expected 1", first_win));
      expect_true(win_cycles == 125, $sformatf("win high for %0d cycles", win_cycles));
      expect_true(wake_cycles == 128, $sformatf("wake high for %0d cycles", wake_cycles));
      expect_true(final_code === 7'(clamp(expected)),
                  $sformatf("code %0d, expected %0d (trim %0d mode %0d)",
                            final_code, clamp(expected), trim_value, mode));
    end else begin
      expect_true(valid === 1'b0, "valid after abort");
    end
    start = 1'b0;
    dpair = 2'b00;
    if (kind == 3) begin
      cycles(3);
      expect_true(valid === 1'b0, "valid while en low");
      en = 1'b1;
    end
    // Let a conversion begun by a start raised mid-conversion run out.
    for (k = 0; k < 300 && (wake !== 1'b0 || s_wake !== 1'b0); k++)
      @(negedge clk_ctrl);
    if (kind >= 2)
      cycles(130);
    else
      cycles(2);
  endtask

  // SEQUENCE
  initial begin
    int k, rises, wake_rises, trim_value, mode, kind, abort_at;
    int trims[9];
    logic last_valid, last_wake;
    logic [12:0] outputs;

    $timeformat(-9, 1, " ns", 0);
    trims = '{0, 1, -1, 5, -5, 17, -23, 63, -64};

    // Unknown outputs at the first edge after reset
    #0.3 rst_n = 1'b0;
    #2.2 rst_n = 1'b1;
    @(posedge clk_ctrl);
    #0.5;
    outputs = {wake, eq, win, valid, code};
    for (k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) unknown_outputs++;
    checking = 1;

    // Start with en low is ignored
    @(negedge clk_ctrl);
    start = 1'b1;
    for (k = 0; k < 300; k++) begin
      @(negedge clk_ctrl);
      check_idle("start with en low");
      expect_true(valid === 1'b0, "valid with en low");
    end

    // Start held from en rise waits exactly WARMUP cycles
    en = 1'b1;
    for (k = 0; k <= 128; k++) begin
      @(negedge clk_ctrl);
      if (k < 128) expect_true(wake === 1'b0, $sformatf("conversion began %0d edges after en", k));
      else expect_true(wake === 1'b1, "no conversion WARMUP edges after en");
    end
    for (k = 0; k < 300 && valid !== 1'b1; k++)
      @(negedge clk_ctrl);
    expect_true(valid === 1'b1, "no valid after warm-up start");
    start = 1'b0;
    cycles(3);

    // Normal conversions
    for (mode = 0; mode <= 5; mode++)
      for (k = 0; k < $size(trims); k++)
        convert(trims[k], mode, 0, 0);

    // Over range and negative counts
    convert(-64, 1, 0, 0);
    expect_true(code === 7'd127, "over range does not read 127");
    convert(63, 0, 0, 0);
    expect_true(code === 7'd0, "negative count does not read 0");
    convert(5, 5, 0, 0);

    // Start dropped and raised again during a conversion
    convert(3, 3, 1, 10);
    convert(-7, 2, 1, 60);

    // Reset in the window, en dropped in the window
    convert(9, 3, 2, 60);
    convert(-9, 2, 2, 127);
    convert(0, 3, 3, 70);
    convert(4, 1, 3, 0);

    // Start held high gives exactly one conversion
    rises = 0;
    wake_rises = 0;
    last_valid = valid;
    last_wake = wake;
    trim = 7'd2;
    start = 1'b1;
    for (k = 0; k < 700; k++) begin
      @(negedge clk_ctrl);
      if (valid && !last_valid) rises++;
      if (wake && !last_wake) wake_rises++;
      last_valid = valid;
      last_wake = wake;
      dpair = stream(3, k);
    end
    expect_true(rises == 1 && wake_rises == 1,
                $sformatf("held start gave %0d valid and %0d wake rises", rises, wake_rises));
    start = 1'b0;
    dpair = 2'b00;
    cycles(3);

    // Valid falls when en drops and stays low
    expect_true(valid === 1'b1, "valid lost before en drop");
    en = 1'b0;
    for (k = 0; k < 20; k++) begin
      @(negedge clk_ctrl);
      expect_true(valid === 1'b0, "valid while en low");
    end
    warm_up();

    // Start before warm-up ends
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    for (k = 0; k <= 128; k++) begin
      @(negedge clk_ctrl);
      if (k == 50) start = 1'b1;
      if (k < 128) expect_true(wake === 1'b0, "start accepted before warm-up");
      else expect_true(wake === 1'b1, "start not accepted after warm-up");
    end
    for (k = 0; k < 300 && valid !== 1'b1; k++)
      @(negedge clk_ctrl);
    start = 1'b0;
    cycles(3);

    // Random cases
    for (k = 0; k < RANDOM_CASES; k++) begin
      trim_value = $random(seed) % 64;
      if ($random(seed) & 1) trim_value = -trim_value - ($random(seed) & 1);
      mode = {$random(seed)} % 6;
      kind = {$random(seed)} % 8;
      kind = (kind < 5) ? 0 : kind - 4;
      abort_at = {$random(seed)} % 129;
      convert(trim_value, mode, kind, abort_at);
    end

    checking = 0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
