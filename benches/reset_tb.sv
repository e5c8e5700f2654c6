// Reset test of the sequencer alone. Icarus starts every register at X, so the reset
// itself must make the outputs known.

`timescale 1ps / 1fs

module vtia_reset_case #(
  parameter logic LEVEL = 1'bx,
  parameter bit RUNNING = 1'b0,
  parameter bit FROM_RUN = 1'b0
) (
  output int unknowns
);

  localparam longint HALF = 5000;
  localparam int SHOWN = 2;

  // start of the reset and the rise of en after it
  localparam longint RESET_AT = FROM_RUN ? 300700 : 1000;
  localparam longint KNOWN_AT = RESET_AT + 110000;
  localparam longint RISE_AT = RESET_AT + 123300;
  localparam longint WATCH_UNTIL = RISE_AT + 300000;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic win = 1'bx;
  logic range = 1'bx;
  logic pre, rel, rfs, rdy, rng;

  vtia_sequencer sequencer (
    .clk(clk), .en(en), .win(win), .range(range),
    .pre(pre), .rel(rel), .rfs(rfs), .rdy(rdy), .rng(rng)
  );

  logic clock_on = 1'b0;
  logic host_on = 1'b0;
  logic watching = 1'b0;
  logic opening = 1'b1;
  int   window = 0;
  int   printed = 0;
  bit   released = 1'b0;

  initial unknowns = 0;

  // clock, window and a latch stand-in that sets in every third window and clears on rel
  always #HALF if (clock_on) clk = !clk;

  always @(posedge clk) if (host_on) begin
    opening = !opening;
    if (opening) window++;
    #200 win = opening;
    if (opening && window % 3 == 1) #1800 if (!rel) range = 1'b1;
  end

  always @(posedge rel) if (host_on) range = 1'b0;

  string name;

  initial name = $sformatf("inputs at %b, clock %s, %s", LEVEL, RUNNING ? "running" : "stopped",
                           FROM_RUN ? "after a run" : "from power-up");

  task automatic count(input string when);
    logic [4:0] outputs;
    int found;
    outputs = {pre, rel, rfs, rdy, rng};
    found = 0;
    for (int k = 0; k < 5; k++) if ($isunknown(outputs[k])) found++;
    if (found > 0 && printed < SHOWN) begin
      $display("miss: %s, %0d outputs unknown %s at %0.3f ns (pre %b rel %b rfs %b rdy %b rng %b)",
               name, found, when, $realtime / 1000.0, pre, rel, rfs, rdy, rng);
      printed++;
    end
    unknowns += found;
  endtask

  // while en is high with known inputs
  always @(clk) if (watching) begin
    #1 count("after a clock edge");
    #(HALF / 2) count("in the half cycle");
  end

  always @(negedge pre) if (watching && en === 1'b1) released = 1'b1;

  initial begin
    if (FROM_RUN) begin
      #1000 en = 1'b0;
      {clk, win, range} = 3'b000;
      clock_on = 1'b1;
      host_on = 1'b1;
      #32300 en = 1'b1;
      watching = 1'b1;
      #(RESET_AT - $time) en = 1'b0;
      watching = 1'b0;

      // inputs go to their level after en has fallen
      #1000;
      host_on = 1'b0;
      clock_on = RUNNING;
      if (!RUNNING) clk = LEVEL;
      win = LEVEL;
      range = LEVEL;
    end else begin
      if (RUNNING) begin
        clk = 1'b0;
        clock_on = 1'b1;
      end else begin
        clk = LEVEL;
      end
      win = LEVEL;
      range = LEVEL;
      #(RESET_AT) en = 1'b0;
    end

    // en held low for 100 ns
    #(RESET_AT + 20000 - $time) count("20 ns into the reset");
    #40000 count("60 ns into the reset");
    #40000 count("100 ns into the reset");

    #(KNOWN_AT - $time);
    if (!clock_on) begin
      clk = 1'b0;
      clock_on = 1'b1;
    end
    {win, range} = 2'b00;
    opening = 1'b1;
    host_on = 1'b1;

    #(RISE_AT - $time) en = 1'b1;
    watching = 1'b1;
    #1 count("just after en rose");
    #(WATCH_UNTIL - $time) watching = 1'b0;
    if (!released) begin
      $display("miss: %s, the precharge was never released after the reset", name);
      unknowns++;
    end
  end

endmodule

module vtia_reset_bench;

  localparam logic [2:0] LEVELS = 3'b10x;
  localparam int CASES = 12;

  int unknowns [CASES];

  // clk, win and range at X, 0 or 1 while en is low, with the clock stopped at that
  // level or running, from power-up or after a run

  for (genvar level = 0; level < 3; level++) begin : level_case
    for (genvar running = 0; running < 2; running++) begin : clock_case
      for (genvar from_run = 0; from_run < 2; from_run++) begin : start_case
        vtia_reset_case #(
          .LEVEL(LEVELS[level]),
          .RUNNING(running),
          .FROM_RUN(from_run)
        ) test (
          .unknowns(unknowns[4 * level + 2 * running + from_run])
        );
      end
    end
  end

  initial begin
    int total;
    #1000000;
    total = 0;
    for (int k = 0; k < CASES; k++) total += unknowns[k];
    $display("reset cases %0d", CASES);
    $display("unknowns = %0d", total);
    $finish;
  end

endmodule
