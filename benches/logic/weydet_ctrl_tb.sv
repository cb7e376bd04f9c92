`timescale 1ps/1ps

// Self-checking testbench of weydet_ctrl against cases written from the control model
module weydet_ctrl_tb;

  localparam longint CLOCK_HALF     = 10_000_000;
  localparam longint CLOCK_PERIOD   = 2 * CLOCK_HALF;
  localparam longint READY_DELAY    = 25_000;
  localparam longint READY_WIDTH    = 5_000;
  localparam longint CMP_DELAY      = 20_000;
  localparam longint START_WIDTH    = 100_000;
  localparam longint RESET_WIDTH    = 1_000_000;
  localparam longint WATCHDOG_LIMIT = 1_000_000_000 + CLOCK_PERIOD;
  localparam longint TIME_LIMIT     = 200_000_000_000;
  localparam int     MAX_MARKS      = 256;

  localparam int NORMAL  = 0;
  localparam int DIV1    = 1;
  localparam int ABSENT  = 2;
  localparam int STUCK   = 3;
  localparam int SLOWED  = 4;
  localparam int RESTART = 5;
  localparam int RESET   = 6;

  logic       PA_EN, CLK50K, START, RST_N, HI, TEST_DIV1, CMP, READY;
  logic [8:0] CODE, B;
  logic       EOC, ERR, CMP_EN, EN, HI_LATCHED;

  weydet_ctrl dut (
    .PA_EN      (PA_EN),
    .CLK50K     (CLK50K),
    .START      (START),
    .RST_N      (RST_N),
    .HI         (HI),
    .TEST_DIV1  (TEST_DIV1),
    .CMP        (CMP),
    .READY      (READY),
    .CODE       (CODE),
    .EOC        (EOC),
    .ERR        (ERR),
    .B          (B),
    .CMP_EN     (CMP_EN),
    .EN         (EN),
    .HI_LATCHED (HI_LATCHED)
  );

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  int cases_run = 0;
  bit checking = 0;
  bit clock_run = 0;

  // Case fields, times in ps from t0 (a CLK50K rising edge)
  string  name;
  int     kind, target, target2, hi, div1, d_low, d_high;
  longint start_at, pa_first, period, high, event_at, period2, high2, pa2_first;
  longint sar_min, sar_max, eoc_min, eoc_max, end_at;
  longint t0;
  int     active_target;

  // What the case saw
  longint pulse_index, last_fall, record_from;
  bit     enable_at_rise;
  longint mark_index [0:MAX_MARKS-1];
  longint mark_time  [0:MAX_MARKS-1];
  int     marks, ready_count, eoc_rises;
  longint eoc_time;
  logic [8:0] eoc_code;
  logic   eoc_err, eoc_hi, en_after, cmp_en_after;
  bit     unsteady, moved_off_edge, en_rose_after_reset;
  longint unsteady_time, moved_time;

  task automatic fail(input string what, input string expected, input string seen);
    failures++;
    $display("FAIL %s: %s, expected %s, saw %s", name, what, expected, seen);
  endtask

  task automatic check(input bit good, input string what, input string expected, input string seen);
    checks++;
    if (!good)
      fail(what, expected, seen);
  endtask

  task automatic wait_until(input longint when);
    if (when > $time)
      #(when - $time);
  endtask

  function automatic int unknown_bits();
    unknown_bits = 0;
    for (int i = 0; i < 9; i++)
      unknown_bits += $isunknown(CODE[i]) + $isunknown(B[i]);
    unknown_bits += $isunknown(EOC) + $isunknown(ERR) + $isunknown(CMP_EN) + $isunknown(EN)
                  + $isunknown(HI_LATCHED);
  endfunction

  function automatic string us(input longint value);
    us = $sformatf("%0.3f us", value / 1.0e6);
  endfunction

  // Comparator and latch
  // The hold samples CMP_EN on the falling edge of PA_EN, so the value read here is the one
  // from before the control's own update on that edge.
  always @(negedge PA_EN) begin
    last_fall = $time;
    if (checking && EN === 1'b1 && CMP_EN !== enable_at_rise && !unsteady) begin
      unsteady = 1;
      unsteady_time = $time;
    end
    if (CMP_EN === 1'b1) begin
      if (checking && $time >= record_from && marks < MAX_MARKS) begin
        mark_index[marks] = pulse_index;
        mark_time[marks] = $time;
        marks++;
      end
      CMP <= #(CMP_DELAY) (B <= 9'(active_target));
      READY <= #(READY_DELAY) 1'b1;
      READY <= #(READY_DELAY + READY_WIDTH) 1'b0;
    end
  end

  always @(posedge PA_EN) begin
    pulse_index++;
    enable_at_rise = CMP_EN;
  end

  always @(CMP_EN)
    if (checking && EN === 1'b1 && $time != last_fall && !moved_off_edge) begin
      moved_off_edge = 1;
      moved_time = $time;
    end

  always @(posedge READY)
    if (checking && $time >= record_from)
      ready_count++;

  always @(posedge EOC)
    if (checking) begin
      eoc_rises++;
      if (eoc_rises == 1) begin
        eoc_time = $time;
        eoc_code = CODE;
        eoc_err = ERR;
        eoc_hi = HI_LATCHED;
        #1000;
        en_after = EN;
        cmp_en_after = CMP_EN;
      end
    end

  always @(posedge EN)
    if (checking && kind == RESET && $time > t0 + event_at)
      en_rose_after_reset = 1;

  // CLK50K
  initial begin
    wait (clock_run);
    CLK50K = 1'b0;
    forever #(CLOCK_HALF) CLK50K = ~CLK50K;
  end

  // Reset test
  // RST_N is pulsed twice: from power-up with every input unknown, and again after the inputs
  // have toggled at random with RST_N unknown. In each pulse the inputs first stay unknown and
  // then toggle. No output bit may stay unknown in reset, just after it, or with the clocks
  // running and no START.
  task automatic sample_unknowns(input string when);
    int bits;
    bits = unknown_bits();
    $display("reset test: %0d unknown output bits %s", bits, when);
    if (bits > reset_unknowns)
      reset_unknowns = bits;
  endtask

  task automatic reset_pulse(inout int seed, input string label);
    RST_N = 1'b0;
    #1_000_000;
    repeat (40) begin
      {PA_EN, CLK50K, START, HI, TEST_DIV1, CMP, READY} = 7'($random(seed));
      #(1_000 + $unsigned($random(seed)) % 20_000);
    end
    sample_unknowns({"in reset, ", label});
    {PA_EN, CLK50K, START, HI, TEST_DIV1, CMP, READY} = '0;
    #10_000;
    RST_N = 1'b1;
    #10_000;
    sample_unknowns({"after reset, ", label});
    fork
      repeat (100) begin
        #500_000 PA_EN = 1'b1;
        #500_000 PA_EN = 1'b0;
      end
      repeat (5) begin
        #(CLOCK_HALF) CLK50K = 1'b1;
        #(CLOCK_HALF) CLK50K = 1'b0;
      end
    join
    sample_unknowns({"with clocks running, ", label});
  endtask

  task automatic reset_test();
    int seed = 11;
    logic [7:0] levels;
    {PA_EN, CLK50K, START, RST_N, HI, TEST_DIV1, CMP, READY} = 'x;
    #1_000_000;
    reset_pulse(seed, "from power-up");

    repeat (400) begin
      for (int i = 0; i < 8; i++)
        case ($unsigned($random(seed)) % 3)
          0: levels[i] = 1'b0;
          1: levels[i] = 1'b1;
          default: levels[i] = 1'bx;
        endcase
      {PA_EN, CLK50K, START, HI, TEST_DIV1, CMP, READY} = {levels[7:2], levels[0]};
      RST_N = (levels[1] === 1'bx) ? 1'bx : 1'b1;
      #(1_000 + $unsigned($random(seed)) % 20_000);
    end
    {PA_EN, CLK50K, START, RST_N, HI, TEST_DIV1, CMP, READY} = 'x;
    #1_000_000;
    reset_pulse(seed, "after random inputs");
  endtask

  // Stimulus of one case
  task automatic drive_train(input longint first, input longint train_period, input longint train_high,
                             input longint stop);
    longint rise;
    rise = first;
    while (rise < stop) begin
      wait_until(rise);
      PA_EN = 1'b1;
      wait_until(rise + train_high);
      PA_EN = 1'b0;
      rise += train_period;
    end
  endtask

  task automatic drive_pa();
    longint train_end;
    train_end = (kind == STUCK || kind == SLOWED || kind == RESTART) ? t0 + event_at : t0 + end_at;
    if (kind != ABSENT)
      drive_train(t0 + pa_first, period, high, train_end);
    if (kind == STUCK) begin
      wait_until(t0 + event_at);
      PA_EN = 1'b1;
    end
    if (kind == SLOWED || kind == RESTART)
      drive_train(t0 + pa2_first, period2, high2, t0 + end_at);
    wait_until(t0 + end_at);
    PA_EN = 1'b0;
  endtask

  task automatic restart_records();
    record_from = $time;
    marks = 0;
    ready_count = 0;
    eoc_rises = 0;
  endtask

  task automatic pulse_start();
    HI = hi[0];
    TEST_DIV1 = div1[0];
    START = 1'b1;
    restart_records();
    #(START_WIDTH) START = 1'b0;
    // both are latched at START, so flip them
    #(1_000_000 - START_WIDTH);
    HI = ~hi[0];
    TEST_DIV1 = ~div1[0];
  endtask

  task automatic drive_controls();
    wait_until(t0 + start_at);
    pulse_start();
    if (kind == RESTART) begin
      wait_until(t0 + event_at);
      active_target = target2;
      pulse_start();
    end
    if (kind == RESET) begin
      wait_until(t0 + event_at);
      RST_N = 1'b0;
      #(RESET_WIDTH) RST_N = 1'b1;
      restart_records();
      #1000;
      check(CODE === '0 && B === '0 && EOC === 1'b0 && ERR === 1'b0 && EN === 1'b0 && CMP_EN === 1'b0
            && HI_LATCHED === 1'b0, "outputs after RST_N in the middle of a conversion", "all low",
            $sformatf("CODE %0d B %0d EOC %b ERR %b EN %b CMP_EN %b HI_LATCHED %b", CODE, B, EOC, ERR,
                      EN, CMP_EN, HI_LATCHED));
    end
    wait_until(t0 + end_at);
    HI = 1'b0;
    TEST_DIV1 = 1'b0;
  endtask

  // Judgement of one case
  task automatic judge_conversion();
    int run, interval;
    longint spacing;
    string dividers;
    check(eoc_rises == 1, "EOC rises", "once", $sformatf("%0d times", eoc_rises));
    if (eoc_rises == 0)
      return;
    check(eoc_time >= t0 + eoc_min && eoc_time <= t0 + eoc_max, "EOC time from the model",
          $sformatf("%s to %s", us(eoc_min), us(eoc_max)), us(eoc_time - t0));
    check(eoc_code === 9'(active_target), "CODE at EOC", $sformatf("%0d", active_target),
          $sformatf("%0d", eoc_code));
    check(eoc_err === 1'b0, "ERR at EOC", "0", $sformatf("%b", eoc_err));
    check(eoc_hi === hi[0], "HI_LATCHED", $sformatf("%0d", hi), $sformatf("%b", eoc_hi));
    check(en_after === 1'b0 && cmp_en_after === 1'b0, "EN and CMP_EN 1 ns after EOC", "0 and 0",
          $sformatf("%b and %b", en_after, cmp_en_after));

    // The SAR clocks of a conversion are the last run of evenly spaced marked pulses.
    if (marks < 2) begin
      check(0, "marked pulses", "10", $sformatf("%0d", marks));
      return;
    end
    interval = int'(mark_index[marks-1] - mark_index[marks-2]);
    spacing = mark_time[marks-1] - mark_time[marks-2];
    run = 2;
    while (run < marks && mark_index[marks-run] - mark_index[marks-run-1] == interval
           && mark_time[marks-run] - mark_time[marks-run-1] == spacing)
      run++;
    check(run == 10, "SAR clocks to EOC at one divider", "10", $sformatf("%0d", run));
    dividers = $sformatf("%0d", d_low);
    if (d_high != d_low)
      dividers = $sformatf("%0d or %0d", d_low, d_high);
    check(interval == d_low || interval == d_high, "divider", dividers, $sformatf("%0d", interval));
    check(spacing >= sar_min && spacing <= sar_max, "SAR clock period",
          $sformatf("%s to %s", us(sar_min), us(sar_max)), us(spacing));
    if (kind != RESTART) begin
      check(marks == 10 && ready_count == 10, "marked pulses and READYs from START", "10 and 10",
            $sformatf("%0d and %0d", marks, ready_count));
      check(mark_time[0] - t0 >= start_at, "first marked pulse after START", "after START",
            us(mark_time[0] - t0));
    end
  endtask

  task automatic judge_watchdog();
    check(eoc_rises == 1, "EOC rises", "once", $sformatf("%0d times", eoc_rises));
    if (eoc_rises == 0)
      return;
    check(eoc_err === 1'b1, "ERR with EOC", "1", $sformatf("%b", eoc_err));
    check(eoc_time >= t0 + eoc_min && eoc_time <= t0 + eoc_max
          && eoc_time - (t0 + start_at) <= WATCHDOG_LIMIT, "watchdog time",
          $sformatf("%s to %s", us(eoc_min), us(eoc_max)), us(eoc_time - t0));
    check(en_after === 1'b0 && cmp_en_after === 1'b0, "EN and CMP_EN 1 ns after ERR", "0 and 0",
          $sformatf("%b and %b", en_after, cmp_en_after));
  endtask

  task automatic run_case();
    @(posedge CLK50K);
    t0 = $time;
    active_target = target;
    pulse_index = 0;
    last_fall = -1;
    record_from = t0;
    marks = 0;
    ready_count = 0;
    eoc_rises = 0;
    unsteady = 0;
    moved_off_edge = 0;
    en_rose_after_reset = 0;
    checking = 1;
    check(EN === 1'b0 && ERR !== 1'bx, "idle before the case", "EN low", $sformatf("EN %b", EN));
    fork
      drive_pa();
      drive_controls();
    join
    checking = 0;

    case (kind)
      NORMAL, DIV1, RESTART: judge_conversion();
      ABSENT, STUCK, SLOWED: judge_watchdog();
      RESET: begin
        check(eoc_rises == 0 && !en_rose_after_reset, "no conversion after RST_N", "none",
              $sformatf("%0d EOC, EN rose %b", eoc_rises, en_rose_after_reset));
      end
      default: check(0, "case kind", "0 to 6", $sformatf("%0d", kind));
    endcase
    check(!unsteady, "CMP_EN steady through every pulse", "steady",
          $sformatf("changed in the pulse ending at %s", us(unsteady_time - t0)));
    check(!moved_off_edge, "CMP_EN changes only at a falling edge of PA_EN", "at falling edges",
          $sformatf("changed at %s", us(moved_time - t0)));
    check(EN === 1'b0, "EN at the end of the case", "0", $sformatf("%b", EN));
    if (EN !== 1'b0) begin
      RST_N = 1'b0;
      #(RESET_WIDTH) RST_N = 1'b1;
    end
    cases_run++;
    $display("case %0d %s done", cases_run, name);
  endtask

  initial begin
    #(TIME_LIMIT);
    $display("error: time limit reached after %0d cases", cases_run);
    $fatal(1);
  end

  initial begin
    string path;
    int file, fields, expected_cases;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("error: no +cases=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(1);
    end
    if ($fscanf(file, "cases %d\n", expected_cases) != 1 || expected_cases < 1) begin
      $display("error: %s has no case count", path);
      $fatal(1);
    end

    reset_test();
    clock_run = 1;

    repeat (expected_cases) begin
      fields = $fscanf(file, "%s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                       name, kind, start_at, pa_first, period, high, event_at, period2, high2,
                       pa2_first, target, target2, hi, div1, d_low, d_high, sar_min, sar_max,
                       eoc_min, eoc_max, end_at);
      if (fields != 21) begin
        $display("error: case %0d of %s has %0d fields of 21", cases_run + 1, path, fields);
        $fatal(1);
      end
      run_case();
    end
    $fclose(file);

    $display("checks = %0d", checks);
    $display("cases = %0d", cases_run);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("logic: done");
    $finish;
  end

endmodule
