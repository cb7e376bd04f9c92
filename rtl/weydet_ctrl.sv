`timescale 1ns/1ps

// weydet conversion control: rate count, divider, SAR and watchdog
module weydet_ctrl (
  input  logic       PA_EN,
  input  logic       CLK50K,
  input  logic       START,
  input  logic       RST_N,
  input  logic       HI,
  input  logic       TEST_DIV1,
  input  logic       CMP,
  input  logic       READY,
  output logic [8:0] CODE,
  output logic       EOC,
  output logic       ERR,
  output logic [8:0] B,
  output logic       CMP_EN,
  output logic       EN,
  output logic       HI_LATCHED
);

  localparam int WAKE_EDGES     = 2;
  localparam int WATCHDOG_EDGES = 50;

  // Rate count window in CLK50K periods, opened on the third CLK50K edge of a conversion.
  // The count limits are the pulses that a 160, 640 and 2560 kHz train gives in the window.
  localparam int WINDOW_PERIODS = 25;
  localparam int OPEN_EDGE      = 3;
  localparam int CLOSE_EDGE     = OPEN_EDGE + WINDOW_PERIODS;
  localparam int LIMIT_4        = WINDOW_PERIODS * 16 / 5;
  localparam int LIMIT_16       = 4 * LIMIT_4;
  localparam int LIMIT_64       = 16 * LIMIT_4;

  // Rate count states, Gray coded so that the pair crosses into the PA_EN domain one bit at a time
  localparam logic [1:0] RATE_REST    = 2'b00;
  localparam logic [1:0] RATE_COUNT   = 2'b01;
  localparam logic [1:0] RATE_DONE    = 2'b11;
  localparam logic [1:0] RATE_RESTART = 2'b10;

  logic       started;
  logic       start_phase;
  logic       divide_by_one;
  logic       sar_end, sar_end_base;
  logic       watchdog_end, watchdog_end_base;
  logic       sar_done, watchdog_done;
  logic       idle;

  logic [1:0] wake_count;
  logic [5:0] watchdog_count;
  logic       clock_phase;
  logic       awake;

  logic [1:0]  rate_state;
  logic [1:0]  rate_sync_first, rate_sync;
  logic [10:0] rate_count;
  logic [1:0]  divider_log;
  logic [5:0]  divider_last;
  logic        rate_ready;
  logic        rate_epoch;
  logic [5:0]  skip_count;
  logic        compared;

  logic [8:0] trial;
  logic [8:0] pointer;
  logic [8:0] resolved;
  logic       sar_phase;
  logic       sar_epoch;
  logic       first_clock;

  // Conversion request
  // Each domain that can end a conversion owns a toggle. START takes a copy of both, so a
  // conversion has ended once either toggle differs from its copy, and no domain has to clear
  // a flag that another domain sets.
  always_ff @(posedge START or negedge RST_N)
    if (!RST_N) begin
      started           <= 1'b0;
      start_phase       <= 1'b0;
      HI_LATCHED        <= 1'b0;
      divide_by_one     <= 1'b0;
      sar_end_base      <= 1'b0;
      watchdog_end_base <= 1'b0;
    end else begin
      started           <= 1'b1;
      start_phase       <= ~start_phase;
      HI_LATCHED        <= HI;
      divide_by_one     <= TEST_DIV1;
      sar_end_base      <= sar_end;
      watchdog_end_base <= watchdog_end;
    end

  assign sar_done      = sar_end ^ sar_end_base;
  assign watchdog_done = watchdog_end ^ watchdog_end_base;
  assign EN   = started & ~sar_done & ~watchdog_done;
  assign EOC  = started & (sar_done | watchdog_done);
  assign ERR  = started & watchdog_done;
  assign idle = ~EN;

  // Wake and watchdog counts
  // start_phase differs from clock_phase on the first CLK50K edge after a START, which
  // restarts the watchdog even when START comes again in the middle of a conversion.
  always_ff @(posedge CLK50K or posedge idle)
    if (idle) begin
      wake_count     <= '0;
      watchdog_count <= '0;
    end else begin
      if (wake_count != 2'(WAKE_EDGES))
        wake_count <= wake_count + 2'd1;
      if (clock_phase != start_phase)
        watchdog_count <= 6'd1;
      else if (watchdog_count != 6'(WATCHDOG_EDGES))
        watchdog_count <= watchdog_count + 6'd1;
    end

  always_ff @(posedge CLK50K or negedge RST_N)
    if (!RST_N) begin
      clock_phase  <= 1'b0;
      watchdog_end <= 1'b0;
    end else begin
      clock_phase <= start_phase;
      if (EN && clock_phase == start_phase && watchdog_count == 6'(WATCHDOG_EDGES - 1))
        watchdog_end <= ~watchdog_end;
    end

  assign awake = (wake_count == 2'(WAKE_EDGES));

  // Rate count window
  // A START in the middle of a conversion sends the state back to rest, through RATE_RESTART
  // when the count was done, so the PA_EN side sees every step and a fresh count follows.
  always_ff @(posedge CLK50K or posedge idle)
    if (idle)
      rate_state <= RATE_REST;
    else if (clock_phase != start_phase)
      rate_state <= (rate_state == RATE_DONE) ? RATE_RESTART : RATE_REST;
    else
      case (rate_state)
        RATE_REST:
          if (!divide_by_one && awake && watchdog_count == 6'(OPEN_EDGE - 1))
            rate_state <= RATE_COUNT;
        RATE_COUNT:
          if (watchdog_count == 6'(CLOSE_EDGE - 1))
            rate_state <= RATE_DONE;
        RATE_RESTART:
          rate_state <= RATE_REST;
        default:
          ;
      endcase

  // Rate count and divider
  // rate_state reaches the PA_EN domain through two flip-flops on each Gray bit. The count
  // saturates at the last limit, and a count on a limit takes the larger divider.
  always_ff @(posedge PA_EN or posedge idle)
    if (idle) begin
      rate_sync_first <= RATE_REST;
      rate_sync       <= RATE_REST;
      rate_count      <= '0;
      rate_ready      <= 1'b0;
      rate_epoch      <= 1'b0;
      divider_log     <= '0;
    end else begin
      rate_sync_first <= rate_state;
      rate_sync       <= rate_sync_first;
      case (rate_sync)
        RATE_COUNT: begin
          rate_ready <= 1'b0;
          if (rate_count != 11'(LIMIT_64))
            rate_count <= rate_count + 11'd1;
        end
        RATE_DONE:
          if (!rate_ready) begin
            rate_ready <= 1'b1;
            rate_epoch <= ~rate_epoch;
            rate_count <= '0;
            if (rate_count >= 11'(LIMIT_64))
              divider_log <= 2'd3;
            else if (rate_count >= 11'(LIMIT_16))
              divider_log <= 2'd2;
            else if (rate_count >= 11'(LIMIT_4))
              divider_log <= 2'd1;
            else
              divider_log <= 2'd0;
          end
        default: begin
          rate_ready <= 1'b0;
          rate_count <= '0;
        end
      endcase
    end

  // D - 1 unmarked pulses between marked ones
  always_comb
    case (divider_log)
      2'd0:    divider_last = 6'd0;
      2'd1:    divider_last = 6'd3;
      2'd2:    divider_last = 6'd15;
      default: divider_last = 6'd63;
    endcase

  // Compare enable
  // CMP_EN only changes at a falling edge of PA_EN, so it is steady through every pulse and
  // high for a whole off-time before each marked one. The phases block samples CMP_EN on the
  // same falling edge, so CMP_EN falls only after the marked pulse has ended. compared holds
  // CMP_EN as it was through the pulse just ended, and gates the SAR at READY.
  always_ff @(negedge PA_EN or posedge idle)
    if (idle) begin
      CMP_EN     <= 1'b0;
      compared   <= 1'b0;
      skip_count <= '0;
    end else begin
      compared <= CMP_EN;
      if (divide_by_one) begin
        if (awake)
          CMP_EN <= 1'b1;
      end else if (!rate_ready) begin
        CMP_EN     <= 1'b0;
        skip_count <= '0;
      end else if (CMP_EN) begin
        if (divider_last != '0) begin
          CMP_EN     <= 1'b0;
          skip_count <= divider_last;
        end
      end else if (skip_count <= 6'd1) begin
        CMP_EN     <= 1'b1;
        skip_count <= '0;
      end else
        skip_count <= skip_count - 6'd1;
    end

  // SAR
  // pointer is one-hot on the bit under trial, and all zero before clock 1. A new divider
  // (rate_epoch) also starts the SAR again, so a restarted conversion takes ten fresh clocks.
  assign first_clock = (pointer == '0) || (sar_phase != start_phase) || (sar_epoch != rate_epoch);
  assign resolved    = trial & ~(pointer & {9{~CMP}});

  always_ff @(posedge READY or posedge idle)
    if (idle) begin
      trial     <= '0;
      pointer   <= '0;
      sar_epoch <= 1'b0;
    end else if (compared) begin
      sar_epoch <= rate_epoch;
      if (first_clock) begin
        trial   <= 9'b1_0000_0000;
        pointer <= 9'b1_0000_0000;
      end else begin
        trial   <= resolved | (pointer >> 1);
        pointer <= pointer >> 1;
      end
    end

  always_ff @(posedge READY or negedge RST_N)
    if (!RST_N) begin
      CODE      <= '0;
      sar_end   <= 1'b0;
      sar_phase <= 1'b0;
    end else if (compared) begin
      sar_phase <= start_phase;
      if (!first_clock && pointer[0]) begin
        CODE    <= resolved;
        sar_end <= ~sar_end;
      end
    end

  // A START in the middle of a conversion shows B = 0 until the next clock 1.
  assign B = (sar_phase == start_phase) ? trial : '0;

endmodule
