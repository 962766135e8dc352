// Test-mode sequencer that moves the Wavzero test pin between its sources with break-before-make.
`timescale 1ns / 1ps

module wavzero_ctrl #(
  parameter integer CLK_HZ = 50_000_000                       // highest tester clock
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] TM,
  output logic       EN_BUF,
  output logic       SEL_V,
  output logic       EN_IMIR,
  output logic       SEL_I
);

  // Waits are minimums: rounded up to whole cycles of CLK_HZ and longer at any slower clock.
  localparam integer BREAK_CYCLES  = (CLK_HZ + 99_999) / 100_000;   // 10 us
  localparam integer SETTLE_CYCLES = (CLK_HZ + 9_999) / 10_000;     // 100 us
  localparam integer COUNT_BITS    = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {
    MODE_NORMAL = 2'd0,
    MODE_VREF   = 2'd1,
    MODE_IMIR   = 2'd2
  } mode_t;

  typedef enum logic [1:0] {
    STEP_IDLE   = 2'd0,
    STEP_BREAK  = 2'd1,
    STEP_SETTLE = 2'd2
  } step_t;

  function automatic mode_t decode(input logic [1:0] tm);
    case (tm)
      2'b01:   return MODE_VREF;
      2'b10:   return MODE_IMIR;
      default: return MODE_NORMAL;
    endcase
  endfunction

  // RESET SYNCHRONISER
  logic rst_meta, rst_n_sync;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rst_meta   <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_n_sync <= rst_meta;
    end
  end

  // TM SYNCHRONISER AND FILTER
  // A value is taken only after three equal samples behind the synchroniser, so it was
  // stable for two whole cycles and a pulse shorter than that is never acted on.
  logic [1:0] tm_meta, tm_sync, tm_last, tm_prev;
  mode_t      mode_req;

  always_ff @(posedge CLK or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      tm_last <= 2'b00;
      tm_prev <= 2'b00;
    end else begin
      tm_meta <= TM;
      tm_sync <= tm_meta;
      tm_last <= tm_sync;
      tm_prev <= tm_last;
    end
  end

  always_ff @(posedge CLK or negedge rst_n_sync) begin
    if (!rst_n_sync)
      mode_req <= MODE_NORMAL;
    else if (tm_sync == tm_last && tm_last == tm_prev)
      mode_req <= decode(tm_sync);
  end

  // SEQUENCER
  mode_t                 mode;
  step_t                 step;
  logic [COUNT_BITS-1:0] count;
  logic                  en_buf_q, sel_v_q, en_imir_q, sel_i_q;

  always_ff @(posedge CLK or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      mode      <= MODE_NORMAL;
      step      <= STEP_IDLE;
      count     <= '0;
      en_buf_q  <= 1'b0;
      sel_v_q   <= 1'b0;
      en_imir_q <= 1'b0;
      sel_i_q   <= 1'b0;
    end else if (mode_req != mode) begin
      // Any change, also one during a sequence, opens both gates and restarts.
      mode    <= mode_req;
      step    <= STEP_BREAK;
      count   <= '0;
      sel_v_q <= 1'b0;
      sel_i_q <= 1'b0;
    end else begin
      case (step)
        STEP_BREAK: begin
          if (count == COUNT_BITS'(BREAK_CYCLES - 1)) begin
            en_buf_q  <= (mode == MODE_VREF);
            en_imir_q <= (mode == MODE_IMIR);
            step      <= STEP_SETTLE;
            count     <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        STEP_SETTLE: begin
          if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            sel_v_q <= (mode == MODE_VREF);
            sel_i_q <= (mode == MODE_IMIR);
            step    <= STEP_IDLE;
            count   <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        default: count <= '0;
      endcase
    end
  end

  // OUTPUT GATING
  // The raw pins can only switch an output off, so tied-off pins give normal mode
  // even with unknown flops, no clock or no reset.
  logic tm_vref_raw, tm_imir_raw;

  assign tm_vref_raw = ~TM[1] & TM[0];
  assign tm_imir_raw = TM[1] & ~TM[0];

  assign EN_BUF  = en_buf_q  & tm_vref_raw;
  assign SEL_V   = sel_v_q   & tm_vref_raw;
  assign EN_IMIR = en_imir_q & tm_imir_raw;
  assign SEL_I   = sel_i_q   & tm_imir_raw;

endmodule
