// Self-checking testbench of wavzero_ctrl at the clock given by +clk_hz.
`timescale 1ns / 1ps

module wavzero_ctrl_tb;

  // Counts of the shipped build, fixed for the highest tester clock
  localparam integer BREAK_CYCLES  = 500;
  localparam integer SETTLE_CYCLES = 5000;
  localparam real    BREAK_NS      = 10_000.0;
  localparam real    SETTLE_NS     = 100_000.0;

  real    clk_hz;
  real    period_ns;
  logic   clk = 1'b0;
  logic   rst_n = 1'b0;
  logic   [1:0] tm = 2'b00;
  wire    en_buf, sel_v, en_imir, sel_i;
  integer failures = 0;

  wavzero_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TM(tm),
    .EN_BUF(en_buf), .SEL_V(sel_v), .EN_IMIR(en_imir), .SEL_I(sel_i)
  );

  // CLOCK
  initial begin
    if (!$value$plusargs("clk_hz=%f", clk_hz))
      clk_hz = 50.0e6;
    period_ns = 1.0e9 / clk_hz;
    forever begin
      #(period_ns / 2.0);
      clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
    end
  end

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  // MONITORS
  // One monitor watches the pins, one the sequencer's own registers, so that the counts
  // are checked exactly and not only through the synchroniser's latency.
  wire [3:0] pins = {en_buf, sel_v, en_imir, sel_i};
  wire [3:0] registers = {dut.en_buf_q, dut.sel_v_q, dut.en_imir_q, dut.sel_i_q};

  sequence_monitor #(.BREAK_CYCLES(BREAK_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES),
                     .BREAK_NS(BREAK_NS), .SETTLE_NS(SETTLE_NS), .PINS(1))
    pin_monitor (.clk(clk), .tm(tm), .outputs(pins));

  sequence_monitor #(.BREAK_CYCLES(BREAK_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES),
                     .BREAK_NS(BREAK_NS), .SETTLE_NS(SETTLE_NS), .PINS(0))
    register_monitor (.clk(clk), .tm(tm), .outputs(registers));

  always @(tm, pins) begin
    #0;
    if ((^pins) === 1'bx)
      fail($sformatf("unknown output %b", pins));
  end

  // STIMULUS
  function automatic logic [3:0] expected(input logic [1:0] mode);
    case (mode)
      2'b01:   return 4'b1100;
      2'b10:   return 4'b0011;
      default: return 4'b0000;
    endcase
  endfunction

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
    #(period_ns / 4.0);
  endtask

  task automatic expect_outputs(input logic [3:0] want, input string where);
    if ({en_buf, sel_v, en_imir, sel_i} !== want)
      fail($sformatf("%s: outputs %b, expected %b", where, {en_buf, sel_v, en_imir, sel_i}, want));
  endtask

  // Changes TM between clock edges and checks the settled outputs.
  task automatic change_mode(input logic [1:0] value);
    logic [1:0] was;
    was = tm;
    #(period_ns * 0.37);
    tm = value;
    wait_cycles(BREAK_CYCLES + SETTLE_CYCLES + 20);
    expect_outputs(expected(value), $sformatf("TM %b -> %b", was, value));
  endtask

  // A pulse on TM shorter than two cycles must leave the sequence as it was.
  task automatic glitch(input logic [1:0] value, input real length_cycles, input real phase);
    logic [3:0] was;
    logic [1:0] steady;
    was = {en_buf, sel_v, en_imir, sel_i};
    steady = tm;
    #(period_ns * phase);
    tm = value;
    #(period_ns * length_cycles);
    tm = steady;
    #0.001;
    expect_outputs(was, $sformatf("right after a %.2f-cycle pulse of %b in %b", length_cycles, value, steady));
    wait_cycles(BREAK_CYCLES + 20);
    expect_outputs(was, $sformatf("after a %.2f-cycle pulse of %b in %b", length_cycles, value, steady));
  endtask

  // Both bits change, one 3 ns after the other, so the pins pass through 00 or 11.
  task automatic skewed_change(input logic [1:0] value);
    logic [1:0] was;
    was = tm;
    #(period_ns * 0.11);
    tm[1] = value[1];
    #3;
    tm[0] = value[0];
    wait_cycles(BREAK_CYCLES + SETTLE_CYCLES + 20);
    expect_outputs(expected(value), $sformatf("skewed TM %b -> %b", was, value));
  endtask

  logic [1:0] tour [13] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01,
                            2'b10, 2'b01, 2'b11, 2'b10, 2'b11, 2'b00};
  logic [1:0] modes [4] = '{2'b00, 2'b01, 2'b10, 2'b11};
  real        lengths [3] = '{0.3, 1.0, 1.9};

  initial begin
    #1;
    $display("logic bench at %.3f MHz", clk_hz / 1.0e6);

    // RESET
    #(period_ns * 3.3);
    expect_outputs(4'b0000, "in reset");
    rst_n = 1'b1;
    wait_cycles(10);
    expect_outputs(4'b0000, "after reset");

    // EVERY ORDERED CHANGE OF TM
    for (int i = 1; i < 13; i++)
      change_mode(tour[i]);

    // CHANGES DURING BREAK AND DURING SETTLE
    #(period_ns * 0.5);
    tm = 2'b01;
    wait_cycles(BREAK_CYCLES / 2);
    tm = 2'b10;
    wait_cycles(BREAK_CYCLES + SETTLE_CYCLES / 2);
    tm = 2'b01;
    wait_cycles(BREAK_CYCLES + 10);
    tm = 2'b00;
    wait_cycles(BREAK_CYCLES + SETTLE_CYCLES + 20);
    expect_outputs(4'b0000, "after changes inside a sequence");

    // SKEWED PINS
    skewed_change(2'b01);
    skewed_change(2'b10);
    skewed_change(2'b01);
    skewed_change(2'b00);

    // PULSES SHORTER THAN TWO CYCLES
    foreach (modes[s]) begin
      change_mode(modes[s]);
      foreach (modes[g])
        if (g != s)
          foreach (lengths[l])
            glitch(modes[g], lengths[l], 0.1 + 0.3 * l);
    end
    change_mode(2'b00);

    pin_monitor.report("pins");
    register_monitor.report("registers");
    $display("failures = %0d", failures + pin_monitor.failures + register_monitor.failures);
    $finish;
  end

endmodule

// Break-before-make rules on one set of the four controls.
module sequence_monitor #(
  parameter integer BREAK_CYCLES  = 500,
  parameter integer SETTLE_CYCLES = 5000,
  parameter real    BREAK_NS      = 10_000.0,
  parameter real    SETTLE_NS     = 100_000.0,
  parameter bit     PINS          = 1
) (
  input logic       clk,
  input logic [1:0] tm,
  input logic [3:0] outputs
);

  wire en_buf = outputs[3], sel_v = outputs[2], en_imir = outputs[1], sel_i = outputs[0];

  integer failures = 0;
  integer checks = 0;
  integer cycle = 0;
  integer open_cycle = 0;
  real    open_ns = 0.0;
  integer buf_on_cycle = 0, imir_on_cycle = 0;
  real    buf_on_ns = 0.0, imir_on_ns = 0.0;
  integer min_break = 1 << 30, min_settle = 1 << 30;
  real    min_break_ns = 1.0e30, min_settle_ns = 1.0e30;
  real    tm_change_ns = -1.0;

  always @(posedge clk) cycle = cycle + 1;
  always @(tm) tm_change_ns = $realtime;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %.3f us (%s, cycle %0d): %s", $realtime / 1000.0,
             PINS ? "pins" : "registers", cycle, what);
  endtask

  // Edges on the pins that come with a change of TM are the raw gating, which may only
  // switch off and is checked by the pulse cases, so the timing rules skip them.
  function automatic logic gating_edge();
    return PINS && tm_change_ns == $realtime;
  endfunction

  always @(tm, outputs) begin
    #0;
    checks = checks + 1;
    if (sel_v && sel_i)
      fail("both gates closed");
    if (en_buf && en_imir)
      fail("both sources on");
    if (sel_v && !(en_buf && !en_imir))
      fail("SEL_V closed without the buffer alone");
    if (sel_i && !(en_imir && !en_buf))
      fail("SEL_I closed without the copy alone");
    if (PINS && (en_buf || sel_v) && tm != 2'b01)
      fail("buffer path on outside TM = 01");
    if (PINS && (en_imir || sel_i) && tm != 2'b10)
      fail("copy path on outside TM = 10");
  end

  always @(negedge sel_v or negedge sel_i) begin
    #0;
    if (sel_v === 1'b0 && sel_i === 1'b0) begin
      open_cycle = cycle;
      open_ns = $realtime;
    end
  end

  task automatic check_break(input string what);
    integer waited;
    real    waited_ns;
    waited = cycle - open_cycle;
    waited_ns = $realtime - open_ns;
    if (sel_v || sel_i)
      fail({what, " with a gate closed"});
    if (waited < BREAK_CYCLES || waited_ns < BREAK_NS)
      fail($sformatf("%s after %0d cycles (%.3f us) of open gates", what, waited, waited_ns / 1000.0));
    if (waited < min_break) min_break = waited;
    if (waited_ns < min_break_ns) min_break_ns = waited_ns;
  endtask

  task automatic check_settle(input string what, input integer on_cycle, input real on_ns);
    integer waited;
    real    waited_ns;
    waited = cycle - on_cycle;
    waited_ns = $realtime - on_ns;
    if (waited < SETTLE_CYCLES || waited_ns < SETTLE_NS)
      fail($sformatf("%s closed %0d cycles (%.3f us) after its source", what, waited, waited_ns / 1000.0));
    if (waited < min_settle) min_settle = waited;
    if (waited_ns < min_settle_ns) min_settle_ns = waited_ns;
  endtask

  // Edges out of an unknown level (flops before reset) are not sequence steps.
  logic [3:0] last = 4'bxxxx;

  always @(outputs) begin
    #0;
    if (last[3] === 1'b0 && en_buf === 1'b1) begin
      buf_on_cycle = cycle;
      buf_on_ns = $realtime;
      if (!gating_edge()) check_break("EN_BUF on");
    end
    if (last[1] === 1'b0 && en_imir === 1'b1) begin
      imir_on_cycle = cycle;
      imir_on_ns = $realtime;
      if (!gating_edge()) check_break("EN_IMIR on");
    end
    if (last[3] === 1'b1 && en_buf === 1'b0 && !gating_edge())
      check_break("EN_BUF off");
    if (last[1] === 1'b1 && en_imir === 1'b0 && !gating_edge())
      check_break("EN_IMIR off");
    if (last[2] === 1'b0 && sel_v === 1'b1 && !gating_edge())
      check_settle("SEL_V", buf_on_cycle, buf_on_ns);
    if (last[0] === 1'b0 && sel_i === 1'b1 && !gating_edge())
      check_settle("SEL_I", imir_on_cycle, imir_on_ns);
    last = outputs;
  end

  task automatic report(input string name);
    $display("%s: shortest break %0d cycles (%.3f us), shortest settle %0d cycles (%.3f us), %0d checks",
             name, min_break, min_break_ns / 1000.0, min_settle, min_settle_ns / 1000.0, checks);
    if (min_break == (1 << 30) || min_settle == (1 << 30))
      fail("no sequence was timed");
  endtask

endmodule
