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
run, whole).

Comparator offset over the budget
---------------------------------

The comparator offset was estimated at 9 mV at 3 sigma from the kit's area mismatch
coefficients, but ten mismatch samples of the threshold bench at typ gave a sigma of 6.5 mV,
about 19 mV at 3 sigma against the 15 mV budget. The length mismatch of the 0.25 um input
devices does not shrink with area. The threshold row still holds in every sample (worst depth
0.383 V against 0.45 V). Open: longer input devices trade against the 0.8 ns delay budget,
which the slow corner meets by only 0.02 ns.

Inverter current follows the supply
-----------------------------------

The mirror reference is a resistor against a PMOS diode, so its current follows vdd minus the
diode voltage. The channel bench (signoff run, whole) printed a core supply current of
1.46 mA at slow, 1.39 mA at cold and 3.34 mA at fast, against 2.26 mA at typ. The stability,
bandwidth, noise and settling rows still hold at every corner, and the quiescent row is held
at typ only. Open: a reference that holds the inverter current near 2 mA at every corner, as
the plan asks, comes with the corner work.

Noise stretch goal at typ
-------------------------

The high-range input noise at typ is 68.2 nA against the 65 nA stretch goal (tia bench, signoff
run, whole), above the 57 nA that the plan expected. Besides the 50 nA of R_H, the trim legs
on the network midpoint, the 0.5 Mohm PMOS bias resistor and the inverter noise on an input
node near 1 pF add more than the plan's estimate. The binding 90 nA row holds at every corner
(79.1 nA at fast). No attempt to close the stretch goal was made yet.

Transimpedance at slow and fast with the mid code
-------------------------------------------------

With the trim held at code 4 the tia bench gave 62.2 and 52.2 dBOhm at slow and 57.7 and
47.8 dBOhm at fast, outside the 58 to 62 and 48 to 52 windows, as the rsil spread predicts.
Open until the trim search is built, which picks the code at 27 C for each process.
