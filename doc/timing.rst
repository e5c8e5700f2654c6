Sequencer timing
================

The sequencer (``vtia_sequencer``) is a small synchronous block on the host's
100 MHz clock. It releases the precharge after wake-up, rearms the range latch
once in every frame, and hands the range of each window to the host on ``rng``.
The host and the sequencer share ``clk``, and every rising edge is numbered
below so that both sides refer to the same instants.

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
clk     input      host clock, 100 MHz, 10 ns period
en      input      enable, asynchronous, low is power-down
win     input      read window, high for one clock cycle in every 20 ns frame
range   input      range latch output, 1 for the low range, asynchronous
pre     output     precharge of the TIA input, output and PMOS gate
rel     output     range latch release, reset-dominant
rfs     output     refresh of the PMOS bias, high in the second half of a gap
rdy     output     output valid
rng     output     range used in the last window, 1 for the low range
======  =========  ==========================================================

Frame
-----

A frame is two clock cycles. The host raises ``win`` just after the rising
edge E0 and lowers it just after E1, so the window is the cycle E0..E1 in
which ``win`` is high. The photodiode pulse arrives at the start of the
window. E1 closes the window, and at E1 the sequencer samples ``win`` high,
captures ``range`` and raises ``rel``. The host samples the analog output at
the same edge. ``rel`` falls on the next falling edge, 5 ns before the next
window opens, so the latch is armed for a pulse that arrives early. ``rfs`` is
high for the last half of the gap, from that falling edge to E2, while the
input is at rest. ``rng`` shows the captured range from E2 until the next
window has been read, two edges later.

In the diagram one character is 0.5 ns. The three photodiode rows mark the
arrival of a pulse 1 ns early, on time and 1 ns late. The channel benches hold each pulse
for 10 ns, and the rows are drawn 2 ns long to keep the diagram readable.
The ``range`` and ``rng`` rows show a window read in the low range after a
window read in the high range.

::

                         E0                  E1                  E2                  E3
                          _________           _________           _________
   clk         __________|         |_________|         |_________|         |_________|
                           ___________________                     ___________________
   win         ___________|                   |___________________|
                                             ^ win sampled high, range captured, out sampled
                        ___                                     ___
   pd early    ________|   |___________________________________|   |__________________
                          ___                                     ___
   pd on time  __________|   |___________________________________|   |________________
                            ___                                     ___
   pd late     ____________|   |___________________________________|   |______________
                                ______________
   range       ________________|              |_______________________________________
                                              _________
   rel         ______________________________|         |______________________________
               __________                               _________
   rfs                   |_____________________________|         |____________________
                                                                  ____________________
   rng         __________________________________________________|

A pulse 1 ns early arrives 4 ns after ``rel`` fell and still sets the latch.
A pulse 1 ns late leaves 9 ns to E1 for the range switch and the settling of
the output.

Window sampling
---------------

``win`` is sampled by a rising-edge register at the pin. The host must keep it
stable from 1.0 ns before E1 to 0.5 ns after it, and must likewise hold it low
until 0.5 ns after E0 and after E2, so that exactly one edge of each frame
sees it high. The diagram shows E1 at 0.1 ns a character.

::

                                             E1
                                              ____________________
   clk         ______________________________|
               ___________________________________
   win                                            |_______________
                                   |<--1.0-->|<.5>|
                                      setup    hold
                                                 _________________
   rel         _________________________________|
               ____________________________________
   range                                           |______________
                                             |<--->| release loop

``range`` is captured on the same edge that raises ``rel``, and ``rel`` clears
the latch. The capture meets its hold time only because the clear travels
through the gap register, the output decode, the buffer and the latch, about
0.3 ns at typical. The flow must check this loop as a hold path on ``range``,
with a minimum input delay no larger than that loop.

Registers
---------

Every register clears to 0 when the synchronised reset is asserted, and the
outputs are decoded from the registers so that the all-zero state is the
power-down state.

=============  =======  ======================================================
Register       Edge     Function
=============  =======  ======================================================
sync[1:0]      rising   two-stage synchroniser of en, cleared by en low
count[1:0]     rising   precharge count, saturates at 3 (``counted``)
gap            rising   ``win`` of the previous cycle, high in the gap cycle
late           falling  ``gap`` half a cycle later
active         falling  set at the first ``gap`` falling edge after ``counted``
settled        rising   ``active`` one edge later
ready          rising   ``settled`` one edge later, drives ``rdy``
range_capture  rising   ``range`` at a window-closing edge once active
range_shown    rising   ``range_capture`` one edge later, drives ``rng``
=============  =======  ======================================================

The outputs are decoded as follows.

======  =====================================
Output  Decode
======  =====================================
pre     ``!active``
rel     ``!active || (gap && !late)``
rfs     ``active && gap && late``
rdy     ``ready``
rng     ``range_shown``
======  =====================================

Each output term changes with one register at a time, except at the release,
where ``active`` and ``late`` switch on the same falling edge and both drive
``rel`` down and ``rfs`` up. The decode is therefore free of glitches.

Wake-up
-------

While ``en`` is low the sequencer is held in reset, with ``pre`` and ``rel``
high and ``rfs``, ``rdy`` and ``rng`` low. The analog blocks take ``en``
directly, so the power-down state of the channel does not depend on the
clock. When ``en`` rises, the reset is released through the two-stage
synchroniser (``run``). After three more rising edges the count is complete,
and the precharge is released late in the next gap, on the falling edge after
a window-closing edge. ``pre`` and ``rel`` fall together at that edge, so a
pulse that is arriving does not disturb the stored bias, and ``rfs`` is high
for the rest of that gap. ``rdy`` rises on the second rising edge after ``pre``
falls. Until ``pre`` falls, ``rel`` stays high, ``rfs`` low and ``rng`` 0. The
range of the first window after the release is shown on ``rng`` one cycle
after ``rdy`` rises.

The precharge is released only after a window. If the host never raises
``win``, ``pre`` stays high and ``rdy`` stays low.

The diagram shows the case of the co-simulation testbench, with ``en`` rising
at 23 ns and one character to 1 ns. P5 opens a window and P6 closes it.

::

                    P1        P2        P3        P4        P5        P6        P7        P8
                     ____      ____      ____      ____      ____      ____      ____      ____
   clk         _____|    |____|    |____|    |____|    |____|    |____|    |____|    |____|    |__
                   _______________________________________________________________________________
   en          ___|
                      _________           _________           _________           _________
   win         ______|         |_________|         |_________|         |_________|         |______
                               ___________________________________________________________________
   run         _______________|
   count        0              0         1         2         3
               ____________________________________________________________
   pre                                                                     |______________________
               ____________________________________________________________                ____
   rel                                                                     |______________|    |__
                                                                            ____
   rfs         ____________________________________________________________|    |_________________
                                                                                           _______
   rdy         ___________________________________________________________________________|

The wake-up time depends on the phase of ``en`` against the clock and on the
phase of the frame at the end of the count. It is longest when ``en`` just
misses a rising edge, or the first synchroniser stage resolves low, and the
count ends on a window-opening edge.

================================  ==========  ==========
Interval from the rise of en      Shortest    Longest
================================  ==========  ==========
first synchroniser edge (P1)      0 ns        10 ns
reset released (P2)               10 ns       20 ns
count complete (P5)               40 ns       50 ns
``pre`` and ``rel`` fall          45 ns       65 ns
``rdy`` rises                     60 ns       80 ns
================================  ==========  ==========

The buffers add about 0.1 ns to each figure. The longest enable-to-``rdy``
time is therefore 80 ns, and the output has 35 ns from the release of the
precharge to settle within the 100 ns wake-up limit.

Power-down and start of simulation
----------------------------------

A falling ``en`` resets every register at once, without a clock, and the
outputs return to the power-down state within the buffer delay. ``en`` must
stay low until both supplies are up, which also resets the sequencer from
power-up.

In co-simulation, d_cosim holds all five outputs low until the Verilator
model is first evaluated, and Verilator fires no edge at time zero. Because
the reset state is the all-zero register state, the model is already reset
before the first edge of ``en``. The bridges deliver their initial values at
time zero, which evaluates the model, so ``pre`` and ``rel`` are high from
about 75 ps into the transient.

Co-simulation check
-------------------

The deck benches/sequencer_cosim.sp runs the sequencer alone through d_cosim, with its
bridges and output buffers, and checks the edges above against a stand-in for the latch.
It is run by ``make sequencer-cosim`` outside CI. Its last run, at typ on 2026-12-24,
gave the figures below with no error.

=====================================  =========
Figure                                 Value
=====================================  =========
``pre`` falls, ``en`` rising at 23 ns  80.1 ns
``rdy`` rises                          95.1 ns
``rel`` and ``rfs`` pulse width        5.01 ns
``rng`` in every window                correct
errors                                 0
=====================================  =========
