`timescale 1ns/1ps

// Conversion control of the weydet peak power detector. A START edge latches HI and TEST_DIV1
// and raises EN, and once two CLK50K edges have let the bias settle, CMP_EN marks the PA_EN
// pulses whose falling edge is compared. Every READY from the comparator then clocks the SAR,
// and the tenth clock latches CODE, raises EOC and drops EN. A watchdog of 50 CLK50K periods
// ends a conversion that PA_EN starves, with ERR.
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

  logic [8:0] trial;
  logic [8:0] pointer;
  logic [8:0] resolved;
  logic       sar_phase;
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

  // Compare enable
  // CMP_EN only changes at a falling edge of PA_EN, so it is steady through every pulse and
  // high for a whole off-time before the first marked one. The rate count and the dividers
  // are not built yet, so with TEST_DIV1 low CMP_EN stays low and the watchdog ends the
  // conversion with ERR.
  always_ff @(negedge PA_EN or posedge idle)
    if (idle)
      CMP_EN <= 1'b0;
    else if (divide_by_one && awake)
      CMP_EN <= 1'b1;

  // SAR
  // pointer is one-hot on the bit under trial, and all zero before clock 1.
  assign first_clock = (pointer == '0) || (sar_phase != start_phase);
  assign resolved    = trial & ~(pointer & {9{~CMP}});

  always_ff @(posedge READY or posedge idle)
    if (idle) begin
      trial   <= '0;
      pointer <= '0;
    end else if (CMP_EN) begin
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
    end else if (CMP_EN) begin
      sar_phase <= start_phase;
      if (!first_clock && pointer[0]) begin
        CODE    <= resolved;
        sar_end <= ~sar_end;
      end
    end

  // A START in the middle of a conversion shows B = 0 until the next clock 1.
  assign B = (sar_phase == start_phase) ? trial : '0;

endmodule
