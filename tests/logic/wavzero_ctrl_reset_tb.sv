// Reset test of wavzero_ctrl: known outputs after reset and with unknown flops at tied-off pins.
`timescale 1ns / 1ps

module wavzero_ctrl_reset_tb;

  localparam real PERIOD_NS = 20.0;

  integer unknowns = 0;
  integer failures = 0;

  // Flops left unknown: RST_N high from the start, no clock, TM tied off.
  logic       idle_clk = 1'b0;
  logic       idle_rst_n = 1'b1;
  logic [1:0] idle_tm = 2'b00;
  wire  [3:0] idle_out;

  wavzero_ctrl idle_dut (
    .CLK(idle_clk), .RST_N(idle_rst_n), .TM(idle_tm),
    .EN_BUF(idle_out[3]), .SEL_V(idle_out[2]), .EN_IMIR(idle_out[1]), .SEL_I(idle_out[0])
  );

  // Reset asserted and released against a running clock.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] tm = 2'b01;
  logic       clock_on = 1'b0;
  wire  [3:0] out;

  wavzero_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TM(tm),
    .EN_BUF(out[3]), .SEL_V(out[2]), .EN_IMIR(out[1]), .SEL_I(out[0])
  );

  always begin
    #(PERIOD_NS / 2.0);
    if (clock_on) clk = ~clk;
  end

  task automatic expect_known(input logic [3:0] value, input logic [3:0] want, input string where);
    for (int i = 0; i < 4; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknowns = unknowns + 1;
        $display("UNKNOWN at %.3f us: %s, output bit %0d is %b", $realtime / 1000.0, where, i, value[i]);
      end else if (value[i] !== want[i]) begin
        failures = failures + 1;
        $display("FAIL at %.3f us: %s, output bit %0d is %b", $realtime / 1000.0, where, i, value[i]);
      end
  endtask

  initial begin
    // TIED-OFF PINS WITH UNKNOWN FLOPS
    #5;
    if (idle_dut.en_buf_q !== 1'bx)
      $display("note: flops of the idle copy are not unknown");
    expect_known(idle_out, 4'b0000, "no clock, no reset, TM = 00");
    idle_tm = 2'b11;
    #5;
    expect_known(idle_out, 4'b0000, "no clock, no reset, TM = 11");
    idle_tm = 2'b00;

    // ASSERTED WITHOUT A CLOCK
    #5;
    rst_n = 1'b0;
    #1;
    expect_known(out, 4'b0000, "reset asserted, no clock, TM = 01");
    tm = 2'b10;
    #1;
    expect_known(out, 4'b0000, "reset asserted, no clock, TM = 10");

    // RELEASED AGAINST THE CLOCK
    clock_on = 1'b1;
    repeat (20) begin
      @(negedge clk);
      expect_known(out, 4'b0000, "in reset, clock running");
    end
    #(PERIOD_NS * 0.3);
    rst_n = 1'b1;
    repeat (500) begin
      @(negedge clk);
      expect_known(out, 4'b0000, "after release, in break");
    end
    repeat (5100) @(negedge clk);
    expect_known(out, 4'b0011, "after release, TM = 10 settled");

    // ASSERTED IN A TEST MODE, THEN THE CLOCK STOPS
    #(PERIOD_NS * 0.1);
    rst_n = 1'b0;
    #0.1;
    expect_known(out, 4'b0000, "reset asserted in TM = 10");
    clock_on = 1'b0;
    #(PERIOD_NS * 10);
    expect_known(out, 4'b0000, "in reset, clock stopped");

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
