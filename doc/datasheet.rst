vestrange-tia datasheet
=======================

vestrange-tia is an auto-ranging transimpedance channel for a photodiode, built on IHP
SG13G2 for the optical-pulse receiver of a low-power microcontroller. A push-pull inverter
with shunt rsil feedback (R_H) converts the photodiode current at 60 dBOhm. A pulse that
pulls the output down to the threshold trips a continuous-time comparator, which sets a
range latch. The latch closes a second rsil network (R_L) in parallel with R_H through an
sg13_hv switch whose gate is driven to the 3.3 V rail, and the gain drops to 50 dBOhm. The
range returns to high only at a window boundary. A wake-up block precharges the input, the
output and the PMOS gate to the inverter's trip point, and a SystemVerilog sequencer
releases the precharge, rearms the latch in every frame and reports the range of each
window on ``rng``.

::

    iin --+--------+--------[ inverter ]--------+---- out --- 0.3 pF
          |        +--- R_H (trim) -------------+
          |        +--- R_L (trim) --x--[ hv ]--+
          |                           ^ gate    |
          |                   level shifter     |
          |                           ^ range   |
          |        rel --> range latch          |
          |                           ^ set     |
          |   vpre --> divider --> comparator <-+
          |    ^
          +<-- wake-up: bias stack diode, replica inverter, precharge of in, out and the PMOS gate

    clk, en, win --> sequencer --> pre, rel, rfs, rdy, rng   (reads range from the latch)
    en, trim[2:0] --> static level shifters --> analog blocks directly

The inverter's NMOS gate is tied to the input. The PMOS gate is coupled to the input through
a 2 pF cap_cmim and biased through a 0.5 Mohm rhigh resistor from the bias diode of the
wake-up block, a series stack of the inverter PMOS's own finger, so that both devices amplify
at the lowest supply. A supply-independent reference on rppd (vtia_bias) sinks the stack's
current and the comparator's bias, so that the core's current varies little over the corners (1.91 to 2.23 mA, sign-off run). An sg13_hv NMOS header between vdd
and the inverter cuts the core off in power-down. Both feedback networks carry a 3-bit
trim, set once for each die at test. The drawn core (vtia_core) holds the TIA, both
networks, the range switch with its level shifter, and the comparator.

Operation
---------

The host raises ``win`` for one clock cycle in every 20 ns frame, and the photodiode pulse
arrives at the start of that window. A pulse that drives ``out`` below the threshold, about
0.36 V below the precharge level ``vpre``, moves the channel to the low range. Smaller
pulses are read in the high range. The boundary lies at 376 uA at typ, 355 uA at slow,
501 uA at cold and 398 uA at fast (transfer run), so every pulse of up to 200 uA is read in
the high range at every corner. A 1 mA pulse settles within 5 ns of the crossing at every
corner. A pulse just above the boundary trips the comparator with little overdrive, so the
range changes later, and the output can settle more than 5 ns after the crossing or after
the window closes. On
the clock edge that closes the window the sequencer captures the latch, and ``rng`` shows
that range one cycle later. The host samples ``out`` on the same edge and divides the step
below the dark level by the transimpedance of the range on ``rng``. The latch is released
after the window and is armed again 5 ns before the next window opens.

Pins
----

=========  =========  ==============  ==================================================
Pin        Direction  Level           Function
=========  =========  ==============  ==================================================
iin        input      analog          photodiode current, into the pin
out        output     analog          channel output, drives a 0.3 pF next stage
clk        input      vdd             host clock, 100 MHz
en         input      vdd             enable, asynchronous, low is power-down
win        input      vdd             read window, high for one cycle in every frame
trim[2:0]  input      vdd             static transimpedance trim code
rng        output     vdd             range used in the last window, 1 for the low range
rdy        output     vdd             output valid, high after the precharge releases
vdd        supply     1.08 to 1.32 V  core
vddio      supply     3.0 to 3.6 V    switch drivers
vss        supply     0 V             ground
=========  =========  ==============  ==================================================

``trim[2:0]`` is not stored in the IP. It must be held at the die's code whenever the
channel is enabled.

Operating conditions
--------------------

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

No stress case beyond the recommended range below has been simulated, so no separate
absolute maximum ratings are given. Inside the IP the device limits of the SG13G2 Open Source
Process Specification apply. This does not hold in the bias reference. At each edge of ``pre``
the gate charge of the 20 um pull-down in vtia_bias drives its drain node (preslow) beyond
both rails, so xslowp and xslown carry more than 1.32 V for a moment and the pull-down's
drain junction conducts. The lv devices of the level shifters see at most 0.98 V at
vddio of 3.6 V (Crossing corners, section Range switch and level shifter).

Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================  ======  ======  ======  =====
Condition                   Min     Typ     Max     Unit
==========================  ======  ======  ======  =====
vdd                         1.08    1.2     1.32    V
vddio                       3.0     3.3     3.6     V
temperature                 0       27      85      C
photocurrent in a window    0               1000    uA
load on out                         0.3             pF
clk frequency                       100             MHz
==========================  ======  ======  ======  =====

``en`` must be held low until both supplies are up, in either order. The start-up of the
level shifters and the reset of the sequencer were shown under that condition only (startup
bench, supplies ramped over 100 ns in both orders).

Electrical characteristics
--------------------------

The figures hold over the four sign-off corners below, with the trim code that the die would
receive at test (see `Trim at test`_), the photodiode model of 0.5 pF and 100 Mohm, and the
0.3 pF load. Minimum and maximum are taken over the four corners, and the typical value is
the typ corner.

======  =======  ======  ======  =====  ==========
Corner  Process  vdd     vddio   Temp   Passives
======  =======  ======  ======  =====  ==========
typ     tt       1.2 V   3.3 V   27 C   typical
slow    ss       1.08 V  3.0 V   85 C   wcs
cold    ss       1.08 V  3.6 V   0 C    wcs
fast    ff       1.32 V  3.6 V   0 C    bcs
======  =======  ======  ======  =====  ==========

The source column names the netlist that made each figure. "Extracted core" means that
vtia_core was simulated from the netlist extracted from its layout, while the wake-up block,
divider, latch and static level shifters were schematics with estimated wire loads and the
sequencer ran through d_cosim. "Schematic" means that every block was a schematic. "Model" is
the real-number SystemVerilog model. The run column refers to the runs below.

=============  ================================================================================
Run            Command and record
=============  ================================================================================
sign-off       ``signoff run signoff/vtia.toml``, whole, on 2026-12-25
shifter        ``make shifter`` (Crossing corners, section Range switch and level shifter)
co-simulation  ``make sequencer-cosim`` at typ on 2026-12-24 (Sequencer timing, section Co-simulation check)
transfer       ``make transfer`` on 2026-12-25
=============  ================================================================================

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 7 12 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - High-range transimpedance at 1 MHz
     - 58.69
     - 59.83
     - 60.89
     - dBOhm
     - 58 to 62
     - extracted core
     - sign-off
   * - Low-range transimpedance at 1 MHz
     - 48.74
     - 49.93
     - 51.05
     - dBOhm
     - 48 to 52
     - extracted core
     - sign-off
   * - High-range -3 dB bandwidth
     - 694
     - 881
     - 1066
     - MHz
     - 150 min
     - extracted core
     - sign-off
   * - High-range loop phase margin
     - 73.0
     - 74.9
     - 76.7
     - deg
     - 60 min
     - extracted core
     - sign-off
   * - Low-range loop phase margin
     - 57.4
     - 58.1
     - 58.9
     - deg
     - 45 min
     - extracted core
     - sign-off
   * - Range switch on-resistance over R_L
     - 0.033
     - 0.038
     - 0.049
     -
     - 0.1 max
     - extracted core
     - sign-off
   * - Input noise, high range, 1 kHz to 150 MHz (1)
     - 56.3
     - 56.3
     - 58.4
     - nA rms
     - 90 max
     - extracted core
     - sign-off
   * - Input noise of the bias path, high range (1)
     - 8.70
     - 11.07
     - 12.98
     - nA rms
     - 15 max (3)
     - extracted core
     - sign-off
   * - Window-to-window step of the dark level with the refresh acting (4)
     - 9.8
     - 12.1
     - 18.4
     - nA rms
     - 20 max (3)
     - extracted core
     - sign-off
   * - Settling to 2 % after the threshold crossing, 1 mA pulse
     - 2.10
     - 2.56
     - 3.54
     - ns
     - 5 max
     - extracted core
     - sign-off
   * - Wake-up, en to output within 4 mV of its dark level
     - 79.55
     - 79.57
     - 79.61
     - ns
     - 100 max
     - extracted core
     - sign-off
   * - Core wake-up with the earliest precharge release
     - 45.7
     - 45.8
     - 46.1
     - ns
     - 100 max (3)
     - extracted core
     - sign-off
   * - Quiescent core current, no photocurrent (2)
     - 1.91
     - 2.15
     - 2.23
     - mA
     - 3 max at typ
     - extracted core
     - sign-off
   * - Quiescent power, both rails, no photocurrent (2)
     - 2.07
     - 2.59
     - 2.94
     - mW
     - 3.0 max (3)
     - extracted core
     - sign-off
   * - Power-down current, both rails, fast at 85 C
     -
     -
     - 0.87
     - uA
     - 2 max
     - extracted core
     - sign-off
   * - Output DC level, untrimmed
     - 0.505
     - 0.542
     - 0.607
     - V
     -
     - extracted core
     - sign-off
   * - Threshold depth below vpre
     - 0.323
     - 0.356
     - 0.409
     - V
     - 0.45 max
     - extracted core
     - sign-off
   * - Threshold depth, 10 mismatch samples at typ
     - 0.347
     -
     - 0.368
     - V
     - 0.45 max
     - extracted core
     - sign-off
   * - Core wake-up from the precharge, 10 mismatch samples at typ
     - 65.33
     -
     - 65.36
     - ns
     - 100 max
     - extracted core
     - sign-off
   * - Output shift after 0.6 us of 1 mA windows
     - 1.36
     - 1.56
     - 2.12
     - mV
     - 4 max
     - extracted core
     - sign-off
   * - Gap-level error 100 ns after waking under 1 mA windows
     - 0.23
     - 0.72
     - 1.38
     - mV
     - 4 max
     - extracted core
     - sign-off
   * - Range-return kick, in parts of a 200 uA step
     - 0.63
     - 0.83
     - 1.34
     - %
     - 2 max
     - extracted core
     - sign-off
   * - Trim code found at 27 C, 1.2 V and 3.3 V
     - 1
     - 3
     - 7
     -
     -
     - extracted core
     - sign-off
   * - Range switch gate rise to 90 % of vddio
     - 0.38
     - 0.51
     - 0.78
     - ns
     -
     - schematic
     - shifter
   * - Range switch on-resistance
     - 16.3
     - 20.9
     - 30.8
     - ohm
     -
     - schematic
     - shifter
   * - Settling time, model against transistors
     - 0.05
     - 0.05
     - 5.72
     - %
     - 15 max
     - model
     - sign-off

(1) Estimated from ``.noise`` on the extracted core with ``rfs`` low, so the refresh switch
is open and the PMOS gate is held by its bias resistor alone. ngspice has no periodic noise
analysis. The typical value meets the specification's stretch goal of 65 nA. See `Noise`_
for the contributions.

(2) The inverter's stack diode and the comparator are biased from the supply-independent
reference (vtia_bias), so the current changes little over the corners; the power follows
the supply. The minimum is at slow and the maximum at fast. The specification holds the
current at typ only; the project's power row holds at every corner.

(3) A row of the project, beyond the specification.

(4) Estimated by the tia bench from kT/C of the PMOS gate node and the ``.noise`` of vbp
within the refresh switch's bandwidth, for the part of the gate charge that the 5 ns
refresh renews in each frame (see `Noise`_).

The channel reads every window correctly at all four corners (windows of 0, 10, 100, 200
and 1000 uA, with pulses 1 ns early, on time and 1 ns late), and it starts up at all four
corners with the supplies ramped in either order, again after ``en`` has been low for
10 us, and from the bias reference's zero-current state with the supplies and ``en`` up. The high-range bandwidth meets the
specification's stretch goal of 300 MHz at every corner.

Noise
-----

The input noise is estimated from ``.noise`` on the extracted core from 1 kHz to 150 MHz,
with ``rfs`` low. The tia bench sums the noise of each device to the output, refers it to
the input through the high range's transimpedance, and groups the devices by the nets that
they touch, so that the fingers and strips that Magic extracts from one schematic device
fall into one group. The five largest groups at typ and at fast, the corner with the most
noise, are given below (sign-off run), as root-sum-square parts of the total.

=========================================================  =======  =======  =======
Group                                                      typ      fast     Unit
=========================================================  =======  =======  =======
R_H network, with its trim legs                            48.0     48.8     nA rms
inverter (NMOS, PMOS and the sg13_hv header)               19.3     20.0     nA rms
PMOS gate (bias resistor, kT/C of the 2 pF xcc)            17.9     21.0     nA rms
bias path (reference, stack diode and its sink)            11.1     13.0     nA rms
sg13_hv trim and range switches                            5.2      3.4      nA rms
total, all groups                                          56.3     58.4     nA rms
=========================================================  =======  =======  =======

R_L and its legs add 3.9 nA at typ and 2.8 nA at fast, and every other device less than
1 nA.

While ``rfs`` is high, the refresh switch and a 2.7 kohm rppd join the PMOS gate to vbp for
5 ns of each frame, so part of the gate node's charge is renewed in every frame and the dark
level steps from window to window. The tia bench estimates the step from kT/C of the gate
node and the ``.noise`` of vbp within the switch's bandwidth, each scaled by the part of the
charge that one refresh renews, and refers it to the input. It reads 12.1 nA at typ, 9.8 nA
at slow, 11.3 nA at cold and 18.4 nA at fast (sign-off run), where the stronger switch
renews more of the charge in each frame. kT/C is the larger term at every corner.

Timing
------

The sequencer and the host share ``clk``. The numbered clock edges, the waveforms and the
registers are given in Sequencer timing. The table below collects the figures that the host
must meet or can rely on. E0 is the edge after which ``win`` rises, and E1 closes the window.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Section of Sequencer timing
   * - Clock period
     - 10 ns
     - Frame
   * - Frame, window and gap one cycle each
     - 20 ns
     - Frame
   * - ``win`` setup before E1
     - 1.0 ns min
     - Window sampling
   * - ``win`` hold after E1, and low until after E0 and E2
     - 0.5 ns min
     - Window sampling
   * - ``out`` sampled and range captured
     - at E1
     - Frame
   * - ``rel`` high, from E1 to the next falling edge
     - 5 ns
     - Frame
   * - Latch armed before the next window opens
     - 5 ns
     - Frame
   * - ``rfs`` high, last half of the gap
     - 5 ns
     - Frame
   * - ``rng`` valid, from E2 for two edges
     - 20 ns
     - Frame
   * - ``en`` rising to ``pre`` falling
     - 45 to 65 ns
     - Wake-up
   * - ``en`` rising to ``rdy`` rising
     - 60 to 80 ns
     - Wake-up

The buffers add about 0.1 ns to each interval. The co-simulation deck, with ``en`` rising
at 23 ns, saw ``pre`` fall at 80.1 ns and ``rdy`` rise at 95.1 ns, and measured 5.01 ns
pulses on ``rel`` and ``rfs`` (co-simulation run).

The sequencer's own verification gave the following results in the sign-off run.

=============================================== ========== =====
Check                                           Result     Unit
=============================================== ========== =====
self-checking bench around the model, failures  0
outputs unknown after reset (Icarus)            0
worst setup slack, routed, slow corner          0.404      ns
worst hold slack, routed, fast corner           0.107      ns
detailed routing violations                     0
=============================================== ========== =====

Trim at test
------------

rsil spreads by 0.788 to 1.346 times over process and temperature, which is 4.65 dB against
the 4 dB window of each range, so no fixed resistance holds both ranges at every corner.
Each network is built from one rsil strip of 0.5 x 31 um (435 ohm at typ with its contact
heads). Three legs of 16, 8 and 4 strips tap the midpoint of R_H and weigh 1, 2 and 4 in
conductance, and R_L is the same network at half the resistance. Each ``trim`` bit closes
one leg in both networks through a static sg13_hv NMOS on the output side, and a higher
code lowers the gain. Codes 0 to 7 lower R_H by 1.43 times.

The code is searched once for each die at 27 C, with vdd at 1.2 V and vddio at 3.3 V. Each
of the eight codes is scored by the larger miss of the two ranges from their targets of 59.7
and 49.7 dBOhm, 0.3 dB below nominal, and the code with the least score is kept. Both
networks take the same code, because R_L's legs are cut from the same rsil. The benches
measure every figure at the corner's own supply and temperature with the code found this
way. No pin forces the range, so a tester must read the low range from a window current
that trips the threshold.

The search at typ gave the following transimpedances at 27 C (tia bench, extracted core,
sign-off run). The typical die takes code 3, slow and cold dies (wcs passives) code 6, and
fast dies (bcs passives) code 1.

======  ==========  =========
Code    High range  Low range
======  ==========  =========
0       61.53       51.72
1       60.89       51.05
2       60.33       50.48
3       59.84       49.97
4       59.41       49.52
5       59.02       49.11
6       58.67       48.75
7       58.35       48.42
======  ==========  =========

The first leg weights of 1, 2.1 and 5.2 left a wcs die without a code at 27 C, and a later
span of 1.31 times left the wcs and bcs dies on codes 7 and 0. These cases are recorded in
Design review, section Review of the trim search and the drawn core (case S1), and in Design
failures, section Trim legs that ran out of code.

Power-down and wake-up
----------------------

With ``en`` low the sg13_hv header cuts the inverter from vdd, an lv clamp takes the
photocurrent from the input to vss, the range latch is held reset and the range switch gate
sits at vss. The bias reference, the comparator bias and the divider are off, and vbp, the PMOS
gate, the input and ``out`` rest at vss, so the coupling capacitor keeps
almost its working charge. ``en`` reaches
these blocks directly, so the power-down state does not wait for a clock, and the sequencer
is held in reset with ``pre`` and ``rel`` high. Both rails together draw 0.87 uA at fast and
85 C with the photodiode at its 10 uA base. The host may stop ``clk`` and ``win`` while ``en`` is low.
The start-up bench stops both through its 10 us of power-down and starts them again 120 ns
before ``en`` rises.

When ``en`` rises, the analog blocks power up at once. The precharge switches hold the input
and ``out`` at ``vpre``, which a 1/32 replica of the inverter sets at its trip point, and
hold the PMOS gate at its bias. While ``pre`` is high, three more stacks join the stack
diode and a threefold sink joins its sink, so vbp keeps its level at a quarter of its
impedance. The bias reference starts through its start-up device and, with its extra sinks
and a charging leg on while ``pre`` is high, brings its sink within 1 % of its final current
39 to 48 ns after ``en`` rises over the corners (bias bench, ``make bias``). The inverter is then diode-connected at its own operating point. The sequencer releases the
precharge late in a gap, on the falling edge after a window-closing edge, so that a pulse in
flight does not disturb the stored bias. ``rdy`` rises on the second rising edge after that.
The output is within 4 mV of its dark level 79.6 ns after the rise of ``en`` at every
corner, against the 100 ns of the specification. With the earliest release that the sequencer allows, the
core wakes within 46.1 ns at every corner (wake bench, sign-off run).

In every frame ``rfs`` closes a small switch and a 2.7 kohm rppd from the PMOS gate to its
bias for the last 5 ns of the gap. A train of bright pulses would otherwise move the mean of
the input and shift the stored bias. The refresh renews part of the gate's charge in each
frame, which sets the window-to-window step of the dark level given in `Noise`_.

Typical curves
--------------

The curves below are drawn by ``make plots`` from the records of the sign-off run of
2026-12-25 and from the model's transfer record. The transistor curves are at the typ
corner with trim code 3.

.. figure:: response.png

   Transimpedance against frequency in both ranges, extracted core (tia bench, sign-off run
   of 2026-12-25).

.. figure:: switch.png

   Output, threshold and range latch around a 1 mA window that opens at 220 ns, extracted
   core (channel bench, sign-off run of 2026-12-25).

.. figure:: noise.png

   Input-referred noise density of the high range, estimated from ``.noise`` on the
   extracted core (tia bench, sign-off run of 2026-12-25).

.. figure:: transfer.png

   Transfer curve and reading error of the real-number model at typ. The
   reading is the output step divided by the nominal transimpedance of its range (transfer
   run of 2026-12-25).

In the transfer run at typ the range changes at 376 uA, and the largest reading error is
1.9 % in the high range and 0.8 % in the low range. At the other corners the range changes
between 355 and 501 uA, and the reading error follows the transimpedance's own offset from
its nominal value, up to 13.7 % at cold (Real-number model, section Transfer curve).

Layout
------

The core measures 202 x 106 um and holds 69 MOS devices, 58 resistors and two MIM
capacitors. R_H, R_L and their legs are interdigitated in one rsil array with a dummy strip at
each end, so that the 10 dB ratio and the trim steps hold under gradients. The hv devices
(header, trim and range switches, and the range shifter's hv devices) share one thick-oxide
region inside a substrate ring. Extraction puts 12.8 fF on ``in`` and 48.5 fF on ``out``.

.. figure:: vtia_core.png

   vtia_core, drawn by ``make layout`` and pictured by ``make layout-png``. It passes the
   kit's KLayout DRC and LVS in ``signoff run signoff/core.toml``.

Changes from the 1.8 V form
---------------------------

The channel carries the comparator-switched feedback TIA of N. Czepl, "Optimization of
integrated trans-impedance amplifier for high speed and low noise performance", Master
thesis, Graz University of Technology, 2019, from its 1.8 V form in a 180 nm process to
sg13_lv devices at 1.2 V. The table cites that thesis by its title, shortened to
"Optimization of integrated TIA", and its section. The last column names the row or review
case that covers each change.

.. list-table::
   :header-rows: 1
   :widths: 18 26 38 18

   * - Change
     - 1.8 V form
     - Reason
     - Covered by
   * - PMOS gate AC-coupled through a 2 pF cap_cmim, biased through a 0.5 Mohm rhigh from a
       stack diode
     - Self-biased push-pull inverter with both gates on the input and both devices in
       saturation ("Optimization of integrated TIA", Section 2.1.1)
     - At ss, 1.08 V and 0 C the lv thresholds add up to nearly the whole supply, so a
       self-biased inverter falls into weak inversion and its current and gm drop about
       eightfold. The coupled gate holds both devices in strong inversion. The NMOS stays
       DC-coupled and carries the photocurrent.
     - tia bench at cold; Design review, section First review, case 2
   * - Range switch as an sg13_hv NMOS on the output side of R_L, gate driven to vddio by a
       cross-coupled level shifter
     - Bypass transistor in the feedback, driven from the comparator through a simple
       inverter at 1.8 V ("Optimization of integrated TIA", Section 4.1)
     - A core device driven from a 1.08 V supply has little overdrive above the output
       level at ss, so it would need a large and capacitive width to stay below a tenth of
       R_L. Driven to vddio, the hv switch reaches 0.033 to 0.046 of R_L. On the output side
       its capacitance and gate kick stay off the input node.
     - switch_ratio and settle rows; Design review, section First review, case 5
   * - 3-bit rsil trim in both networks, set at test
     - Fixed feedback resistor, whose closed-loop gain spreads from 57.56 to 62.53 dB over
       the corners ("Optimization of integrated TIA", Section 2.1.1.3, Table 2.1)
     - rsil spreads by 4.65 dB over the corners against the 4 dB window of each range. The
       trim removes the sheet-resistance part (see `Trim at test`_).
     - zt_high and zt_low rows; Design review, cases 1 and S1
   * - sg13_hv NMOS header between vdd and the inverter, driven to vddio, with an input
       clamp
     - Always-on measurement amplifier with no power-down, drawing 39 mW
       ("Optimization of integrated TIA", Section 2.1.1.3, Table 2.1)
     - The receiver is duty-cycled and must draw at most 2 uA in power-down at fast and 85 C.
       An lv gate wide enough for 15 mV of drop at 3 mA leaks close to that budget, and a
       footer lets the inverter PMOS leak through out and the feedback.
     - powerdown row; Design review, section Second review, case 4
   * - Replica precharge of in, out and the PMOS gate, and the bias refresh ``rfs``
     - The inverter sets its own input and output at its trip point through R_F, and the DC
       input and output levels are equal ("Optimization of integrated TIA", Section
       2.1.1.3, Table 2.1)
     - The coupled gate stores its bias on a capacitor with a 0.5 us time constant, far
       longer than the 100 ns wake-up. The precharge starts the inverter at its trip point
       with the capacitor charged. The refresh restores the bias after bright pulses, which
       moved the output by 12.6 mV over a 2 us train without it.
     - wake, bright_train and wake_train rows; Design review, section Second review,
       cases 1 and 2
   * - Range latch and SystemVerilog sequencer
     - Comparator drives the bypass transistor directly ("Optimization of integrated TIA",
       Section 4.1). Section 5.2 names control logic as a need for further gain steps
     - The range must hold through the window, return only at its boundary and be reported
       once per window. The sequencer also times the precharge release and the refresh, and
       arms the latch 5 ns before each window.
     - function and range_return rows; sequencer bench, reset and flow rows; Sequencer
       timing
