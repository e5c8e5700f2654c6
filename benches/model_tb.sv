// One photodiode pulse a window, levels read from a file, around the sequencer
// and the model. The clock, window and enable follow the channel decks.

`timescale 1ps / 1fs

module vtia_model_bench;

  parameter real VDD = 1.2;
  parameter real V_BASE = 0.5396;
  parameter real V_PRE = 0.5484;
  parameter real V_HELD = 0.5432;
  parameter real V_FLOOR = 0.0078;
  parameter real ZT_HIGH = 976.5;
  parameter real ZT_LOW = 313.2;
  parameter real POLE_HIGH = 888.8e6;
  parameter real POLE_LOW = 2102.1e6;
  parameter integer CODE = 3;
  parameter real TRIM_STEP = 0.0631;
  parameter real DEPTH = 0.367;
  parameter real T_DETECT = 1.07e-9;
  parameter real T_SHIFT = 0.63e-9;
  parameter real T_SWITCH_SETTLE = 0.81e-9;
  parameter real T_PRECHARGE = 13.8e-9;

  localparam real I_BASE = 10e-6;

  logic clk = 1'b1;
  logic en = 1'b0;
  logic win = 1'b0;
  logic range;
  logic pre, rel, rfs, rdy, rng;
  real  iin = I_BASE;
  real  out;

  vtia_sequencer sequencer (
    .clk(clk), .en(en), .win(win), .range(range),
    .pre(pre), .rel(rel), .rfs(rfs), .rdy(rdy), .rng(rng)
  );

  vtia_model #(
    .VDD(VDD), .I_BASE(I_BASE), .V_BASE(V_BASE), .V_PRE(V_PRE), .V_HELD(V_HELD), .V_FLOOR(V_FLOOR),
    .ZT_HIGH(ZT_HIGH), .ZT_LOW(ZT_LOW), .POLE_HIGH(POLE_HIGH), .POLE_LOW(POLE_LOW),
    .CODE(CODE), .TRIM_STEP(TRIM_STEP), .DEPTH(DEPTH), .T_DETECT(T_DETECT),
    .T_SHIFT(T_SHIFT), .T_SWITCH_SETTLE(T_SWITCH_SETTLE), .T_PRECHARGE(T_PRECHARGE)
  ) channel (
    .iin(iin), .out(out), .en(en), .pre(pre), .rel(rel), .rfs(rfs),
    .trim(CODE[2:0]), .range(range)
  );

  // host clock and window
  always #5000 clk = !clk;

  initial begin
    #200;
    forever begin
      win = 1'b1;
      #10000 win = 1'b0;
      #10000;
    end
  end

  initial #10550 en = 1'b1;

  // photodiode: 0.5 ns edges at the window's start and end
  task automatic ramp(input real level);
    real start;
    start = iin;
    for (int k = 1; k <= 50; k++) #10 iin = start + (level - start) * k / 50.0;
  endtask

  integer levels;
  integer record;
  integer first;
  integer stop;
  string  levels_file;
  string  record_file;
  real    level;

  initial begin
    if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "no +levels file");
    if (!$value$plusargs("record=%s", record_file)) $fatal(1, "no +record file");
    if (!$value$plusargs("first=%d", first)) $fatal(1, "no +first window");
    if (!$value$plusargs("stop=%d", stop)) $fatal(1, "no +stop time in ns");
    levels = $fopen(levels_file, "r");
    if (levels == 0) $fatal(1, "cannot read %s", levels_file);
    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "cannot write %s", record_file);
    $fdisplay(record, "time out threshold iin win rel range rng rdy pre");

    #(first * 20000);
    while ($fscanf(levels, "%f", level) == 1) begin
      ramp(level);
      #9500 ramp(I_BASE);
      #9500;
    end
  end

  // record every 10 ps, and stop
  always #10 $fdisplay(record, "%e %.7e %.7e %e %0d %0d %0d %0d %0d %0d", $realtime * 1e-12,
                       out, channel.threshold, iin, win, rel, range, rng, rdy, pre);

  initial begin
    #1;
    wait (stop > 0);
    #(stop * 1000 - 1);
    $fclose(record);
    $finish;
  end

endmodule
