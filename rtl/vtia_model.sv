// Real-number model of the vtia channel. Every figure is taken from the block
// benches at one corner, and the defaults are those of the typ corner.

`timescale 1ps / 1fs

module vtia_model #(
  // operating point at the 10 uA photodiode base
  parameter real VDD = 1.2,
  parameter real I_BASE = 10e-6,
  parameter real V_BASE = 0.5396,
  parameter real V_PRE = 0.5484,
  parameter real V_HELD = 0.5432,
  parameter real V_FLOOR = 0.0078,

  // transimpedance and dominant pole of each range at the code CODE
  parameter real ZT_HIGH = 976.5,
  parameter real ZT_LOW = 313.2,
  parameter real POLE_HIGH = 888.8e6,
  parameter real POLE_LOW = 2102.1e6,
  parameter integer CODE = 3,
  parameter real TRIM_STEP = 0.0631,

  // range switch
  parameter real DEPTH = 0.367,
  parameter real T_DETECT = 1.07e-9,
  parameter real T_SHIFT = 0.63e-9,
  parameter real T_SWITCH_SETTLE = 0.81e-9,

  // wake-up
  parameter real T_PRECHARGE = 13.8e-9,

  parameter real STEP = 5e-12
) (
  input  real        iin,
  output real        out,
  input  logic       en,
  input  logic       pre,
  input  logic       rel,
  input  logic       rfs,
  input  logic [2:0] trim,
  output logic       range
);

  localparam real PI = 3.141592653589793;
  localparam real SETTLE_BAND = 0.02;
  localparam real WAKE_BAND = 4e-3;

  // time constants
  localparam real TAU_HIGH = 1.0 / (2.0 * PI * POLE_HIGH);
  localparam real TAU_LOW = 1.0 / (2.0 * PI * POLE_LOW);
  localparam real TAU_PRECHARGE = T_PRECHARGE / $ln(V_HELD / WAKE_BAND);

  real  scale;
  real  target;
  real  tau;
  real  threshold;
  real  closed_at;
  real  tau_switch;
  real  low_level;
  real  band;
  logic below;
  logic detected;
  logic gate;

  // legs of weight 1, 2 and 4 add conductance in equal steps
  assign scale = (1.0 + TRIM_STEP * CODE) / (1.0 + TRIM_STEP * trim);

  assign threshold = V_PRE - DEPTH;

  // comparator and latch, reset-dominant
  always_comb below = en && (out < threshold);
  always @(below) detected <= #(T_DETECT * 1e12) below;

  always @(posedge detected or posedge rel or negedge en) begin
    if (!en || rel) range <= 1'b0;
    else            range <= 1'b1;
  end

  always @(negedge rel) if (en && detected) range <= 1'b1;

  // level shifter and hv switch
  always @(range) gate <= #(T_SHIFT * 1e12) range;

  // out is within 2 % of its step T_SWITCH_SETTLE after the switch closes
  always @(posedge gate) begin
    closed_at = $realtime * 1e-12;
    low_level = V_BASE - ZT_LOW * scale * (iin - I_BASE);
    band = SETTLE_BAND * $abs(V_BASE - low_level);
    if ($abs(low_level - out) > band) tau_switch = T_SWITCH_SETTLE / $ln($abs(low_level - out) / band);
    else                              tau_switch = TAU_LOW;
  end

  initial begin
    range = 1'b0;
    detected = 1'b0;
    gate = 1'b0;
    closed_at = 0.0;
    tau_switch = TAU_LOW;
    out = 0.0;
  end

  // output: power-down, precharge, then the range in use; rfs restores a bias
  // that the model does not carry, so it has no effect here
  always #(STEP * 1e12) begin
    if (!en) begin
      out = 0.0;
    end else begin
      if (pre) begin
        target = V_HELD;
        tau = TAU_PRECHARGE;
      end else if (gate) begin
        target = V_BASE - ZT_LOW * scale * (iin - I_BASE);
        tau = ($realtime * 1e-12 - closed_at < T_SWITCH_SETTLE) ? tau_switch : TAU_LOW;
      end else begin
        target = V_BASE - ZT_HIGH * scale * (iin - I_BASE);
        tau = TAU_HIGH;
      end
      out = target + (out - target) * $exp(-STEP / tau);
      if (out < V_FLOOR) out = V_FLOOR;
      if (out > VDD) out = VDD;
    end
  end

endmodule
