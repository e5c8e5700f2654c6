Crossing corners
================

The sign-off corners pair slow transistors with wcs passives and fast transistors with bcs
passives. The crossings below pair them the other way, and run fast transistors hot at the
lowest core supply and the split process cold at the lowest core supply against the highest
switch rail. Each block's shortest bench was run once at each of them with ``make crossings``
on 2026-12-25, on the drawn core's extracted netlist (tia and threshold benches) and on the
switch schematic (shifter bench), with the stack diode, the 2 pF coupling capacitor and the
supply-independent reference of vtia_bias. The threshold bench also ran its ten mismatch
samples there. The shifter table below is from the run of 2026-12-24, before the reference;
the shifter bench holds no part that the reference changed.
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
trim code                                              1       6       3       4
high-range transimpedance, dBOhm         58 to 62      61.01   58.98   61.18   58.63
low-range transimpedance, dBOhm          48 to 52      51.24   48.97   51.26   48.69
high-range bandwidth, MHz                150 or more   817     934     702     1047
high-range phase margin, deg             60 or more    76.6    73.9    76.6    74.5
low-range phase margin, deg              45 or more    61.0    57.4    59.4    58.8
switch on-resistance over R_L            0.1 or less   0.048   0.032   0.038   0.038
input noise, nA rms, from .noise         90 or less    55.6    57.0    56.7    58.0
======================================== ============= ======= ======= ======= =======

The least margin is at sf_cold, where both ranges lie 0.6 to 0.7 dB above their lower
limits with the code found at 27 C. The input noise stays within the project's 60 nA goal at every
crossing corner.

Threshold chain
---------------

======================================== ============= ======= ======= ======= =======
Figure (threshold bench)                 Limit         ss_bcs  ff_wcs  ff_hot  sf_cold
======================================== ============= ======= ======= ======= =======
threshold depth, V                       0.45 or less  0.386   0.314   0.286   0.391
threshold depth, 10 mismatch samples, V  0.45 or less  0.396   0.327   0.299   0.403
static hysteresis, mV                                  19.2    16.2    14.3    19.7
comparator delay at 1 V/ns, ns                         1.29    0.82    0.97    1.08
latch delay, ns                                        0.21    0.09    0.14    0.16
======================================== ============= ======= ======= ======= =======

The mismatch row gives the deepest of the ten samples. The comparator delay at ss_bcs is
over the 0.8 ns of the switching budget, as it is at the slow sign-off corner (1.29 ns), and
is recorded in the design failures. The threshold at ff_hot is the shallowest of all
corners, 0.29 V, still deeper than the 0.245 V peak of a 200 uA pulse at slow.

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
run on 2026-12-25 on the channel with the supply-independent bias reference (the tree of the
commit that put the reference into the channel).

======================================== ============= ================ ================
Figure (threshold bench, 10 samples)     Limit         cold             slow
======================================== ============= ================ ================
threshold depth, nominal, V              0.45 or less  0.409            0.375
threshold depth over the samples, V      0.45 or less  0.401 to 0.419   0.367 to 0.386
sigma of the depth, mV                                 7.5              7.5
precharge level over the samples, V                    0.586 to 0.603   0.539 to 0.556
static hysteresis, mV                                  19.3 to 19.9     17.5 to 18.0
comparator delay at 1 V/ns, ns                         1.20 to 1.33     1.25 to 1.35
======================================== ============= ================ ================

The deepest sample at cold leaves 31 mV to the limit, about four times the sigma of the
samples. With the resistor sinks the same target read 0.385 to 0.399 V at cold with a sigma
of 4.9 mV (run of 2026-12-24), before the comparator's bias came from the reference.
