Design failures
===============

Each entry records a failure met while designing, its cause and the change that followed.
Figures name the run that produced them. Entries that are still open say so and are also
listed in signoff/pending.

Trim legs in plain parallel
---------------------------

A trim of 4.7 % steps with every leg in parallel with the whole network needs legs of 21, 10.6
and 5.3 times the network resistance. In rsil at 7 ohm/sq and the minimum width of 0.5 um the
high-range legs alone came to 3.2 mm of resistor, and the kit model gives each long leg about
170 fF of area and edge capacitance on in and out, more than the whole output node budget.
The legs now tap the midpoint of each network, so legs of 5.1, 2.4 and 0.95 times the network
resistance give steps of 3 to 5 % over codes 0 to 7, and their capacitance sits on the midpoint.

Settling read after an early pulse had ended
--------------------------------------------

The first channel run at typ printed settle_ns = 10.5 ns. The final value of the step was read
at the end of the window, but a pulse 1 ns early has already fallen by then, so the output was
recovering and the band was never reached. The channel record check now reads the final value
before the pulse falls or the window ends, whichever comes first, and has a test case for an
early pulse. The same record then gave 1.86 ns.

Cascoded pull-downs alone do not speed up the level shifter
-----------------------------------------------------------

At cold (vdd 1.08 V, vddio 3.6 V) the lv pull-downs under hv cascodes still flipped the
shifter slowly, because the hv cascode, with only vdd on its gate, limits the stack current to
about the current of a plain hv pull-down. The pull-ups were made self-limiting instead: each
side has a second hv PMOS in series that a buffered copy of its own node switches off, so a
pull-down only fights a small keeper. The shifter bench then gave a rise of 0.76 ns at cold and
0.85 ns at slow against 1.0 ns.

Weak keepers on a vdd-first ramp
--------------------------------

With keepers of 0.3/2 um the trim gate tg rose to 1.07 V during a vdd-first supply ramp at ff
and 85 C, because the shifter state was not held while vddio was still low. The keepers were
raised to 0.5/1 um, which cost 0.01 ns of rise at slow.

Bias drift under a bright train
-------------------------------

With the PMOS gate held only by its 0.5 Mohm bias resistor, 2 us of 1 mA windows left the
output 12.6 mV away from its dark level at the next window's sampling instant (train bench at
typ with the refresh switches removed), more than the 10 uA signal it must read. The mean of
the input during the train charges the coupling capacitor away from its bias. The sequencer now
drives rfs for the last 5 ns of every gap and a 1/2 um switch pair restores the gate to its
bias, which brought the shift to 0.52 mV at typ and at most 1.28 mV over the corners (signoff
run, whole, on the schematics). The train is now 0.6 us long (see below).

Comparator offset over the budget
---------------------------------

The comparator offset was estimated at 9 mV at 3 sigma from the kit's area mismatch
coefficients, but the threshold bench at typ gave a sigma of 5.37 mV over 30 mismatch samples
(16.1 mV at 3 sigma) against the 15 mV budget. The kit's mismatch model adds an absolute
2 nm sigma on the gate length of every device, which does not shrink with area, and the
first stage has diode loads, so the mirrors' mismatch reaches the input at about unit gain.
Each attempt below ran 30 samples of the threshold bench at typ on the schematic, with the
offset taken as the output level at which set rises less the threshold before the trip.

- Input pair alone at 24/0.35 um: 10 samples gave 5.8 mV sigma, against 6.5 mV for the same
  10 samples of the first cut.
- Pair, loads and both mirrors doubled at the same lengths: 4.4 mV sigma (13.2 mV at
  3 sigma), but the comparator delay rose from 0.50 to 0.82 ns at typ.
- NMOS loads and mirror at 1 um: 3.2 mV sigma (9.5 mV), delay 1.4 ns at slow.
- NMOS loads and mirror at 0.7 um: 3.7 mV sigma (11.1 mV), delay 1.15 ns at slow.
- Kept: pair 24/0.35 um, NMOS loads 12/0.5 um and mirror 24/0.5 um, PMOS mirror 32/0.35 um
  and a tail of 13 units in place of 9: 4.66 mV sigma (14.0 mV at 3 sigma), delay 0.87 ns at
  slow against the 0.8 ns of the switching budget. The comparator draws 0.16 mA more.

The threshold_mismatch row holds on the extracted core (0.360 to 0.376 V over its ten
samples at typ, sigma of the offset 3.0 mV, signoff run, whole). The delay is 0.07 ns over
the plan's comparator budget at slow on the schematic, and 1.33 ns at slow and 1.28 ns at cold
on the extracted core, where the comparator's own wiring adds to its nodes. The settle row,
which includes it, holds at every corner (3.41 ns at slow).

Inverter current follows the supply
-----------------------------------

The mirror reference is a resistor against a PMOS diode, so its current follows vdd minus the
diode voltage. The channel bench on the extracted core (signoff run, whole) printed a core
supply current of 1.53 mA at slow, 1.44 mA at cold and 3.54 mA at fast, against 2.37 mA at
typ. The first cut's schematic gave 1.46, 1.39, 3.34 and 2.26 mA. The stability, bandwidth,
noise and settling rows hold at every corner, and the quiescent row is held at typ only.
Three references were tried in the wake-up block against the plan's aim of about 2 mA at
every corner, each with the tia bench on the extracted core at the four corners (current at
the operating point, in mA, and high-range noise, in nA):

=======  ===============================================  =========================  ===================
Attempt  Reference                                        typ / slow / cold / fast   noise, typ to fast
=======  ===============================================  =========================  ===================
0        4 kohm rppd against the diode (kept)             2.38 / 1.53 / 1.45 / 3.56  67.7 to 71.1
1        beta multiplier, 1.6 kohm rppd                   2.31 / 1.81 / 1.78 / 2.98  78.1 to 88.5
2        threshold-referenced loop, cascoded mirror       2.13 / 1.72 / 1.77 / 2.67  74.0 to 82.8
3        as 2, with its resistor and cascode off in       2.12 / 1.71 / 1.75 / 2.66  74.1 to 82.8
         power-down
=======  ===============================================  =========================  ===================

The beta multiplier follows 1/R and keeps the 10 % spread of rppd. The threshold-referenced
loop holds its own current within 15.0 to 16.2 uA, and what spread remains is the inverter's,
whose PMOS sees vdd on its drain while the diode does not: with an ideal 125 uA into the
diode the tia bench's netlist draws 2.06 mA at cold and 2.90 mA at fast. Every high-impedance
reference also loses the 4 kohm shunt across the bias diode, so the diode's noise reaches the
inverter's gate below the 0.3 MHz corner of the coupling network, and the high-range noise
rises by about 11 nA at every corner (73.7 nA at typ even with an ideal source). Attempt 3 also
raised the power-down current from 0.62 to 0.87 uA and the precharge time at slow from 21.6 to
about 35 ns. The resistor reference is kept, because the quiescent row is met at typ, every
other row holds at every corner, and the noise row keeps 19 nA of margin instead of 7 nA. The
plan's aim stays open in signoff/pending with the best figure of the three attempts.

Bias diode noise and its mirror
-------------------------------

The per-device noise summary of the tia bench's deck at typ, code 3, on the extracted core
(ngspice run by hand on the deck of ``signoff sim signoff/vtia.toml tia --corner typ``) puts
35.3 nA of the 67.7 nA on the bias diode xmpb, almost all flicker. It is a 4 x 0.13 um PMOS
mirrored 16 times into the inverter, and its gate noise reaches the PMOS gate below the corner
of xrb and xcc. Its gate area is the only lever on flicker that keeps the mirror ratio, so
longer diodes were tried first. Each was fed 100 uA and mirrored into the inverter PMOS
(64 x 0.13 um, drain at 0.55 V) in a hand ngspice deck at the four corners, and none of
them is in the product:

=======================================  ===============================  ================
Diode                                    ratio, typ / slow / cold / fast  spread from typ
=======================================  ===============================  ================
4 x 0.13 um, 2 fingers (today's)         15.8 / 14.7 / 14.4 / 17.1        -9 to +8 %
16 x 0.5 um                              11.9 / 10.4 / 8.4 / 13.7         -30 to +15 %
32 x 1 um                                10.5 / 9.3 / 7.2 / 12.0          -31 to +14 %
40 x 2 um                                17.5 / 16.1 / 12.7 / 19.4        -27 to +11 %
8 series x 16 columns of 2 x 0.13 um     19.9 / 18.3 / 19.1 / 21.3        -8 to +7 %
=======================================  ===============================  ================

A single long channel loses the inverter's short-channel threshold and saturation, so it
falls near 30 % short at cold. A series stack of the inverter's own unit finger tracks it as
one short finger does, and its gate noise at vbp from 1 kHz to 300 kHz is 12.9 uV against
92 uV for the old diode in the same deck. With that stack and an ideal 80 uA sink in the tia
bench's deck at typ, the high-range noise read 58.6 nA, with 6.4 nA from the stack.

The stack is now the bias diode of the wake-up block (xmpba1 to xmpba8), with xcc at 2 pF
and a refresh leg of 1.1 kohm. The tia bench on the extracted core with the resistor sink of
vtia_bias reads 55.4 nA at typ, 56.3 nA at fast and 56.5 nA at cold, of which the bias path
gives 4.7 to 5.4 nA (``signoff sim signoff/vtia.toml tia`` at each corner, 2026-12-24). The
supply-independent reference that will replace the resistor sink is still open (next entries).

Gate capacitor charge at the wake-up
------------------------------------

With xcc at 2 pF and the old power-down state (vbp and pg pulled to vdd, in at vss), xcc
held about 1.1 V against a working value near 0.1 V. The precharge of in comes from the
replica alone, about 50 uA, so in took about 50 ns to reach vpre at cold, and the wake bench
at cold read 165 ns (``signoff sim signoff/vtia.toml wake --corner cold --schematic
--samples 0``). In power-down vbp, pg, in and out now all rest at vss: the stacks and the
replica have a series switch off while en is low, and xoff pulls vbp to vss. xcc then holds
almost its working charge, and the same run reads 69.9 ns, and 50.4 ns with the earliest
release. During pre three more stacks and a threefold sink lower vbp's impedance four times
at the same level, so a pulse that lifts in during the precharge leaves little on pg.

Refresh switch edges on the output
----------------------------------

A first refresh-step estimate, run in a working branch that is not part of this tree with
the old diode and a 1 pF xcc, printed 36.9, 26.4, 31.1 and 58.4 nA at typ, slow, cold and
fast against the 20 nA aim, two thirds of it from the old diode's noise sampled by the
switch. The stack and the larger xcc leave kT/C as the main term.

A refresh leg of a 4 x 0.13 um NMOS and an 8 x 0.13 um PMOS, with 2.2 kohm of rppd on the
vbp side, held the refresh time constant near 15 ns, but the switch's edges moved the output
by up to 5.9 mV at typ, more than the 4 mV that the wake-up rows allow (wake deck at typ run
by hand with each variant). With the rppd leg on the gate side the edge was 4.4 mV, with the
1 x 0.13 um switch and 2.2 kohm 2.5 mV. That leg gave a time constant of about 33 ns at slow,
and bright_train read 4.23 mV at slow, over its 4 mV row (train bench at slow, extracted
core). The leg is now 1.1 kohm on the gate side with the small switch: 2.9 mV at the edge at
typ, and bright_train at slow 3.97 mV with the 75 uA sink of the first run.

Supply-independent reference, first cut
---------------------------------------

A threshold-referenced loop on rppd (I = V_GS/R, a source follower, a PMOS mirror and a
0.1 pF dominant pole, with a 370 kohm rppd from vdd that cancels the sinks' rise with vbp)
was run by hand at the four corners, loaded by the stack diode and the comparator's diode.
Its sink held 68.5 uA at typ, -5.4 % at slow, +2.0 % at cold and -0.9 % at fast, for about
2.6 mW in all at fast, and power-down left 0.13 uA at fast and 85 C. Without its start-up
device it stayed off at every corner. But the noise of vbp from 1 kHz to 300 kHz read 47 to
60 uV against the 18 uV that the bias budget allows, almost all the flicker of the loop's
own PMOS mirror, and the charging leg for the precharge loaded the loop so that the sink
settled only after about 75 ns. A low-pass on the sinks' gate cannot help at a 10 ns wake:
its capacitor's kT/C and the gate leakage of the wide sinks (83 pA at typ, 490 pA at fast
and 85 C) set its floor. The reference is not in the product, and vtia_bias keeps rppd
sinks (85 uA for the stack, 27 uA for the comparator). The next cut degenerates the mirrors
with rppd so that resistors, not the devices' gm, set the output's flicker.

Supply-independent reference, second cut
----------------------------------------

The second cut kept the first cut's loop and put a low-pass on the sinks' gate, with the extra
sinks of the precharge as exact copies on a diode node of their own that joins the filtered
gate only while pre is high. It was run by hand at the four corners in the bias design bench,
loaded by the stack diodes and the comparator's diode. The copies and a delayed turn-off of
the charging leg moved the gate by less than 0.2 mV at the release, but the sink still
settled to 1 % only after 76 to 85 ns, because a charging leg wide enough to be quick slowed
the loop's own node, and the extra stacks turning off at the release dip the stack's current
by about 6 % for 8 ns. The gate node failed on noise: on a high-impedance node the leakage and
gate current of the thin-oxide switches, a near-threshold PMOS used as a 100 Mohm resistor and
a MOS capacitor set both the DC level and the noise, and vbp read 169 uV at typ. With the
start-up device deleted, that loop still started at typ and at cold. The cut is not in the
product. The third cut drops the filter node and lowers the flicker at its source, with larger
loop devices and degenerated mirrors.

Supply-independent reference, third cut
---------------------------------------

The third cut drops the filter node and lowers the flicker at its source. The loop's PMOS
mirror drops 0.3 V in rppd resistors and the NMOS output mirror 0.1 V, which is all that the
sink can spare at cold, where vbp is 0.29 V. xp1 drives the loop resistor directly, and a
gain stage with a 0.2 pF Miller capacitor turns the loop node into the mirror's gate line. In
its load bench at the four corners, the sink read 73.2 to 74.9 uA, ibc
23.1 to 23.9 uA and the noise of vbp 21 to 28 uV. Run by hand, power-down read 0.10 uA at
ff, 1.32 V and 85 C. Without its start-up device the loop stayed at zero at all four corners
when en rose with vdd, but it started when en rose after vdd, as the channel's start-up bench
drives it, so that bench could not catch a missing start-up device.
In a copy of the channel (``signoff sim`` on that copy, extracted core) the tia bench read
56.2 nA at typ with 11.3 nA from the bias path, and the channel 2.62 mW at typ and 2.97 mW at
fast. But the sink settled to 1 % only 91 to 95 ns after en: at the wake the gain stage pulls
the gate line to about 0.13 V, and the line climbs back on the 4 uA of the stage's diode load
into the Miller capacitor and the mirror gates. The precharge then stores a bias for 55 to
66 uA, and the wake row read 109.8 ns at fast and the wake bench 104.7 ns at cold. The cut is
not in the product.

Holding the loop nodes near their working levels through power-down did not help (93 ns at
typ, by hand): the loop resistor's node starts from 0 V at the wake, and the loop itself
rings with a period of 60 to 80 ns, overshooting that node by 0.12 V. A wider diode load on
the gate line while pre is high and more standing current in the gain stage gave 84 to 91 ns.
50 kohm in series with the Miller capacitor damped the loop (72.3 ns at fast and 79.7 ns at
typ) but read 98.4 ns at cold and 109.5 ns at slow, and 100 kohm or more made it oscillate.
With the loop damped, the sink gates (about 5 pF on 36 uA) set the pace, and a wider
charging leg overshot by 2 to 3 % and drifted back over 80 ns. The next cut needs both a
lower impedance at the loop resistor's node, with the compensation set at slow and cold, and
a sink gate node that charges faster during pre.

Supply-independent reference, fourth cut
----------------------------------------

The fourth cut found the loop's slow mode in three places. The 0.8 Mohm supply-slope resistor
was 777 um2 of rppd on the loop resistor's node and is now rhigh. The charging leg shared the
loop's head switch and dropped its rail by 24 mV at slow, which the loop had to follow back
after the release, so the leg has a head switch of its own. The leg also turned off slowly
and now stops with pre. A second gain stage and diode load, on only while pre is high, keep
the gate line's pole in place against the leg's gates, and the Miller capacitor is 0.1 pF in
series with 25 kohm, chosen at the worst corner before the release. Most of the extra sinks
stop with pre, and nine units release slowly to take the charge that the extra stacks push
into vbp after their switches open. With 25 sink units the sink was within 1 % of its final
value 33 to 46 ns after en at the four corners in its load bench, but the channel drew
3.03 mW at fast (channel bench on a copy), so the sink has 24 units (72.7 uA at typ, 70.6 to
72.7 uA over the corners) and its extra sinks 72. With them the sink settles to 1 % 33 to
56 ns after en, the latest at slow, and the release of the precharge still moves it by more
than 1 % for a few ns (``make bias``). This cut is the reference of the channel.

Without its start-up device the fourth cut still started in every supply order that the
start-up bench drove, at typ, slow, cold and fast (startup bench on a patched copy), and also
with en tied to vdd (a design deck at typ and cold on the patched copy): through a long
power-down the gain node drifts up on leakage, and a supply ramp lifts it through the Miller
capacitor, so the loop leaves its zero-current state without help. A start-up that held the
loop at zero without the device at every corner made the settling 110 to 125 ns at slow in
the runs by hand and was not kept. The start-up bench gained a fourth run instead: supplies
and en up from t=0, and the loop's nodes held in the zero-current state for the initial point
and let go. The loop stays there without the device (vbp 0.21 V below vdd at typ, on the
patched copy) and leaves it with the device, so the planted fault is caught by the start-up
row.

Refresh step with the bias reference
------------------------------------

With the fourth cut of the reference in the channel, refresh_step read 22.9 nA at fast
against 20 nA, with slow 11.3 and cold 13.2 nA (tia bench, signoff run). A noise deck of vbp
at fast, run by hand, read 35 uV from 1 kHz to 1 MHz and 75 uV from 1 to 11 MHz: the
spectrum is flat near 28 nV/sqrt(Hz) up to the output diode's pole near 4 MHz, and its
largest sources are the reference's 50 kohm loop resistor and the mirror's degeneration,
mirrored about eight times into the sinks. The resistor sinks that the reference replaced
gave 4.5 nA of the step from vbp, the reference 16.2 nA. The refresh switch samples this
noise up to its own bandwidth, so the rppd leg on the gate side went from 1.1 to 2.2 kohm,
which read 19.8 nA at fast (tia bench at fast), too close to the row, and then to 3.3 kohm:
17.8 nA at fast, with bright_train at 0.62 mV at slow (train bench at slow, each on a copy
with the new leg). The 4.23 mV that bright_train read at slow with 2.2 kohm in the section
above was with the resistor sinks; with the reference's sink the baseline read 0.54 mV at
slow with 2.2 kohm. The longer leg then failed the wake under a train (next section), and
the leg is 2.7 kohm.

Wake under a train with the bias reference
------------------------------------------

With the reference in the channel, wake_train read 4.96 mV at slow against 4 mV with the
1.1 kohm refresh leg, 5.60 mV with 2.2 kohm and 6.05 mV with 3.3 kohm (wake_train bench at
slow on copies); the resistor sinks had read 3.07 mV in the same deck. A copy of the deck
that prints vbp and pg showed why, at slow: the precharge is released 5 ns after a 1 mA
window, whose kick through xcc still held pg 17 mV below vbp and vbp 20 mV below its level,
and the sinks, now current sources, no longer steady vbp as the resistors did. The reference
itself was also still 1 % high 50 ns after the wake. The refresh corrects the stored error
only in the last 5 ns of each gap, so it was still 17 mV on pg 40 ns after the release. A
2 pF capacitor on the sink's gate cancelled the error at slow (1.2 mV) but slowed the
sink's settling to 147 ns at slow and 178 ns at cold in the bias bench, and with 1.5 pF
wake_early read 125 ns at slow and cold against 100 ns, so it was not kept. Twice the
precharge switches of in and pg brought the error to 3.89 mV with 2.2 kohm, and three times
with the reference's zero resistor at 50 kohm, which lowers its overshoot at slow, to 3.21 mV
(deck at slow on copies). The channel has these switches, the 50 kohm zero resistor and a
2.7 kohm leg between the two aims.

Power-down current of the bias reference
----------------------------------------

The first whole sign-off run with the fourth cut read 169 uA in power-down at fast and 85 C
against 2 uA (pd bench). The sequencer holds pre high while en is low, but the bias bench
had driven pre low through its power-down, so the reference's second gain stage, whose foot
switched on pre alone, was on there: with the gain node held high it pulled the gate line
down against xgateoff. The stage's foot now also needs en, and the bias bench holds pre high
whenever en is low, as the sequencer does; power-down then read 0.87 uA at fast and 85 C (pd
bench on the channel).

Noise stretch goal at typ
-------------------------

The high-range input noise at typ is 67.7 nA against the 65 nA stretch goal (tia bench on the
extracted core, signoff run, whole), above the 57 nA that the plan expected. Besides the 50 nA
of R_H, the trim legs on the network midpoint, the 0.5 Mohm PMOS bias resistor and the
inverter noise on an input node near 1 pF add more than the plan's estimate. The binding
90 nA row holds at every corner (71.1 nA at fast). No attempt to close the stretch goal was
made then. With the stack diode and xcc at 2 pF the tia bench reads 55.4 nA at typ on the
extracted core, and the stretch row is met.

Transimpedance at slow and fast with the mid code
-------------------------------------------------

With the trim held at code 4 the tia bench gave 62.2 and 52.2 dBOhm at slow and 57.7 and
47.8 dBOhm at fast, outside the 58 to 62 and 48 to 52 windows, as the rsil spread predicts.
Fixed by the trim search at 27 C and the new leg weights (next entry).

Trim legs that ran out of code
------------------------------

The first networks built from one rsil strip used 35.5 um strips, a main of one strip and
of 1.5 strips and legs of 16, 8 and 4 strips. Their codes spanned 1.31 times in resistance,
and the tia bench's search pegged the slow and cold dies at code 7 (59.83 dBOhm at 27 C
against the 59.7 target) and the fast die at code 0 (59.74 dBOhm). The figures at the corners
still met their rows, but a wcs or bcs die had no code left. With 31 um strips and a second
main of two strips the span is 1.43 times. The search then finds code 6 at slow and cold,
1 at fast and 3 at typ, and the extracted core reads 58.87 to 61.12 dBOhm and 48.76 to
51.17 dBOhm over the four corners (tia bench, signoff sim at each corner).

Channel transient on the extracted core
---------------------------------------

The channel deck took about 10 minutes at typ on the extracted core against 2.5 minutes on
the schematic, because Magic writes one device per finger and its step was held at the
10 ps print step. With the step limited to 200 ps it took 3.3 minutes, and settling and
wake-up moved by 0.01 ns (2.468 against 2.478 ns, 79.563 against 79.573 ns). Every long
transient now gives its step limit.

Range-return kick read on the next pulse
----------------------------------------

The first form of the kick figure read the output 8.9 ns after the window's own falling win
edge, and gave 2.92 % of a 200 uA step at fast against the 2 % row (channel bench on the
extracted core at fast). win trails the clock edge by 0.2 ns in the bench, so that instant
fell 0.1 ns after the start of the next window's 1 ns early pulse, and the figure read the
pulse, not the kick. The output itself was within 0.03 mV of its level before the window at
that point on every on-time and late window. The figure now reads the output 1.3 ns before
the next window's win edge, where an early pulse starts, against the same point before the
window. It gave 0.37 to 0.85 % over the four corners (signoff run, whole), and the tests of
the record check give the kick a known decay.

Bright train cut to 0.6 us
--------------------------

The 2.3 us bright train would have taken most of the CI time on the extracted core. It now
runs 30 windows (0.6 us). With the refresh switches removed, that train moves the output at
typ by 9.49 mV, against 12.6 mV for the 2 us train on the schematic, so the shift that the
refresh must hold is still plain. With the refresh it moves by 0.62 mV (train bench at typ,
extracted core).

Comparator pair drops clashed after resizing
--------------------------------------------

The first comparator layout with the larger pair at 6 fingers a side failed LVS: left and
right were merged, and one NMOS and one PMOS went missing in the count. The layout script
reported a clash of the left and right drops in the channel below the pair, where a longer
gate moved the pair's columns over the mirror's. The pair keeps 4 fingers a side at 6 um and
sits 0.8 um in from the rows below. LVS then matched.

Connectivity faults in the drawn core hide its inner nets
---------------------------------------------------------

A layout fault that changes connectivity (for example the range switch gate on the wrong
track) still extracts, but LVS no longer maps the inner net names, so the tia bench's probe
of the net x fails and the run is void rather than failing a row. The layout faults are
therefore planted in signoff/core.toml, where LVS and the core bench catch them. The first
cut's schematic faults on vtia_tia and vtia_switch were dropped, since those schematics are
no longer simulated.

Output wiring over its budget
-----------------------------

Extraction put 97 fF on out against the 50 fF that the plan allows the wiring, while in
carried 12 fF. The figure is the sum of every extracted capacitor with out on one side,
coupling included, as layout/net_cap.py prints it. Most of it lay inside the two 32-finger
inverter devices, where each drain column of metal1 ran 0.25 um from a source column over the
whole finger, and 20 fF was coupling to x, between the stripes of the range switch and along
the tracks. Three more attempts brought it to 48 fF.

=======  ===============================================================  =======
Attempt  Change                                                           out, fF
=======  ===============================================================  =======
1        hv out and x tracks 0.6 um wide and 1 um apart                   97
2        staggered inverter contacts, drain comb, out on a track of its   60.2
         own in the tia channel
3        range switch metal2 on its top 30 %, comparator vdd along the    52.9
         top edge, out 0.3 um wide past the switch
4        short drain contacts, trim switch metal2 near its stubs, range   48.2
         switch metal2 on its top 20 %, four cuts at the out corners
=======  ===============================================================  =======

The kit's generator contacts every column over the whole finger, so the layout script erases
the metal outside a window of each inverter column. Source contacts keep one half of
the finger, and drain contacts keep 1.1 um of the 4 um NMOS finger and 0.5 um of the 2 um PMOS
finger on the other half. Each NMOS drain column is tied on metal3 to the PMOS drain above it,
so the 2 mA bias stays in the comb and only the feedback current, up to 1 mA in pulses, runs
on out. The out wires that carry all of it are 0.5 um wide or more, and the corners of the jog
to the hv region have four cuts each, since the kit allows 2 mA/um on Metal2 to Metal5 and
0.4 mA per via. The old straps met their metal4 through single cuts carrying the whole 2 mA.
The uncontacted diffusion of the inverter and the longer metal1 runs in the switches add a
series resistance that the capacitance-only extraction does not carry, and no bench measures
it. Every row of the tia bench holds at cold and slow on the new extraction
(high-range bandwidth 917 and 716 MHz, phase margin 73 and 76 degrees, low range 59 degrees).

Hysteresis read on a glitch of set
----------------------------------

With the drawn core in the threshold bench, the dynamic hysteresis figure read -20 mV at fast
and -17 mV at ff with wcs passives. The bench drives out through 60 ohm with the TIA powered
down, so when the latch closes the range switch, the rising gate kicks out above vth for a
moment and the comparator drops set for 0.7 ns while the latch already holds the range. The
bench took that first fall as the release. The release is now read on the rising ramp only,
which gives 25.8 mV at fast. In the channel the TIA holds out, and the latch holds the range
through such a glitch, so no row depended on the figure.

Model bench clock half a period off
-----------------------------------

The first model run at typ printed settle_err_pct = 115.9 (model 5.35 ns against 2.48 ns on
the transistors). The model's testbench started its clock low, so its rising edges fell at
5, 15 and 25 ns, while the channel decks' clock rises at 0, 10 and 20 ns and the window and
the pulse sit on that grid. rel then rose 5 ns into the window and cleared the latch during
the pulse, and the model switched back and forth. The clock now starts high, so that its
rising edges match the decks, and the same model gave 2.44 ns against 2.48 ns.

Low-range settling from overload
--------------------------------

The model first took the low range's settling after the switch from its dominant pole alone.
From the output's floor near 8 mV, the 2.07 GHz pole of the low range at typ settles within
2 % in 0.28 ns, and a second-order response with the damping of its 58 degree phase margin
in 0.52 ns, while the transistors take 0.82 ns from the switch gate's midpoint. The
difference is the input node, which a 1 mA pulse charges to about 0.96 V while out sits on
its floor, and which has to discharge before out follows the low range. The model therefore
carries the switch settling as a figure of its own, taken from a core bench that drives the
range through its level shifter 1.5 ns into a 1 mA step, and uses the dominant pole only once
that time has passed.

Comparator bias as a planted fault
----------------------------------

A first choice of circuit slip for the model was the comparator's bias resistor drawn
620 um long in place of 62 um. At typ it moved the comparator delay from 0.90 to 1.91 ns
(threshold bench, extracted core), so the settling would stay near 3.5 ns at typ and close
to the 5 ns limit at slow, too near to be caught at every run. The planted slip is the replica
inverter's NMOS drawn 0.4 um wide in place of 4 um, which lifts vpre to 0.84 V at typ and the
threshold depth to 0.56 V, both figures that the model takes from its block benches.

Flow configuration
------------------

The flow's first synthesis stopped with "No rule to make target '//rtl/vtia_sequencer.sv'",
because the stock flow defines DESIGN_DIR only after it has read the design's config.mk.
The configuration now finds its own folder from DESIGN_CONFIG. The first bench entries
carried no_corners = true, which signoff refuses, since the key takes the reason why no
corner applies.

Current density in the core wiring
----------------------------------

The kit's process specification allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and
0.4 mA per via cut, and the inverter draws up to 3.5 mA at the fast corner. The vdd and vp
routes between the TIA and the header passed all of it through single via3 cuts and 1 um of
metal4, the NMOS sources reached the vss rail through one via2, one via1 and a 0.85 um metal1
spine, and the rails left metal1 with 1.9 mA of the inverter and comparator current on
1.5 um. The routes now have 1.8 to 2 um of metal and 12 to 16 cuts a level, the NMOS sources
have a metal2 route of their own, the rails are 2 um wide, and the comparator's 0.9 mA passes
the 0.5 um metal1 of the hv guard ring on metal3. The in, x and mh tracks, which carry up to
1 mA of feedback current, are 0.6 um wide, and hb has a metal4 strap beside it. Extraction
then put 48.5 fF on out, and every row of the tia bench held at cold.

Each rsil strip head has a single contact, rated at 0.3 mA. A 1 mA pulse runs through the
R_H strip rha for the 2 to 3 ns before the range switch closes, and about 0.32 mA after it,
so a train of 1 mA windows averages near 0.22 mA in it, and a train just below the threshold
(0.37 mA for 10 ns in every 20 ns) 0.19 mA. These averages are hand figures from the
transimpedances of the model bench, not a simulation, and the contacts are judged by them.

Switch settling scaled for a full step
--------------------------------------

The model first took the time constant after the switch as T_SWITCH_SETTLE / ln 50, which
brings a full step within 2 % in T_SWITCH_SETTLE. From the output's floor the distance to the
low range's level is less than a step, and at slow, where that level lies lowest, the model
settled 0.68 ns after the switch gate against 0.87 ns in the frame, and the model bench
printed settle_err_pct = 4.53 (signoff run, whole). The time constant is now taken when the
switch closes, from the distance that remains, so that the output is within 2 % of its step
exactly T_SWITCH_SETTLE later, as the core bench measures it. The next whole run printed
0.46 % at slow and 3.91 % at cold.
