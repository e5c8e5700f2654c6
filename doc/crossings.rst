Crossing corners
================

The sign-off corners pair slow transistors with wcs passives and fast transistors with bcs
passives. The crossings below pair them the other way, and run fast transistors hot at the
lowest core supply and the split process cold at the lowest core supply against the highest
switch rail. Each block's shortest bench was run once at each of them with ``make crossings``
on 2026-12-24, on the drawn core's extracted netlist (tia and threshold benches) and on the
switch schematic (shifter bench), with the stack diode, the 2 pF coupling capacitor and the
resistor sinks of vtia_bias. The threshold bench also ran its ten mismatch samples there.
The tia bench found its own trim code at 27 C, 1.2 V and 3.3 V for each process and passive
corner, as it does at the sign-off corners. No block stopped working and no row was missed,
so no case was added as a row.

======= ======== ====== ======= =====
Name    Process  vdd    vddio   Temp
======= ======== ====== ======= =====
ss_bcs  ss, bcs  1.08 V 3.0 V   85 C
ff_wcs  ff, wcs  1.32 V 3.6 V   0 C
ff_hot  ff, typ  1.08 V 3.0 V   85 C
sf_cold sf, typ  1.08 V 3.6 V   0 C
======= ======== ====== ======= =====

TIA core
--------

======================================== ============= ======= ======= ======= =======
Figure (tia bench)                       Limit         ss_bcs  ff_wcs  ff_hot  sf_cold
======================================== ============= ======= ======= ======= =======
trim code                                              1       6       4       4
high-range transimpedance, dBOhm         58 to 62      60.97   59.08   60.79   58.61
low-range transimpedance, dBOhm          48 to 52      51.08   49.23   50.94   48.60
high-range bandwidth, MHz                150 or more   820     990     796     1048
high-range phase margin, deg             60 or more    74.0    76.2    77.6    73.4
low-range phase margin, deg              45 or more    60.4    56.6    59.9    58.8
switch on-resistance over R_L            0.1 or less   0.048   0.032   0.040   0.038
input noise, nA rms, from .noise         90 or less    56.2    55.1    56.5    57.8
======================================== ============= ======= ======= ======= =======

The least margin is at sf_cold, where both ranges lie 0.6 dB above their lower limits with
the code found at 27 C. The input noise stays within the project's 60 nA goal at every
crossing corner.

Threshold chain
---------------

======================================== ============= ======= ======= ======= =======
Figure (threshold bench)                 Limit         ss_bcs  ff_wcs  ff_hot  sf_cold
======================================== ============= ======= ======= ======= =======
threshold depth, V                       0.45 or less  0.365   0.340   0.299   0.382
threshold depth, 10 mismatch samples, V  0.45 or less  0.374   0.351   0.309   0.391
static hysteresis, mV                                  18.5    17.7    14.9    19.3
comparator delay at 1 V/ns, ns                         1.29    0.70    0.92    1.09
latch delay, ns                                        0.21    0.09    0.14    0.16
======================================== ============= ======= ======= ======= =======

The mismatch row gives the deepest of the ten samples. The comparator delay at ss_bcs is
over the 0.8 ns of the switching budget, as it is at the slow sign-off corner (1.31 ns), and
is recorded in the design failures. The threshold at ff_hot is the shallowest of all
corners, 0.30 V, still deeper than the 0.245 V peak of a 200 uA pulse at slow.

Range switch and level shifter
------------------------------

The shifter bench runs the switch schematic with its level shifter, the static enable and trim
shifters, a vddio-first and a vdd-first supply ramp, and a forced 200 uA step through the on
switch. It was also run at the four sign-off corners with ``make shifter``.

================================== ===== ===== ===== ===== ====== ====== ====== =======
Figure (shifter bench)             typ   slow  cold  fast  ss_bcs ff_wcs ff_hot sf_cold
================================== ===== ===== ===== ===== ====== ====== ====== =======
gate rise to 90 % of vddio, ns     0.51  0.78  0.69  0.38  0.78   0.38   0.56   0.58
gate fall to 10 % of vddio, ns     1.06  1.52  1.21  0.82  1.52   0.82   1.16   1.01
enable to vddio, ns                1.75  2.60  2.07  1.29  2.60   1.29   1.84   1.55
switch on-resistance, ohm          20.9  30.8  18.7  16.3  30.8   16.3   26.3   18.1
static current, uA                 0.06  0.07  0.06  0.05  0.07   0.05   0.11   0.06
wakes low in both ramp orders      1     1     1     1     1      1      1      1
highest lv drain, V                0.84  0.73  0.66  0.98  0.73   0.98   0.80   0.70
function                           1     1     1     1     1      1      1      1
================================== ===== ===== ===== ===== ====== ====== ====== =======

The gate rises within the 1.0 ns budget everywhere. The lv pull-downs under their hv
cascodes see at most 0.98 V, below the 1.32 V that a thin-oxide device may carry.


Threshold mismatch at the ss corners
------------------------------------

The sign-off runs the threshold bench's ten fixed-seed mismatch samples at typ alone. The
threshold depth has its thinnest margin at cold, so ``make threshold-mismatch`` runs the same
ten samples at cold and slow on the extracted core. The figures below are from that target,
run on 2026-12-24 on the channel with the stack diode, the 2 pF coupling capacitor and the
resistor sinks of vtia_bias (the tree of the commit that brought the stack diode into the
channel).

======================================== ============= ================ ================
Figure (threshold bench, 10 samples)     Limit         cold             slow
======================================== ============= ================ ================
threshold depth, nominal, V              0.45 or less  0.391            0.360
threshold depth over the samples, V      0.45 or less  0.385 to 0.399   0.354 to 0.368
sigma of the depth, mV                                 4.9              4.8
precharge level over the samples, V                    0.560 to 0.577   0.517 to 0.534
static hysteresis, mV                                  18.5 to 19.3     16.8 to 17.6
comparator delay at 1 V/ns, ns                         1.24 to 1.30     1.29 to 1.35
======================================== ============= ================ ================

The deepest sample at cold leaves 51 mV to the limit, about ten times the sigma of the
samples.
