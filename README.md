# vestrange-tia

vestrange-tia is an auto-ranging photodiode transimpedance channel on IHP SG13G2 for the
optical-pulse receiver of a low-power microcontroller. A push-pull inverter with shunt rsil
feedback converts the photodiode current at 60 dBOhm. When a large pulse pulls the output
down to a threshold, a continuous-time comparator sets a range latch, and the latch closes a
second rsil network through an sg13_hv switch driven to the 3.3 V rail, which drops the gain to
50 dBOhm within 5 ns for a 1 mA pulse. The range returns to high only at a window boundary.
A wake-up block precharges the input and output to the inverter's trip point, and a
SystemVerilog sequencer releases the precharge, re-arms the latch in every frame and reports
the range of each window.
The core runs from 1.08 to 1.32 V, the switch drivers from 3.0 to 3.6 V, over 0 to 85 C.

```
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
```

## Results

Every figure below comes from one `signoff run signoff/vtia.toml`, run whole on 2026-12-25
by `.ci/run` in a clean clone of the tree with the static-trim row and a 40-minute time-out on
the wake_train bench, where it ends in SIGNOFF PASS; `signoff run signoff/core.toml` passed on
the drawn core in the same run. The drawn core (vtia_core: the TIA, both feedback networks,
the range switch with its level shifter and the comparator) is simulated from its extracted netlist. The wake-up block,
bias leaf, divider, latch and the static level shifters are simulated from their schematics,
and the sequencer runs in the transient through d_cosim. The noise figures are estimates from
`.noise` on the extracted core with rfs low, because ngspice has no periodic noise analysis.
Limits are the specification's, except the rows marked as the project's own, which cover
cases of the design reviews and the quieter bias path. The datasheet (vestrange-tia
datasheet, in doc/) gives the same figures as a reference manual, with its curves; its
sign-off run, on the tree that put the bias reference into the channel, gave the same figure
in every row that both runs have.

| Figure (bench, netlist) | Limit | typ | slow | cold | fast | Status |
|---|---|---|---|---|---|---|
| trim code found at 27 C, 1.2 V and 3.3 V (tia, extracted) | printed | 3 | 7 | 7 | 1 | |
| high-range transimpedance, dBOhm (tia, extracted) | 58 to 62 | 59.83 | 60.89 | 58.69 | 58.85 | met |
| low-range transimpedance, dBOhm (tia, extracted) | 48 to 52 | 49.93 | 51.05 | 48.74 | 48.89 | met |
| high-range bandwidth, MHz (tia, extracted) | at least 150 | 881 | 694 | 909 | 1066 | met |
| high-range phase margin, deg (tia, extracted) | at least 60 | 74.9 | 76.7 | 74.8 | 73.0 | met |
| low-range phase margin, deg (tia, extracted) | at least 45 | 58.1 | 57.8 | 57.4 | 58.9 | met |
| switch on-resistance over R_L (tia, extracted) | at most 0.1 | 0.038 | 0.049 | 0.039 | 0.033 | met |
| input noise 1 kHz to 150 MHz, nA rms, from .noise (tia, extracted) | at most 90 | 56.3 | 56.6 | 57.2 | 58.4 | met |
| settling to 2 % after the threshold crossing, 1 mA pulse, ns (channel, extracted core) | at most 5 | 2.56 | 3.54 | 2.92 | 2.10 | met |
| wake-up, en to output within 4 mV of its dark level, ns (channel, extracted core) | at most 100 | 79.6 | 79.6 | 79.6 | 79.6 | met |
| function, windows of 0 to 1000 uA (channel, extracted core) | 1 | 1 | 1 | 1 | 1 | met |
| quiescent core current, mA (channel, extracted core) | at most 3 at typ | 2.15 | 1.91 | 2.03 | 2.23 | met at typ |
| output DC level, V (channel, extracted core) | printed | 0.542 | 0.558 | 0.607 | 0.505 | |
| threshold depth, V (threshold, extracted core) | at most 0.45 | 0.356 | 0.375 | 0.409 | 0.323 | met |
| threshold depth over 10 mismatch samples, V (threshold, extracted core) | at most 0.45 | 0.347 to 0.368 | | | | met |
| power-down current, both rails, uA (pd, extracted core, fast at 85 C) | at most 2 | | | | 0.87 | met |
| start-up in both supply orders, after 10 us with en low and from the reference's zero-current state (startup, extracted core) | 1 | 1 | 1 | 1 | 1 | met |
| output shift after 0.6 us of 1 mA windows, mV (train, extracted core; own row) | at most 4 | 1.56 | 2.12 | 1.38 | 1.36 | met |
| gap-level error about 100 ns after waking under 1 mA windows, mV (wake_train, extracted core; own row) | at most 4 | 0.72 | 1.38 | 0.70 | 0.23 | met |
| range-return kick where a pulse 1 ns early would start, % of a 200 uA step (channel, extracted core; own row) | at most 2 | 0.83 | 0.63 | 0.72 | 1.34 | met |
| wake-up of the core over 10 mismatch samples, ns (wake, extracted core; own row) | at most 100 | 65.33 to 65.36 | | | | met |
| input noise, the project's goal, nA rms (tia, extracted; own row) | at most 60 | 56.3 | 56.6 | 57.2 | 58.4 | met |
| input noise of the bias path, nA rms (tia, extracted; own row) | at most 15 | 11.07 | 9.31 | 8.70 | 12.98 | met |
| window-to-window step of the dark level with the refresh, nA rms (tia, extracted; own row) | at most 20 | 12.1 | 9.8 | 11.3 | 18.4 | met |
| high-range bandwidth, the project's goal, MHz (tia, extracted; own row) | at least 600 | 881 | 694 | 909 | 1066 | met |
| high-range phase margin, the project's goal, deg (tia, extracted; own row) | at least 66 | 74.9 | 76.7 | 74.8 | 73.0 | met |
| core wake-up with the earliest precharge release, ns (wake, extracted core; own row) | at most 100 | 45.8 | 46.1 | 46.0 | 45.7 | met |
| quiescent power, both rails, mW (channel, extracted core; own goal) | at most 3.0 | 2.59 | 2.07 | 2.19 | 2.94 | met |
| settling of the model against the transistors, % (model, model and extracted core) | at most 15 | 0.05 | 0.96 | 5.72 | 2.19 | met |
| failures of the sequencer's testbench around the model (sequencer, RTL and model) | 0 | 0 | | | | met |
| failures of the model with trim held static from its declaration, one 1 mA window (static_trim, RTL and model; own row) | 0 | 0 | | | | met |
| outputs unknown after reset, Icarus (reset, RTL) | 0 | 0 | | | | met |
| worst setup slack at the slow library corner, 5 % derate, ns (flow, routed) | at least 0 | 0.404 | | | | met |
| worst hold slack at the fast library corner, 5 % derate, ns (flow, routed) | at least 0 | 0.107 | | | | met |
| violations left by detailed routing (flow, routed) | 0 | 0 | | | | met |

Stretch goals: the bandwidth exceeds 300 MHz at every corner, and the noise at typ, 56.3 nA,
meets the 65 nA stretch goal. The corners are typ (tt, 1.2 V, 3.3 V, 27 C), slow (ss,
1.08 V, 3.0 V, 85 C, wcs passives), cold (ss, 1.08 V, 3.6 V, 0 C, wcs passives) and fast (ff,
1.32 V, 3.6 V, 0 C, bcs passives). The logic and flow rows are held at typ alone: the
testbenches and the reset test take no process corner, and the flow script times the slow and
fast Liberty of sg13g2_stdcell itself. Four planted slips are caught: the divider's lower
leg drawn a tenth of its length and the replica inverter's NMOS drawn a tenth of its width,
both by the threshold row, the bias reference's start-up device left out, by the startup
row, and rel falling on the edge that opens the next window, by the sequencer's testbench. The replica slip moves the precharge level and the threshold depth
that the model takes from its block benches. The core configuration carries three layout
slips of its own (below). The stack diode's sink and the comparator's bias come from a
supply-independent reference on rppd (vtia_bias, the fourth cut; the three before it are
recorded in Design failures), so the power row is met at every corner; the list in
signoff/pending says what is open.

### The model and the logic

The real-number model (rtl/vtia_model.sv, described in Real-number model) carries the
transimpedance and dominant pole of each range, the range switch as the comparator, latch
and shifter delay followed by the low range's settling, the threshold depth below the
precharge level and the precharge time. The model bench (benches/model.py) takes every one
of these figures from block decks run at the same corner through the corner's header and
netlist, runs one frame in the model under Icarus with the sequencer in the loop, runs the
same frame on the transistors, and prints the difference of the two settling times over the
transistors' own. `make transfer` runs the model over 81 window levels from 10 uA to 1 mA at
the four corners. The range changes between 355 and 501 uA, and the reading with the nominal
gains is off by the corner's own transimpedance error, 1.9 % in the high range at typ and up
to 13.7 % at cold (Real-number model, section Transfer curve, run of 2026-12-25).

The sequencer's testbench (benches/sequencer_tb.sv) runs 1000 frames from a fixed seed
around the sequencer and the model, with window levels from 0 to 1 mA, pulses on time or
1 ns early or late, and 33 wake-ups with en rising in either cycle of the frame, and checks
pre, rel, rfs, rdy and rng at their numbered edges of Sequencer timing. The static-trim
bench (benches/static_trim_tb.sv) holds the model's trim in a variable declared with its
value, which reaches the model with no event at time zero, and checks that one 1 mA window
on time sets the range, steps the output by the low range's 0.310 V at the window-closing
edge and is reported on rng. The reset test
(benches/reset_tb.sv) runs the sequencer alone in Icarus, with en low and every other input
at X, 0 and 1, the clock running or stopped, and counts every output left at X or Z. The
flow script (flow/run.py) takes the sequencer through the stock OpenROAD-flow-scripts flow on
ihp-sg13g2, repairing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, and times
the routed layout with one Liberty at a time, its SPEF and a 5 % derate. The constraints time
the range capture at the window-closing edge against the latch clear by rel as a hold path,
with no credit for the loop beyond the clock's arrival at the gap register. The flow's own
`make lvs` target is left out, because it fails as installed, so the sequencer's layout is
not compared with its netlist here.

### The drawn core

`signoff run signoff/core.toml` passes: zero errors in the kit's KLayout deck, an LVS match,
the core bench's bandwidth row (733 to 1285 MHz with trim code 4) and its three planted layout
faults. The core measures 202 x 106 um (21,486 um2 by the LVS item) and holds 69
MOS, 58 resistors and two MIM capacitors. Magic extracts the MOS as 249 devices, one a
finger. Extraction puts 12.8 fF on in and 48.5 fF on out, coupling included (`make wiring`,
layout/net_cap.py), within the 50 fF that the plan allows each. The supply and feedback wiring
carries the inverter's 3.5 mA at fast within the kit's current densities for metal and vias
(Design failures, section Current density in the core wiring). The project's own rule
check (`make rules`) reads LU.b as 11.3 um at most from a substrate tie and finds no
wide-metal spacing fault.

![vtia_core, drawn by layout/vtia_core.tcl](doc/vtia_core.png)

The picture is made by `make layout-png` (layout/plot.py) from the GDS that `make layout`
writes into build/. Results at the crossing corners, and the shifter bench at the four
corners, are in Crossing corners. The last result of the sequencer's co-simulation deck is
in Sequencer timing, section Co-simulation check.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| iin | input | analog | photodiode current, into the pin |
| out | output | analog | channel output, drives a 0.3 pF next stage |
| clk | input | vdd | 100 MHz host clock |
| en | input | vdd | enable, asynchronous, low is power-down; held low until both supplies are up |
| win | input | vdd | read window, high for one clock cycle in every 20 ns frame |
| trim[2:0] | input | vdd | static transimpedance trim code |
| rng | output | vdd | range used in the last window, 1 for the low range |
| rdy | output | vdd | output valid, high after the precharge releases |
| vdd | supply | 1.08 to 1.32 V | core |
| vddio | supply | 3.0 to 3.6 V | switch drivers |
| vss | supply | 0 V | ground |

The sequencer timing, with numbered clock edges, is in Sequencer timing.

## Tools

The project needs the `signoff` command, the machine's tested sign-off tool, with ngspice 45,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`,
Magic, Netgen, KLayout and the ihp-sg13g2 kit under `PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the
list in signoff/pending. Python 3 runs the channel record check, the trim-search runner, the
model bench, the logic runner, the flow script, the GDS marker step and the rule check.
Their tests use pytest, the rule check and the marker step use the klayout module and the
plot script uses matplotlib, all from PyPI, which the test command installs into build/venv.

## Use

From a fresh clone:

    make channel    # the main job: draws the core and runs the channel bench at typ
    make test       # own tests, own rule check, then signoff/core.toml and signoff/vtia.toml, then the open items

`.ci/run` installs what is missing and calls `make test`. In the clean-clone run that made
the figures above, with an empty HOME, it passed in 73.7 minutes on 8 cores, far over the 30
minutes that the project aims at. The wake_train bench at cold ran for 33 minutes of it,
against about 14 at the other corners, so its time-out is now 60 minutes, and the planted
faults took 21.3 minutes, since the start-up fault runs the long start-up deck (Design
review, section First review, case 9). The same tree with the 60-minute time-out passed
again in a clean clone in 86.8 minutes on a slower day. `make tia` runs the small-signal
bench at typ. `make layout` draws the core into build/gds, `make wiring` prints the extracted
wiring capacitance of out and in, and `make rules` measures LU.b and the wide-metal spacing
rules on the core. `make crossings` runs the tia, threshold and shifter benches at the four
crossing corners, `make shifter` runs the shifter bench at the four corners and
`make sequencer-cosim` the sequencer's co-simulation deck at typ. `make threshold-mismatch`
runs the threshold bench's ten fixed-seed mismatch samples at cold and slow, outside CI.
`make bias` runs the bias leaf (the supply-independent reference) on its loads at the four corners.
`make model` runs the model bench at typ, and `make transfer` runs the model over window levels from 10 uA to 1 mA at the
four corners and writes build/transfer/transfer.csv (typ) beside one record for each corner.
`make sequencer-bench`, `make static-trim`, `make reset-test` and `make flow` run the
sequencer's testbench, the static-trim bench, the reset test and the flow into build/. `make plots` draws the datasheet's curves into doc/ from
a whole sign-off run and the transfer record. The crossing, shifter, co-simulation, bias and
transfer targets use benches/design.toml, which adds the crossing corners and the design
benches to the sign-off configuration and is not run by CI.

| Path | Contents |
|---|---|
| cells/ | vtia_tia, vtia_switch, vtia_shifter, vtia_comparator, vtia_divider, vtia_latch, vtia_wakeup, vtia_bias, and vtia_core and vtia_channel, which only instance them. The trim legs of vtia_tia are typed out by cells/tia_strips.py and the bias stacks of vtia_wakeup by cells/wakeup_stacks.py, both through cells/typed_out.py; every other line is hand-written |
| layout/ | the Magic script of the core (vtia_core.tcl) and its three regions, the marker step, the rule check and the picture script |
| rtl/ | the sequencer, its co-simulation top and the real-number model of the channel |
| benches/ | tia, channel, threshold, wake, pd, startup, train, wake_train, core and bias decks, the trim search, the command-bench runner, the channel record check, the model bench with its block and frame decks and its testbench, the sequencer's testbench, the static-trim bench and the reset test with their runner, the shifter and sequencer design decks |
| flow/ | the flow script of the sequencer, its configuration, constraints and timing session |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | tests of the record check, the rule check, the model bench, the logic runner, the flow script and the plot script, their cases, planted faults |
| doc/ | datasheet, design review, design failures, crossings, sequencer timing, the model, the curves and the layout picture |
