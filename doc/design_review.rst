Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below carries its failing case, its severity, the fix taken into the design, and the bench
or run that covers it. A second set of cases, found later by reading the plan, is listed
after the first. No limit of the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rsil spread over corners (0.788 to 1.346) is 4.65 dB against the 4 dB window, so
       no fixed feedback resistance holds both ranges at slow and fast.
     - high
     - A 3-bit trim of rsil legs in both networks, switched by static sg13_hv NMOS on the
       output side. Half of each network is tapped by the legs so that legs of a few times
       the network resistance give steps of 4 to 5 %. R_L is sized from Z_L with the loop
       gain.
     - tia bench with the trim search at 27 C, rows zt_high and zt_low at all four corners
       on the extracted core; the code is printed (see also case S1).
   * - 2
     - A self-biased inverter at ss, 1.08 V and 0 C runs in weak inversion and loses its gm.
     - high
     - The PMOS gate is AC-coupled through cap_cmim and biased from a diode mirror, the NMOS
       is DC-coupled. The precharge shorts the bias resistor.
     - tia bench at cold prints idd and the loop gain. The mirror reference is a resistor
       against a PMOS diode, so the inverter current still moves from 1.2 mA at cold to
       2.9 mA at fast. That is recorded in Design failures.
   * - 3
     - In power-down the photocurrent lifts in and out into the junctions, and an lv power
       gate leaks most of the budget at ff and 85 C.
     - high
     - An lv clamp from in to vss with en low. The power gate is an sg13_hv NMOS driven to
       vddio (moved to the vdd side, see case 4 of the second review).
     - pd bench, powerdown row at fast and 85 C.
   * - 4
     - rel fell on the edge that opens the next window, so the reset-dominant latch was held
       past the threshold crossing.
     - high
     - rel rises on the edge that closes a window and falls on the next falling edge.
     - channel bench, pulses 1 ns early, on time and 1 ns late; rows settle and function;
       the sequencer's testbench (sequencer_bench row), which catches the planted slip that
       lets rel fall on the edge that opens the next window.
   * - 5
     - The level shifter at vdd 1.08 V against vddio 3.6 V flips slowly, and a vddio-first
       ramp can wake it with the hv gate high.
     - high
     - Current-limited hv PMOS pull-ups that turn themselves off once their node is high,
       lv pull-downs under hv cascodes, and a vddio-coupled pull-down that holds the output
       low while vdd is absent. The cold corner runs vddio at 3.6 V. Simulation showed that
       the cascoded pull-downs alone do not cure the slow flip, because the cascode limits
       the stack current. The current-limited pull-ups do.
     - shifter bench (outside CI) at all corners and both ramp orders; startup bench;
       channel bench at cold.
   * - 6
     - The 5 ns range-switch budget left out the overload of in and out and the hv gate's
       charge kick.
     - medium
     - Budget split into comparator, latch, shifter, kick and recovery, linear settling and
       margin.
     - channel bench, settle row at slow and cold.
   * - 7
     - A 200 uA window at slow can reach a shallow threshold through the overshoot, and a
       low-ohmic divider pulls vpre down.
     - medium
     - Threshold depth 0.33 to 0.40 V, comparator offset under 15 mV at 3 sigma, divider of
       100 kohm or more, high-range phase margin of 60 degrees.
     - channel bench (the 200 uA windows must stay in the high range); threshold and
       threshold_mismatch rows; stability_high row.
   * - 8
     - d_cosim starts its outputs at 0 and fires no edge at time zero, and the default bridges
       have 1 ns delays and wrong levels, so power-down cannot rely on the sequencer.
     - medium
     - en reaches every analog block directly. The sequencer clears every register to 0 and
       decodes the outputs so that the all-zero state is the power-down state. Every bridge
       has vdd levels, vdd/2 thresholds and 10 ps delays.
     - pd bench checks the hv gate, the latch and the header enable before it reports the
       current; startup row; the reset test in Icarus (sequencer_reset row).
   * - 9
     - Separate long transients at four corners, mismatch on channel-level decks and faults on
       long decks exceed the CI time.
     - medium
     - One channel deck per corner prints wake, settle, function and quiescent figures. The
       threshold deck runs without the TIA and carries the mismatch samples. The planted
       fault aims at the short tia deck.
     - CI log of each landing. Not held since the bias reference went in: the planted fault
       bias_no_startup runs the start-up deck, with its 10 us power-down, at four corners,
       and the clean-clone CI took 40.2 minutes (vtia rows 27.3, faults 12.1). A short deck
       for the zero-current start is the next step.

One finding of the first review was rejected. It held that a configuration of kind models
cannot judge the drawn core's DRC, LVS and extraction. The plan gives the drawn core a
configuration of kind analog of its own, and the layout key of the models configuration puts
the extracted netlist under every row, so no change was needed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 2 us train of 1 mA pulses shifts the mean of in, so the AC-coupled PMOS gate settles
       low in the gaps and the dark output moves by about 30 mV, decaying over 1 us.
     - high
     - The sequencer drives rfs in the last half of every gap (5 ns). It closes a moderate
       switch from the PMOS gate to its bias, about 3 ns into the coupling capacitor, so the
       stored bias is restored each frame while the input is at rest.
     - Row bright_train of the train bench: the output at the window sampling instant after
       the train moves by 0.18 to 1.28 mV over the four corners against a 4 mV limit. The
       case held for the plan. The same bench at typ with the refresh switches removed
       moved by 12.6 mV.
   * - 2
     - Waking while pulses arrive stores a wrong PMOS bias if the precharge releases during a
       pulse.
     - high
     - The precharge releases on the falling edge after a window-closing edge, late in a gap.
       rfs then repairs the residue every frame.
     - Row wake_train of the wake_train bench: at the gap sample nearest 100 ns after enable
       (97.5 and 107.5 ns for the two frame phases of en), the gap level is within 0.002 to 1.25 mV of its settled level over the four
       corners against a 4 mV limit. No run was made with the earlier release timing, so
       whether the case held for the plan was not shown by simulation.
   * - 3
     - The window can be read as the cycle in which win is high or the cycle after it is
       sampled, and the second reading delays rel by a cycle into the next pulse.
     - medium
     - The sequencer timing document numbers the edges and defines the window as the cycle in
       which win is high. The sequencer, the benches and the datasheet follow it.
     - Sequencer timing; channel bench drives win exactly as drawn there.
   * - 4
     - With en low the inverter PMOS leaks from vdd through out, R_H and the clamp without
       passing a footer.
     - high
     - The power gate is an sg13_hv NMOS header between vdd and the inverter PMOS, driven to
       vddio, so neither inverter device sees a supply in power-down. The replica has its
       gate pulled to vdd.
     - pd bench, powerdown row at fast and 85 C: 0.46 uA from both rails. A device run at
       ff and 85 C gave 0.20 uA for a 60 um lv PMOS at zero gate drive, half of the TIA's
       budget, so the case held in kind though below the feared size.

Review of the trim search and the drawn core
--------------------------------------------

A third set of cases was found by reading the plan for the trim search and the drawn core,
with the first cut's netlists and figures. Each is numbered as in the review (S1 to S5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Trim legs of 1, 2.1 and 5.2 on the network midpoint step unevenly, so a wcs die runs
       out of code at 27 C and the high range reads about 62 dBOhm at slow once contact
       heads are counted.
     - high
     - Both networks are built from one rsil strip (0.5 x 31 um, 435 ohm at typ with its
       heads). The legs of R_H are 16, 8 and 4 strips in series on the midpoint, R_L is the
       same network at half the resistance, and codes 0 to 7 span 1.43 times in
       resistance. The code is searched at 27 C, 1.2 V and 3.3 V and scored by the larger
       miss of the two ranges from 59.7 and 49.7 dBOhm. A first attempt with 35.5 um
       strips spanned 1.31 times and left the wcs and bcs dies on codes 7 and 0.
     - tia bench at every corner prints the code beside its figures (typ 3, slow and cold
       6, fast 1) and the zt_high and zt_low rows on the extracted core; the crossings run.
   * - S2
     - Unit segments of 1 um would load the network midpoint and cost the high range 4 to
       6 degrees of phase margin at cold.
     - medium
     - 0.5 um strips, with the mains as strips in parallel and series. Extraction puts
       7 fF on mh and 15 fF on ml.
     - stability_high at cold on the extracted core (74 degrees).
   * - S3
     - The shifter's four lv devices under the thick-oxide marker read as hv gates below
       0.45 um, so DRC and LVS fail.
     - medium
     - The hv region keeps every hv device inside one guard ring with its thick-oxide
       marker, and the shifter's lv devices and the range gating above the ring, outside
       the marker.
     - DRC and LVS of signoff/core.toml.
   * - S4
     - vtia_shifter sat in vtia_switch.spice with wire loads, which LVS refuses, and Magic
       writes rppd and rhigh without EXTBlock and rhigh without nSD.
     - medium
     - vtia_shifter has a leaf file of its own without wire loads, and the drawn blocks lost
       theirs. layout/markers.py adds 111/0 over every resistor body that lacks it and 7/0
       over the rhigh, and every resistor is drawn with bar 0.
     - LVS of signoff/core.toml; every channel deck runs with the shifter leaf.
   * - S5
     - One device per finger slows every transient on the extracted core, and a search copy
       of the core inside each transient would add more.
     - medium
     - The channel, train and wake-under-train benches run a core-only search deck first
       and then their transient with the code found. Every long transient limits its step
       to 200 ps, which cut the channel deck on the extracted core at typ from about
       10 to about 3.3 minutes with settling and wake-up within 0.01 ns of each other.
       The bright train is cut from 2 us to 0.6 us.
     - CI log of the landing.


Review of the third stage
-------------------------

A fourth set of cases was found by reading the plan for the bias path, the 40 dBOhm step and
the drawn macro against the signed-off netlists and figures. Each is numbered as in the
review (T1 to T5). T3 to T5 are built, and T1 and T2 belong to the 40 dBOhm
step, so each row that is not built says what covers it now and what will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the bright step, a 700 uA window at slow overloads the high range and the
       comparator releases near 4.2 ns after the crossing, so a second latch stage that
       decides 2.5 ns after the first set reads it as bright.
     - high
     - The second stage samples the comparator once, at least about 3.3 ns after the first
       set at slow, and the R_B shifter switches within about 0.6 ns.
     - Belongs to the 40 dBOhm step, which is not built. function_bright and
       bright_in_window will cover it at every corner.
   * - T2
     - R_B sized from the resistor ratio (145 Ohm) gives 37.4 dBOhm once the loop gain is
       counted, and the bright range moves 0.38 % for each % of inverter gm, which the trim
       does not correct.
     - high
     - R_B sized from the transimpedance (a branch near 215 to 225 Ohm), and the inverter
       current held by the bias path.
     - Belongs to the 40 dBOhm step, which is not built. zt_bright and bright_switch_ratio
       will cover it at every corner, with the trim code printed.
   * - T3
     - A low-pass between the bias diode and vbp leaves vbp near vdd at the release, so the
       PMOS is off and out sits at ground after the wake-up.
     - high
     - vbp stays a stiff diode node. The diode's flicker is cut by gate area, with a stack
       of the inverter's unit finger that still tracks it (Design failures, section Bias
       diode noise and its mirror), and any filter resistor is shorted while pre is high.
     - The wake, wake_early, startup and wake_train rows at every corner, and the noise_bias
       row (the bias path's share of the grouped noise of the tia bench, at most 15 nA).
   * - T4
     - xrb and the refresh switch feed the same coupling capacitor, whose kT/C reaches the
       input as about 25 nA whatever the resistor, so a bias budget that counts xrb cannot
       be met.
     - medium
     - kT/C of xcc counted once, lowered by a larger xcc. The bias path is budgeted apart,
       and the refresh step is estimated from kT/C and vbp's noise.
     - The tia bench's grouped noise (in_gate_na is the kT/C of xcc, about 18 nA at typ with
       2 pF) and the refresh_step row at every corner.
   * - T5
     - The comparator's resistor bias and the diode's resistor reference follow the supply,
       so the channel draws 3.54 mA at fast (4.67 mW) while the inverter cannot also hold
       2 mA at every corner.
     - medium
     - Inverter and comparator biased from one supply-independent reference with a start-up
       path, for at most 3.0 mW at every corner.
     - The channel bench's p_mw in the power_goal row and the startup, powerdown, wake and
       wake_early rows at every corner; the startup bench's fourth run, which lets the loop
       go from its zero-current state with the supplies and en up, and the planted fault
       bias_no_startup, which the startup row catches there. Three cuts before the fourth
       are recorded in Design failures.

Review of the bias path after its first attempt
-----------------------------------------------

A fifth set of cases was found by reading the plan for the bias path after its first attempt,
against the landed netlists and records, for cases where the plan as written breaks a
locked row or a budget at the worst corner (T6 to T9).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T6
     - A dark wake at cold with a larger xcc. In power-down pg sat at vdd and in at vss, so
       xcc held about 1.1 V against a working value near 0.1 V, and that charge left only
       through the sink and the replica. A pulse during the precharge leaves more on pg
       when the precharge path is slow.
     - high
     - vbp, pg, in and out all rest at vss in power-down, so xcc keeps almost its working
       charge. Three more stacks and a threefold sink are switched in while pre is high,
       so vbp keeps its level at a quarter of its impedance.
     - The wake bench's wake_early row (earliest release from the power-down operating
       point) and wake_train, at every corner. Design failures, section Gate capacitor
       charge at the wake-up.
   * - T7
     - A filter capacitor on the reference's output gate starts at 0 V after a power-down,
       so a shorted filter resistor does not stop the sink from drawing nothing for 60 to
       300 ns.
     - high
     - The charge on any filter is bounded by the current that charges it during pre.
     - The reference has no filter node: its first cut found that a filter cannot fit a
       10 ns wake, and its second that leakage on the filtered gate sets its level and noise
       (Design failures, sections Supply-independent reference). The wake, wake_early and
       startup rows at cold cover the wake of the fourth cut, which is in the channel.
   * - T8
     - With the inverter at 1.6 to 1.8 mA the channel draws more than 3.0 mW at fast, since
       the stack's ratio rises 7 % and the rest of the channel adds about 0.57 mA.
     - medium
     - The stack and a flat 72 uA sink from the reference set the inverter's bias, and the
       bandwidth and phase margin are held as rows at every corner.
     - power_goal, bw_goal and stability_goal at every corner.
   * - T9
     - Scaling the first refresh-step estimate as one term pushed xcc to 3 pF, into T6.
     - low
     - Each term is printed apart (refresh_ktc_na, refresh_vbp_na). xcc is 2 pF and a
       2.7 kohm rppd on the gate side of the refresh switch lengthens its time constant,
       against the reference's wideband noise on vbp (Design failures, section Refresh step
       with the bias reference).
     - refresh_step at every corner, with its terms.

Faults filed after sign-off
---------------------------

Faults of the signed-off IP met in use, each with its fix and what covers it (U1 onward).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With trim held static from its declaration, the model's output stayed at its dark
       level and the range never set.
     - low
     - The trim scale is a continuous assignment.
     - static_trim bench, model_static_trim row.
   * - U2
     - The datasheet and README left out the settle row's 1 mA pulse and the wake row's 4 mV
       band, and held vtia_bias's lv devices within 1.32 V.
     - low
     - Conditions and exception stated.
     - settle and wake rows; no device-voltage bench.
