// Self-checking bench of the sequencer around the real-number model of the channel at
// its default (typ) figures. The bench keeps its own account of the numbered edges of
// the sequencer timing and compares every output with it.

`timescale 1ps / 1fs

module vtia_sequencer_bench;

  localparam real I_BASE = 10e-6;
  localparam int FRAMES = 1000;
  localparam int MAX_CYCLES = 64;
  localparam int SEED = 7301;
  localparam int SHOWN = 4;

  // the model's own trim code, so that its transimpedance is unscaled
  localparam logic [2:0] TRIM = 3'd3;

  // clock edges at 5 ns + 10 ns * n, frame m opens at 5 ns + 20 ns * m
  localparam longint HALF = 5000;
  localparam longint FRAME = 20000;
  localparam longint FIRST_EDGE = 5000;

  // kinds of miss
  localparam int PRE = 0;
  localparam int REL = 1;
  localparam int RFS = 2;
  localparam int RDY = 3;
  localparam int RNG = 4;
  localparam int BETWEEN = 5;
  localparam int RETURN = 6;
  localparam int REARM = 7;
  localparam int LEVEL = 8;
  localparam int WAKE = 9;
  localparam int COVERAGE = 10;
  localparam int KINDS = 11;

  logic clk = 1'b0;
  logic en;
  logic win = 1'b0;
  logic range;
  logic pre, rel, rfs, rdy, rng;
  real  iin = I_BASE;
  real  out;

  vtia_sequencer sequencer (
    .clk(clk), .en(en), .win(win), .range(range),
    .pre(pre), .rel(rel), .rfs(rfs), .rdy(rdy), .rng(rng)
  );

  vtia_model channel (
    .iin(iin), .out(out), .en(en), .pre(pre), .rel(rel), .rfs(rfs),
    .trim(TRIM), .range(range)
  );

  // host clock and window
  always #HALF clk = !clk;

  initial begin
    #(FIRST_EDGE + 200);
    forever begin
      win = 1'b1;
      #(2 * HALF) win = 1'b0;
      #(2 * HALF);
    end
  end

  // stimulus drawn once, from a fixed seed
  int     seed = SEED;
  real    level [FRAMES];
  longint arrival [FRAMES];
  longint rise_at [MAX_CYCLES];
  longint fall_at [MAX_CYCLES];
  int     cycles;

  function automatic int pick(input int low, input int high);
    int draw;
    draw = $random(seed);
    if (draw < 0) draw = -draw;
    return low + draw % (high - low + 1);
  endfunction

  function automatic longint opening(input int frame);
    return FIRST_EDGE + FRAME * frame;
  endfunction

  task automatic draw_levels;
    int kind;
    for (int m = 0; m < FRAMES; m++) begin
      kind = pick(0, 9);
      if (kind < 4)      level[m] = 0.2e-3 * pick(0, 100000) / 100000.0;
      else if (kind < 8) level[m] = 0.5e-3 + 0.5e-3 * pick(0, 100000) / 100000.0;
      else               level[m] = 0.2e-3 + 0.3e-3 * pick(1, 99999) / 100000.0;
      arrival[m] = 1000 * (pick(0, 2) - 1);
    end
  endtask

  // en rises in the window cycle and in the gap cycle by turns, 1 ps after an edge,
  // 1 ps before one, or anywhere between. Every fourth cycle is cut short near the release.
  task automatic draw_enables;
    int     frame;
    int     high_frames;
    longint offset;
    frame = 2;
    cycles = 0;
    while (frame < FRAMES - 8 && cycles < MAX_CYCLES) begin
      case ((cycles / 2) % 3)
        0:       offset = 1;
        1:       offset = 2 * HALF - 1;
        default: offset = pick(2, 2 * HALF - 2);
      endcase
      rise_at[cycles] = opening(frame) + 2 * HALF * (cycles % 2) + offset;

      high_frames = (cycles % 4 == 3) ? pick(1, 3) : pick(12, 50);
      if (frame + high_frames >= FRAMES - 2) begin
        fall_at[cycles] = 0;
        cycles++;
        break;
      end
      offset = pick(1, FRAME - 1);
      if (offset % HALF == 0) offset++;
      fall_at[cycles] = opening(frame + high_frames) + offset;

      frame += high_frames + pick(2, 4);
      cycles++;
    end
  endtask

  // photodiode: 0.5 ns edges at the window's start and end, on time or 1 ns early or late
  task automatic ramp(input real target);
    real start;
    start = iin;
    for (int k = 1; k <= 50; k++) #10 iin = start + (target - start) * k / 50.0;
  endtask

  task automatic drive_pulses;
    for (int m = 0; m < FRAMES; m++) begin
      #(opening(m) + arrival[m] - $time);
      ramp(level[m]);
      #(2 * HALF - 500);
      ramp(I_BASE);
    end
  endtask

  task automatic drive_enable;
    #1000 en = 1'b0;
    for (int c = 0; c < cycles; c++) begin
      #(rise_at[c] - $time) en = 1'b1;
      if (fall_at[c] == 0) break;
      #(fall_at[c] - $time) en = 1'b0;
    end
  endtask

  initial begin
    draw_levels();
    draw_enables();
    fork
      drive_pulses();
      drive_enable();
    join_none
  end

  // misses
  int failures = 0;
  int printed [KINDS];

  initial for (int k = 0; k < KINDS; k++) printed[k] = 0;

  function automatic string kind_name(input int kind);
    case (kind)
      PRE:     return "pre";
      REL:     return "rel";
      RFS:     return "rfs";
      RDY:     return "rdy";
      RNG:     return "rng";
      BETWEEN: return "between-edge";
      RETURN:  return "range-return";
      REARM:   return "re-arm";
      LEVEL:   return "range-level";
      WAKE:    return "wake-up";
      default: return "coverage";
    endcase
  endfunction

  task automatic miss(input int kind, input string text);
    failures++;
    if (printed[kind] < SHOWN) $display("miss: %0.3f ns %s", $realtime / 1000.0, text);
    printed[kind]++;
  endtask

  // the bench's own account of the edges
  int   edges_on;
  logic closing;
  logic counted_close;
  logic released;
  int   after_release;
  logic captured;
  logic shown;
  logic high_phase;

  logic used;
  logic judged;
  real  window_level;
  longint rose_at;
  logic   rose_in_window;

  int checked;
  int low_windows;
  int high_windows;
  int wakes_window;
  int wakes_gap;
  int downs_running;
  int downs_waking;

  initial begin
    {edges_on, after_release} = '0;
    {closing, counted_close, released, captured, shown, high_phase, used, judged} = '0;
    {checked, low_windows, high_windows, wakes_window, wakes_gap, downs_running, downs_waking} = '0;
    rose_at = -1;
    rose_in_window = 1'b0;
  end

  always @(posedge en) begin
    rose_at = $time;
    rose_in_window = ($time - FIRST_EDGE) % FRAME < 2 * HALF;
  end

  always @(negedge en) if ($time > 1000) begin
    if (released) downs_running++;
    else          downs_waking++;
    edges_on = 0;
    after_release = 0;
    {closing, counted_close, released, captured, shown, used, judged} = '0;
  end

  // win and range are read before the edge acts
  always @(posedge clk) begin
    high_phase = 1'b1;
    if (en === 1'b1) begin
      edges_on++;
      if (released) after_release++;
      shown = captured;
      closing = win;
      if (win && released) begin
        captured = used || range;
        if (judged) judge_window(captured);
      end
      counted_close = win && edges_on >= 5;
    end
  end

  // the release, and the start of each window's account once rel has fallen
  always @(negedge clk) begin
    high_phase = 1'b0;
    if (en === 1'b1) begin
      if (counted_close && !released) begin
        released = 1'b1;
        after_release = 0;
        if (rose_in_window) wakes_window++;
        else                wakes_gap++;
      end
      if (closing && released) begin
        #1;
        if (range !== 1'b0) miss(REARM, "range still set after rel fell");
        used = range === 1'b1;
        judged = en === 1'b1;
        window_level = level[($time - FIRST_EDGE + HALF) / FRAME];
      end
    end
  end

  always @(posedge range) used = 1'b1;

  task automatic judge_window(input logic low_range);
    checked++;
    if (low_range) low_windows++;
    else           high_windows++;
    if (window_level >= 0.5e-3 && !low_range)
      miss(LEVEL, $sformatf("window of %0.1f uA read in the high range", window_level * 1e6));
    if (window_level <= 0.2e-3 && low_range)
      miss(LEVEL, $sformatf("window of %0.1f uA read in the low range", window_level * 1e6));
    judged = 1'b0;
  endtask

  // expected outputs
  task automatic compare(input string when);
    logic want_pre, want_rel, want_rfs, want_rdy, want_rng;
    if (en !== 1'b1 || !released) begin
      {want_pre, want_rel, want_rfs, want_rdy, want_rng} = 5'b11000;
    end else begin
      want_pre = 1'b0;
      want_rel = closing && high_phase;
      want_rfs = closing && !high_phase;
      want_rdy = after_release >= 2;
      want_rng = shown;
    end
    if (pre !== want_pre) miss(PRE, $sformatf("pre is %b %s, expected %b", pre, when, want_pre));
    if (rel !== want_rel) miss(REL, $sformatf("rel is %b %s, expected %b", rel, when, want_rel));
    if (rfs !== want_rfs) miss(RFS, $sformatf("rfs is %b %s, expected %b", rfs, when, want_rfs));
    if (rdy !== want_rdy) miss(RDY, $sformatf("rdy is %b %s, expected %b", rdy, when, want_rdy));
    if (rng !== want_rng) miss(RNG, $sformatf("rng is %b %s, expected %b", rng, when, want_rng));
  endtask

  // just after each edge and late in each half cycle, and around every en edge
  always @(clk) begin
    #1 compare(clk ? "after a rising edge" : "after a falling edge");
    #(HALF - 500) compare("late in the half cycle");
  end

  always @(en) if ($time > 1000) #1 compare(en ? "after en rose" : "after en fell");

  // outputs move only on clock edges, or at once when en falls
  always @(pre or rel or rfs or rdy or rng)
    if ($time > 1000 && $time % HALF != 0 && en !== 1'b0)
      miss(BETWEEN, $sformatf("output moved between clock edges (pre %b rel %b rfs %b rdy %b rng %b)",
                              pre, rel, rfs, rdy, rng));

  // the range returns only while rel clears it, or at power-down
  always @(negedge range)
    if ($time > 0 && en === 1'b1 && rel !== 1'b1) miss(RETURN, "range fell while rel was low");

  // wake-up intervals from the rise of en
  always @(negedge pre) if ($time > 1000 && en === 1'b1 && rose_at >= 0) begin
    if ($time - rose_at < 45000 || $time - rose_at > 65000)
      miss(WAKE, $sformatf("pre fell %0.3f ns after en rose", ($time - rose_at) / 1000.0));
  end

  always @(posedge rdy) if ($time > 1000 && en === 1'b1 && rose_at >= 0) begin
    if ($time - rose_at < 60000 || $time - rose_at > 80000)
      miss(WAKE, $sformatf("rdy rose %0.3f ns after en rose", ($time - rose_at) / 1000.0));
  end

  // a run that did not reach its cases fails
  task automatic require(input int count, input int least, input string what);
    if (count < least) miss(COVERAGE, $sformatf("only %0d %s, at least %0d wanted", count, what, least));
  endtask

  initial begin
    #(opening(FRAMES) + HALF);
    require(checked, 300, "windows checked");
    require(low_windows, 100, "windows in the low range");
    require(high_windows, 100, "windows in the high range");
    require(wakes_window, 3, "wake-ups with en rising in the window cycle");
    require(wakes_gap, 3, "wake-ups with en rising in the gap cycle");
    require(downs_running, 3, "power-downs after the release");
    require(downs_waking, 2, "power-downs during wake-up");
    for (int k = 0; k < KINDS; k++)
      if (printed[k] > SHOWN) $display("miss: %0d more %s misses not shown", printed[k] - SHOWN, kind_name(k));
    $display("windows checked %0d, %0d in the low range, %0d in the high range", checked, low_windows,
             high_windows);
    $display("wake-ups %0d from the window cycle and %0d from the gap cycle, power-downs %0d running and %0d waking",
             wakes_window, wakes_gap, downs_running, downs_waking);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
