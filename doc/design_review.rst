=============================
maepix Design Review Findings
=============================

1. Scope
========

The plan of the cluster was read against the specification before any
design work, first in three independent readings (ordinary operation, limits
and mode changes, budgets), then in a second reading of the revised plan and
a single reading of those revisions. Each finding was checked by
recomputation before the plan was changed. No limit was eased. A later set of
four cases, found by reading the plan and the specification without
simulation, matched findings R14 to R17 and is entered there.

2. Findings
===========

The table below gives each failing case, its severity, the fix and the bench
or run that covers it. A run listed as not run yet is open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise budget broke its own formula: at tt with Ib1 = 80 nA and
       VR = 0.35 V each input-side source gives 6.15 pArms, and the OTA
       flicker corner gave 5.1 pArms through 10 pF, 10.6 pArms in total.
     - serious
     - VR of at least 0.45 V on both input-side sources, OTA flicker at most
       0.6 uV/rtHz at 100 Hz, total budget 9.0 pArms.
     - chain bench (noise, noise_typical) at every corner
   * - R2
     - At slow_cold three idle channels at full scale push 3.6 uA into
       vpark, more than a class-A buffer of about 2.6 uA can take, so the
       idle cascodes leave saturation.
     - serious
     - Class-AB park buffer with 4.5 uA of drive at slow_cold.
     - scan bench states with every idle channel at +10 nA and at -10 nA;
       stability bench (park)
   * - R3
     - At slow_cold and VWE = 1.4 V the mirror input node left Mf 0.10 V of
       the 0.15 V it needs.
     - serious
     - Low-voltage cascode A and B mirrors.
     - dc_range bench at VWE = 1.1 V and 1.4 V at every corner (row
       we_deviation_vwe_range); the VWE range at the seven crossings of
       `make crossings`, run of 2026-12-23 11:25 UTC (design notes 3.4),
       all met
   * - R4
     - Clock bursts only around channel changes never passed st through its
       synchroniser, so the self-test read 0 mV.
     - serious
     - Bursts of at least 70 clocks after reset release and each channel
       change, at least 4 clocks at each st edge, ramp only after inj is high.
     - selftest bench, which fails when inj is not high at the ramp start
   * - R5
     - With en low the TIA shows only its own offset, not a channel's
       baseline, which is 3 to 5 % of full scale at nominal matching.
     - serious
     - Each baseline is the channel's own reading through the mux at zero
       input, and the scan error is defined on it.
     - scan bench, zero-input state of each segment
   * - R6
     - The start-up rows could pass with the shared segment dead, because the
       rest of the cluster still draws more than 5 uA.
     - serious
     - Row startup_hold (WE within 15 mV of VWE 2 ms after each ramp), ramps
       of 10 us and 10 ms in both supply orders.
     - startup bench; planted fault that cuts the start-up branch
       (tests/faults/startup_cut.patch), entered once startup_hold passes
   * - R7
     - The bandwidth budget counted only the TIA pole, while the degenerated
       mirror gate nodes add poles near 33 and 66 kHz at slow_cold.
     - minor
     - Gate-node poles above 60 kHz, whole cascade at least 15 kHz at
       slow_cold.
     - chain bench (bandwidth) at every corner
   * - R8
     - Eight level shifters cannot drive sixteen controls, and a LevelUp and
       LevelUpInv pair can disagree at power-up and tie sum to vpark.
     - minor
     - One LevelUp per control with a 3.3 V inverter for the complement, and
       a stated power-up order.
     - startup bench with VDDD after VDD; at VDDD 1.08 V against VDD 3.6 V
       the scan (0.38 %) in the crossings run of 2026-12-23 11:25 UTC and
       the start-up in `signoff sim benches/crossings.toml startup --corner
       vddd_low` of 13:15 UTC, both met (design notes 3.4)
   * - R9
     - The crossing list missed ff at 70 C and 3.0 V, and ff MOS with wcs
       passives.
     - minor
     - Both added to the crossing list.
     - crossings run of 2026-12-23 11:25 UTC (design notes 3.4): chain,
       VWE range and stability met at both
   * - R10
     - Synchronising the sel bits apart can show 11 or 00 for one clock.
     - minor
     - A code connects only after two stable clocks, and any change restarts
       break before make.
     - chsel tests in Icarus (tests/test_chsel.py)
   * - R11
     - The gain-stage loop spans a 12:1 range of gm.
     - minor
     - Compensated at the lowest current (Iin = -10 nA), every loop stepped
       at its lowest-gm point.
     - stability bench
   * - R12
     - An nMOS lead resistor cannot be turned on at the Mf gate level.
     - minor
     - Rz in rhigh, which also tracks gm_f through the bias.
     - stability bench (pixel)
   * - R13
     - Mismatch rows at every corner were asked for.
     - not taken
     - Sampled rows run at the typical corner. The systematic offset at
       fast_hot is budgeted and given in the datasheet.
     - mismatch bench at tt
   * - R14
     - ready stayed high for the old channel for two to four clocks after a
       change of sel, and for as long as the clock is stopped.
     - serious
     - ready is the registered flag gated by a comparison of the en and sel
       pins with the connected state, so it falls within gate delays.
     - chsel tests in Icarus with the clock stopped after a change; scan
       bench, which fails when ready is high 0.2 us after the change of sel
       or low over a reading
   * - R15
     - The gain stage was budgeted at the pixel's nearly constant current,
       while Mf2 carries 237 nA at slow_cold with Iin = +10 nA.
     - serious
     - Gain stage budgeted on its own with VR2 at most 0.25 V at Ib2.
     - dc_range bench at VWE = 1.1 V and 1.4 V over +/-10 nA at every
       corner (row we_deviation_vwe_range)
   * - R16
     - out had no stated load, and the TIA could not drive a pad and an
       outside input of about 50 pF.
     - serious
     - out drives up to 50 pF and 1 Mohm to vss, every bench with the TIA
       carries that load, and the TIA has a class-AB output.
     - chain, scan, selftest, stability and startup benches
   * - R17
     - ready counted clocks at any frequency, so at 10 MHz the reading is
       taken before the TIA settles.
     - serious
     - clk runs at up to 1 MHz, stated in the operating conditions.
     - scan bench at 1 MHz with opposite full scale on successive channels
   * - R18
     - The headroom walk left out the body effect of the pMOS mirror devices,
       leaving Mf 15 mV at VWE = 1.4 V.
     - serious
     - Mirror devices in an n-well tied to their own source node.
     - dc_range bench at VWE = 1.4 V (row we_deviation_vwe_range)
   * - R19
     - A burst of 70 clocks after a change left no margin for the 71 to 72
       clocks that ready needs.
     - minor
     - Bursts of at least 80 clocks, as the benches use.
     - selftest and scan benches, which wait for ready

3. Review of the first cut
==========================

The first cut was read as its netlists, decks and waveforms, and its
slow_cold chain and tt scan were run again. The table below gives the
failing cases found there, in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Kit-cell logic took 15,275 of the 15,744 time points of a scan
       segment at tt, 19 minutes of CPU a run.
     - serious
     - chsel's gate-level netlist runs in Icarus inside d_cosim, with
       one-threshold input bridges and sg13g2_buf_1 into each LevelUp. A
       scan deck now takes 140 to 190 s at each corner.
     - scan, selftest and startup benches at three corners
   * - F2
     - With the bias off the start node floated, so the zero-current state
       of the beta multiplier was a DC solution.
     - serious
     - An always-on weak pull-down on the start node and a pull-up several
       bias units wide.
     - startup rows at three corners; fault startup_cut on startup_hold
   * - F3
     - The slow_cold chain read a transient fallback point as its operating
       point (transimpedance 39 ohm) and still passed noise and bandwidth.
     - serious
     - A true point at every corner, and the own row transimpedance.
     - chain bench at three corners; no fallback in any run log
   * - F4
     - Runs that alter VWE or the input between analyses start from a
       fallback point.
     - serious
     - VWE and the inputs move inside one transient from a true start. The
       start-up decks ramp their supplies from 0 V; the scan and self-test
       decks start from a DC point seeded by a power-up from 0 V (design
       notes 3.9).
     - dc_range bench; the segment runner fails on a fallback
   * - R20
     - A ten-times-weaker always-on sink cannot be built against a bare bias
       copy.
     - serious
     - A pull-up of several units in triode, sized at ff MOS with wcs rhigh,
       0 C and 3.6 V.
     - start-up ratio run of ota_shared at that crossing
   * - R21
     - The 5-minute budget of a whole-cluster deck rested on a trial without
       the analog matrix.
     - minor
     - One scan deck for each idle level, walking the four channels in
       turn, the decks run side by side (design notes 3.15).
     - CI time; CI took 35.0 minutes after the changes of design notes 3.9
       and 3.12, and 25.1 minutes in the CI run of commit 492249c
   * - R22
     - ready could rise before VDD was up.
     - serious
     - Power-up order VDDD, VDD, then rst_n no earlier than 500 us after VDD
       is in range, stated in the datasheet.
     - startup_release deck, row startup_first_reading
   * - R23
     - Moving chsel into d_cosim left its kit cells unchecked.
     - minor
     - The Icarus bench of the RTL and the gate-level netlist against a
       reference model of chsel runs in CI, counts failures and unknown
       outputs, and a missing tool or netlist fails it.
     - logic bench (rows logic_bench and logic_reset) and the fault
       ready_ungated
   * - R24
     - The scan's power leaves out chsel's own power.
     - minor
     - The figure covers VDD and the buffers and level shifters on VDDD, and
       says so. The flow bench prints chsel's power from the flow's report,
       which the datasheet adds.
     - scan bench (power), flow bench (power_uw)
   * - F5
     - At fast_hot the pixel mirror could outrun Ib2 in the DC solve, and o1
       went to the rail, where the solver lost the point.
     - serious
     - The pMOS clamp Mclamp holds o1 within about 0.8 V of VWE and is off
       in normal operation.
     - chain, dc and stability benches at fast_hot
   * - F6
     - The readout's DC point from a cold start failed gmin and source
       stepping at some corners and samples, and the fallback is not the
       circuit's point.
     - serious
     - Every readout bench powers up from 0 V in a transient first and
       takes the node voltages at its end as .nodeset values, so its DC
       point converges by Newton (maepix/simulate.py).
     - chain, dc, dc_range, mismatch, stability and crosstalk benches at
       every corner and sample, and the scan and self-test benches, whose
       decks share one power-up per corner; a fallback fails the bench
   * - F7
     - With VDD up and VDDD absent each LevelUp drew about 170 uA and drove
       its control half high, and the park buffer oscillated through the
       half-on switches.
     - serious
     - lu_guard senses VDDD from the VDD side, opens a header in each
       LevelUp supply and holds every control off until VDDD is present.
     - startup bench (row startup_time) at three corners
   * - F8
     - The class-A margin of Ib2 at -10 nA against A times 10 nA and the
       offset was not shown at any corner.
     - minor
     - Mf2's drain current at -10 nA is printed by the dc and mismatch
       benches and held by the project rows class_a_margin and
       class_a_margin_mismatch (at least 20 nA).
     - dc bench at three corners; mismatch bench at tt

4. Review of the corners and the core
=====================================

The landing that closed the corners, mismatch and the drawn core was read
as its netlists, decks, layout script and plot, design notes and this
table, and its whole-cluster waveforms at fast_hot. Its scans at three
corners, the slow_cold chain and the core sign-off were run again and held,
a full-scale sine near the band edge was run on the transistors, and the
sign-off was run from a clean clone. The table below gives the findings in
the same form as above. None reopens a met row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F9
     - R3, R8 and R9 said that their crossings were not run, while the
       design notes recorded all seven crossings, the start-up at VDDD
       1.08 V included.
     - minor
     - Each entry names its run.
     - this table (R3, R8, R9)
   * - F10
     - The committed noise spectrum had a white floor near 110 fA/rtHz
       from 1 to 10 kHz, about 11 pArms alone against the 9.75 pArms in the
       table beside it, and the change table gave Ib1 as 80 nA where the
       circuit has about 38 nA.
     - serious for a user
     - Every plot and figure of the datasheet comes from one named run of
       the current circuit, made by `make plots` from its output.
     - datasheet and README from the CI run of commit 492249c
   * - F11
     - The transistor benches alone filled CI's time (236 CPU minutes for
       28.8 minutes of spec check, most of it in the 36 scan decks), before
       the model, the logic bench, the flow and two faults were added.
     - serious for the budget
     - The benches merge the drawn core's parallel unit devices into one
       device of multiplicity m each, and the scan runs one deck for each
       idle level that walks the four channels; KLU in every readout
       transient deck that runs no noise analysis, and the two
       configurations side by side. A cap of ngspice runs at the core count
       and KLU in the power-ups were tried and dropped. No state, corner,
       sample or reading was dropped (design notes 3.14 to 3.17).
     - CI run of commit 492249c: 25.1 minutes on a clean clone
   * - F12
     - A full-scale sine near the band edge gives a second harmonic about
       ten times what the static nonlinearity predicts, because the
       class-A poles move with the signal. No row is missed.
     - minor, beyond the specification
     - The datasheet gives the step response and the distortion at 1 kHz
       and 10 kHz at each corner.
     - `make dynamics` (benches/dynamics.toml) on commit 492249c,
       2026-12-24 04:46 to 04:50 UTC; datasheet section 6
   * - F13
     - maepix/segments.py took the power-up from maepix/settle.py, which
       took the deck text and runner from segments.py.
     - minor
     - maepix/simulate.py holds the deck text, environment, runner and
       power-up, and both runners and the model import it.
     - the import graph of maepix/ (commit 1149fab)
   * - F14
     - Pin tables promised 105 pA from a fixed 1.05 V/ms ramp, and a
       system calibration that the cluster cannot give.
     - minor
     - Ramp stated at typical capacitance; corner error given.
     - datasheet 4.4 (CI run of commit db93140)
