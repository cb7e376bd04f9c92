`timescale 1ns/1ps

// weydet_ctrl for ngspice d_cosim (Icarus), one input and one output vector.
//
// Element i of the d_cosim port list is pins[i] or levels[i] (the vectors are declared
// [0:N], and the shim hands the first element to the leftmost bit).
//
// | pins | signal    | levels | signal     |
// |------|-----------|--------|------------|
// | 0    | PA_EN     | 0-8    | CODE[0:8]  |
// | 1    | CLK50K    | 9      | EOC        |
// | 2    | START     | 10     | ERR        |
// | 3    | RST_N     | 11-19  | B[0:8]     |
// | 4    | HI        | 20     | CMP_EN     |
// | 5    | TEST_DIV1 | 21     | EN_N       |
// | 6    | CMP       | 22     | HI_LATCHED |
// | 7    | READY     |        |            |
//
// d_cosim drives every output low at the operating point and runs Icarus only from the
// first transient step, so EN leaves here inverted (EN_N) and the analog side reads EN high
// until the logic says otherwise.
module weydet_ctrl_cosim (
  input  logic [0:7]  pins,
  output logic [0:22] levels
);

  logic       reset_n = 1'b1;
  logic       pins_live = 1'b0;
  logic       powered = 1'b0;
  logic       rst_n;
  logic       start;
  logic [8:0] code;
  logic [8:0] trial;
  logic       eoc, err, cmp_en, en, hi_latched;

  // Power-on sequence
  // The reset edge comes 1 ps after time zero, because a zero-delay edge can reach a process
  // of the control before it waits on its event control. The RST_N pin is ignored until then,
  // since a pin that is low from the start gives no edge, and the registers would stay unknown.
  // START is let through only after the reset, so a START pin that is already high counts as
  // an edge that came before the run.
  initial begin
    #1ps reset_n = 1'b0;
    #1ps begin
      reset_n = 1'b1;
      pins_live = 1'b1;
    end
    #1ps powered = 1'b1;
  end

  assign rst_n = reset_n && (!pins_live || pins[3] !== 1'b0);
  assign start = powered && (pins[2] === 1'b1);

  weydet_ctrl control (
    .PA_EN      (pins[0] === 1'b1),
    .CLK50K     (pins[1] === 1'b1),
    .START      (start),
    .RST_N      (rst_n),
    .HI         (pins[4] === 1'b1),
    .TEST_DIV1  (pins[5] === 1'b1),
    .CMP        (pins[6] === 1'b1),
    .READY      (pins[7] === 1'b1),
    .CODE       (code),
    .EOC        (eoc),
    .ERR        (err),
    .B          (trial),
    .CMP_EN     (cmp_en),
    .EN         (en),
    .HI_LATCHED (hi_latched)
  );

  // Progress in the run's log, one line a SAR clock
  int sar_clocks = 0;
  always @(posedge pins[7]) begin
    sar_clocks++;
    $display("weydet: SAR clock %0d at %0.3f ns, CMP %0b, trial %0d", sar_clocks, $realtime,
             pins[6], trial);
  end
  always @(posedge eoc) $display("weydet: EOC at %0.3f ns, code %0d", $realtime, code);

  // Hold the operating-point levels until the power-on sequence is done.
  always_comb begin
    levels = '0;
    if (powered) begin
      for (int i = 0; i < 9; i++) begin
        levels[i]      = code[i];
        levels[11 + i] = trial[i];
      end
      levels[9]  = eoc;
      levels[10] = err;
      levels[20] = cmp_en;
      levels[21] = ~en;
      levels[22] = hi_latched;
    end
  end

endmodule
