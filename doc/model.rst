Real-number model
=================

The model (``vtia_model`` in rtl/vtia_model.sv) is a SystemVerilog view of the channel in
which the output is a real voltage and the photodiode current a real input. It has the
channel's pins, less the supplies, and runs with the sequencer in the loop. It carries the
transimpedance and dominant pole of each range, the range switch as a delay followed by the
low range's settling, the threshold as a depth below the precharge level, and the wake-up
from the precharge. Every figure is taken from block simulations at one corner, and the
defaults are those of the typ corner.

Ports
-----

==========  =========  ===========================================================
Port        Direction  Function
==========  =========  ===========================================================
iin         input      photodiode current into the pin, A (real)
out         output     channel output, V (real)
en          input      enable, low is power-down
pre         input      precharge, from the sequencer
rel         input      range latch release, from the sequencer
rfs         input      bias refresh, from the sequencer; it has no effect in the model
trim[2:0]   input      transimpedance trim code
range       output     range latch, 1 for the low range
==========  =========  ===========================================================

Equations
---------

In the range r (high or low), with the trim code n and the output limited to the range from
V_FLOOR to VDD, the output follows a single pole:

::

    tau_r * d(out)/dt = V_BASE - Z_r * s(n) * (iin - I_BASE) - out
    tau_r = 1 / (2 pi f_r)
    s(n)  = (1 + k * CODE) / (1 + k * n)

Z_r and f_r are the transimpedance at 1 MHz and the -3 dB frequency of the range at the code
CODE, and k is the conductance that each code adds, relative to the network at code 0.
s(n) is a continuous assignment, so it holds from time zero also for a trim that never
changes, such as a variable declared with its value (static-trim bench,
benches/static_trim_tb.sv, model_static_trim row). The
comparator and the latch set ``range`` a time T_DETECT after ``out`` falls below
V_PRE - DEPTH, unless ``rel`` is high or ``en`` low, which always win. The range switch
closes T_SHIFT after ``range`` rises and opens T_SHIFT after it falls. For T_SWITCH_SETTLE
after the switch closes, the output approaches the low range's level with the time constant
that brings it within 2 % of its step (from V_BASE) in exactly that time, from wherever it
stands when the switch closes, and the low range's own pole takes over after that. The time covers the discharge of the input
node, which a 1 mA pulse drives to about 0.96 V while the output sits on its floor.

While ``pre`` is high the output approaches the precharged level V_HELD with the time
constant T_PRECHARGE / ln(V_HELD / 4 mV), so that it lies within 4 mV of it T_PRECHARGE after
the rise of ``en``. With ``en`` low the output is 0 V and the latch is clear.

Figures and their benches
-------------------------

The model bench (``model``, a command bench of signoff/vtia.toml, benches/model.py) runs
three block decks through the corner's header and netlist, with the extracted core, and
passes their figures to the model as parameters.

================  ============  ==========================================================
Parameter         Deck          Measurement
================  ============  ==========================================================
CODE, k           model_core    trim search at 27 C, 1.2 V and 3.3 V, the same as the tia
                                bench; k from the high range at codes 0 and 7
V_BASE, V_PRE     model_core    out and vpre at the operating point, 10 uA base
Z_r, f_r          model_core    AC transimpedance at 1 MHz and its -3 dB frequency, range
                                held through the level shifter
V_FLOOR           model_core    lowest out under a 1 mA step in the high range
T_SHIFT           model_core    range to the switch gate at half of vddio
T_SWITCH_SETTLE   model_core    switch gate at half of vddio to out within 2 % of its step,
                                range driven 1.5 ns into a 1 mA step
DEPTH             threshold     vpre minus out where the latch sets, on a slow ramp
T_DETECT          threshold     comparator and latch delays on a 1 V/ns step through vth
T_PRECHARGE       wake          en to out within 4 mV of its precharged level
V_HELD            wake          out during the precharge
================  ============  ==========================================================

The bench then runs one frame in the model under Icarus and on the transistors in
ngspice (benches/frame.sp: the channel with the sequencer through d_cosim, wake-up, then a
1 mA pulse on time in the window that opens at 100 ns). Both records are read by the channel
bench's own settling measure, from the threshold crossing to the output within 2 % of its
step, and the bench prints the difference of the two settling times over the transistors'
own as settle_err_pct.

Agreement
---------

The last whole sign-off run (``signoff run signoff/vtia.toml``, 2026-12-25) gave these
figures, with the transistor frame on the extracted core.

==========================  ========  ========  ========  ========
Figure                      typ       slow      cold      fast
==========================  ========  ========  ========  ========
CODE                        3         7         7         1
Z_high, ohm                 980.3     1107.6    859.7     875.5
Z_low, ohm                  313.8     356.9     273.5     278.4
f_high, MHz                 881       694       909       1066
f_low, MHz                  2001      1728      2140      2207
DEPTH, V                    0.356     0.375     0.409     0.323
T_DETECT, ns                1.08      1.50      1.46      0.86
T_SHIFT, ns                 0.63      1.03      0.94      0.45
T_SWITCH_SETTLE, ns         0.86      1.05      0.69      0.75
T_PRECHARGE, ns             24.1      35.8      31.9      25.5
settling, model, ns         2.559     3.575     3.085     2.057
settling, transistors, ns   2.560     3.540     2.918     2.103
settle_err_pct              0.05      0.96      5.72      2.19
==========================  ========  ========  ========  ========

T_DETECT is taken on a 1 V/ns step through vth. In an earlier run of the same frame the
comparator and latch set the range 0.01 to 0.16 ns sooner than T_DETECT, since the output of
the frame falls faster and further than the step. The model is late at cold by 0.17 ns, the
largest error of the four.

Transfer curve
--------------

``make transfer`` runs the model bench's block decks at each corner and then the model alone
over 81 window levels from 10 uA to 1 mA, spaced evenly on a log scale, with the sequencer in
the loop. The host's reading is taken at the window-closing edge as the output's step below
its level before the window, divided by the nominal transimpedance (1000 ohm or 316.2 ohm)
of the range that ``rng`` shows. Its last run, on 2026-12-25, gave the following.

======  =====  =================  ======================  ======================
Corner  Code   Range changes at   Largest error, high     Largest error, low
======  =====  =================  ======================  ======================
typ     3      376 uA             1.9 %                   0.8 %
slow    7      355 uA             10.4 %                  12.7 %
cold    7      501 uA             13.7 %                  13.4 %
fast    1      398 uA             12.1 %                  11.8 %
======  =====  =================  ======================  ======================

The error is the transimpedance's own offset from its nominal value at the corner, since the
model is linear in each range. The trim is set at 27 C, so at slow (85 C) and cold (0 C) the
reading carries the rsil temperature coefficient, and at fast its remaining process spread.
A host that needs a better reading calibrates the gain of each range at its temperature. The
range changes between 355 and 501 uA, so that every window up to 200 uA is read in the high
range and every window above 501 uA in the low range. No level failed to read.
