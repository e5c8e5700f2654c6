// The model with its trim held static from the declaration, as an integrator who ties the
// code to a variable with an initial value would hold it: that value reaches the model
// with no event at time zero. Around the sequencer, one 1 mA window on time must read
// in the low range with the low range's step at the window-closing edge.

`timescale 1ps / 1fs

module vtia_static_trim_bench;

  localparam real I_BASE = 10e-6;
  localparam real I_PULSE = 1e-3;

  // the model's typ defaults, which this bench leaves in place
  localparam real V_BASE = 0.5396;
  localparam real ZT_LOW = 313.2;

  // 4 mV is 2 % of a 200 uA high-range step; 2 % of the step is the settling band
  localparam real DARK_BAND = 4e-3;
  localparam real STEP_BAND = 0.02;

  // clock edges rise at 10 ns + 10 ns * n, window m is high from 0.2 ns + 20 ns * m for
  // 10 ns, so window 10 closes on the rising edge at 210 ns and is reported at 220 ns
  localparam longint PULSE_START = 200000;
  localparam longint PULSE_END = 210000;
  localparam longint CLOSE_EDGE = 210000;
  localparam longint REPORT_EDGE = 220000;

  logic clk = 1'b1;
  logic en = 1'b0;
  logic win = 1'b0;
  logic [2:0] trim = 3;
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
    .trim(trim), .range(range)
  );

  always #5000 clk = !clk;

  initial begin
    #200;
    forever begin
      win = 1'b1;
      #10000 win = 1'b0;
      #10000;
    end
  end

  initial #45000 en = 1'b1;

  // photodiode: 0.5 ns edges, the pulse on time in window 10 as in the model bench, falling
  // from the window-closing edge
  task automatic ramp(input real level);
    real start;
    start = iin;
    for (int k = 1; k <= 50; k++) #10 iin = start + (level - start) * k / 50.0;
  endtask

  initial begin
    #PULSE_START ramp(I_PULSE);
    #(PULSE_END - $time) ramp(I_BASE);
  end

  int  failures = 0;
  real dark;
  real step;
  real expected;

  task automatic miss(input string text);
    failures++;
    $display("miss: %0.3f ns %s", $realtime / 1000.0, text);
  endtask

  initial begin
    expected = ZT_LOW * (I_PULSE - I_BASE);

    #(PULSE_START - 100);
    dark = out;
    if (rdy !== 1'b1) miss("rdy is not high before the lit window");
    if ($abs(dark - V_BASE) > DARK_BAND)
      miss($sformatf("dark level %0.4f V, expected %0.4f V", dark, V_BASE));

    #(CLOSE_EDGE - 100 - $time);
    step = dark - out;
    $display("step at the window-closing edge %0.4f V, expected %0.4f V", step, expected);
    if (range !== 1'b1) miss("range is not set at the window-closing edge");
    if ($abs(step - expected) > STEP_BAND * expected)
      miss($sformatf("step %0.4f V at the window-closing edge, expected %0.4f V", step, expected));

    #(REPORT_EDGE + 1000 - $time);
    if (rng !== 1'b1) miss("rng does not report the low range for the lit window");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
