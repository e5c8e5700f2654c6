# vestrange-tia

vestrange-tia is an auto-ranging photodiode transimpedance channel on IHP SG13G2 for the
optical-pulse receiver of a low-power microcontroller. A push-pull inverter with shunt rsil
feedback converts the photodiode current at 60 dBOhm. When a large pulse pulls the output
down to a threshold, a continuous-time comparator sets a range latch, and the latch closes a
second rsil network through an sg13_hv switch driven to the 3.3 V rail, which drops the gain to
50 dBOhm within 5 ns. The range returns to high only at a window boundary. A wake-up block
precharges the input and output to the inverter's trip point, and a SystemVerilog sequencer
releases the precharge, re-arms the latch in every frame and reports the range of each window.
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
       +<-- wake-up: bias mirror, replica inverter, precharge of in, out and the PMOS gate

 clk, en, win --> sequencer --> pre, rel, rfs, rdy, rng   (reads range from the latch)
 en, trim[2:0] --> analog blocks directly
```

## Results

Every figure below comes from `signoff run signoff/vtia.toml`, run whole on the schematic
netlists of this tree (no block is drawn yet), with the trim held at code 4. The bench that
prints each figure is named in the first column. Limits are the specification's, except the
last two rows, which are the project's own rows for cases of the second design review. Rows
marked open stand in signoff/pending with their reason.

| Figure (bench) | Limit | typ | slow | cold | fast | Status |
|---|---|---|---|---|---|---|
| high-range transimpedance, dBOhm (tia) | 58 to 62 | 59.70 | 62.22 | 60.02 | 57.69 | open, trim search not built |
| low-range transimpedance, dBOhm (tia) | 48 to 52 | 49.73 | 52.23 | 49.86 | 47.77 | open, trim search not built |
| high-range bandwidth, MHz (tia) | at least 150 | 1181 | 863 | 1072 | 1522 | met |
| high-range phase margin, deg (tia) | at least 60 | 68.4 | 68.5 | 65.4 | 68.5 | met |
| low-range phase margin, deg (tia) | at least 45 | 56.5 | 56.8 | 56.9 | 56.4 | met |
| switch on-resistance over R_L (tia) | at most 0.1 | 0.039 | 0.042 | 0.034 | 0.038 | met |
| input noise 1 kHz to 150 MHz, nA rms, from .noise (tia) | at most 90 | 68.2 | 59.7 | 63.0 | 79.1 | met |
| settling to 2 % after the threshold crossing, ns (channel) | at most 5 | 1.85 | 2.67 | 2.30 | 1.37 | met |
| wake-up from en to settled output, ns (channel) | at most 100 | 79.6 | 79.6 | 79.6 | 79.5 | met |
| function, windows of 0 to 1000 uA (channel) | 1 | 1 | 1 | 1 | 1 | met |
| quiescent core current, mA (channel) | at most 3 at typ | 2.26 | 1.46 | 1.39 | 3.34 | met at typ |
| output DC level, V (channel) | printed | 0.549 | 0.538 | 0.580 | 0.542 | |
| threshold depth, V (threshold) | at most 0.45 | 0.365 | 0.362 | 0.390 | 0.355 | met |
| threshold depth over 10 mismatch samples, V (threshold) | at most 0.45 | 0.352 to 0.383 | | | | met |
| power-down current, both rails, uA (pd, fast at 85 C) | at most 2 | | | | 0.46 | met |
| start-up in both supply orders (startup) | 1 | 1 | 1 | 1 | 1 | met |
| output shift after 2 us of 1 mA windows, mV (train) | at most 4 | 0.52 | 1.28 | 0.79 | 0.18 | met |
| gap-level error about 100 ns after waking under 1 mA windows, mV (wake_train) | at most 4 | 0.18 | 1.25 | 1.01 | 0.00 | met |

Stretch goals: the bandwidth exceeds 300 MHz at every corner. The noise at typ is 68.2 nA
against the 65 nA stretch goal, which is missed. The noise figure is an estimate from
`.noise` on the schematic, because ngspice has no periodic noise analysis.

The corners are typ (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, 85 C, wcs passives),
cold (ss, 1.08 V, 3.6 V, 0 C, wcs passives) and fast (ff, 1.32 V, 3.6 V, 0 C, bcs passives).
The real-number model, the sequencer's own bench, its reset test, its flow run and the drawn
core are not built yet, so their rows are open.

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

The sequencer timing, with numbered clock edges, is in doc/timing.rst.

## Tools

The project needs the `signoff` command, the machine's tested sign-off tool, with ngspice 45,
Verilator, Icarus Verilog, Yosys and the ihp-sg13g2 kit under `PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the
list in signoff/pending. Python 3 runs the channel record check, and its tests use pytest,
which the test command installs into build/venv.

## Use

From a fresh clone:

    make channel    # the main job: builds the sequencer library and runs the channel bench at typ
    make test       # the tests: record-check tests, then signoff run, whole, then the open items

`.ci/run` installs what is missing and calls `make test`. `make tia` runs the small-signal bench
at typ. Each bench is a plain ngspice deck in benches/, and every block is a hand-written SPICE
subcircuit in cells/, one block a file.

| Path | Contents |
|---|---|
| cells/ | vtia_tia, vtia_switch, vtia_comparator, vtia_divider, vtia_latch, vtia_wakeup, and vtia_core and vtia_channel, which only instance them |
| rtl/ | the sequencer and its co-simulation top |
| benches/ | tia, channel, threshold, pd, startup, train and wake_train decks, the shared host netlist, the d_cosim interface, the channel record check, the shifter and sequencer decks used while designing |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | tests of the record check, planted faults |
| doc/ | design review, design failures, sequencer timing |
