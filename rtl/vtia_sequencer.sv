// Every register clears to 0, and the outputs are decoded from them so that
// the all-zero state is the power-down state (pre and rel high). A simulator
// that starts its registers at 0 without an edge on en is then already reset.

module vtia_sequencer (
  input  logic clk,
  input  logic en,
  input  logic win,
  input  logic range,
  output logic pre,
  output logic rel,
  output logic rfs,
  output logic rdy,
  output logic rng
);

  localparam logic [1:0] PRECHARGE_CYCLES = 2'd3;

  logic [1:0] sync;
  logic       run;
  logic [1:0] count;
  logic       counted;
  logic       gap;
  logic       late;
  logic       active;
  logic       settled;
  logic       ready;
  logic       range_capture;
  logic       range_shown;

  // reset synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // precharge count
  always_ff @(posedge clk or negedge run) begin
    if (!run)          count <= 2'd0;
    else if (!counted) count <= count + 2'd1;
  end

  assign counted = (count == PRECHARGE_CYCLES);

  // gap cycle after each window
  always_ff @(posedge clk or negedge run) begin
    if (!run) gap <= 1'b0;
    else      gap <= win;
  end

  // falling-edge half of the gap and the precharge release
  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      late   <= 1'b0;
      active <= 1'b0;
    end else begin
      late <= gap;
      if (gap && counted) active <= 1'b1;
    end
  end

  // output valid two rising edges after the release
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      settled <= 1'b0;
      ready   <= 1'b0;
    end else begin
      settled <= active;
      ready   <= settled;
    end
  end

  // range register and its second stage against metastability
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      range_capture <= 1'b0;
      range_shown   <= 1'b0;
    end else begin
      if (win && active) range_capture <= range;
      range_shown <= range_capture;
    end
  end

  // Each term changes with one register at a time, so the decode is
  // glitch-free. At the release, active and late switch on the same
  // falling edge and both move rel down and rfs up.
  assign pre = !active;
  assign rel = !active || (gap && !late);
  assign rfs = active && gap && late;
  assign rdy = ready;
  assign rng = range_shown;

endmodule
