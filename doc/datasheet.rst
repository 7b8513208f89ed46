==================
maepix Datasheet
==================

1. Description
==============

maepix is a four-channel current readout cluster for a lab-on-CMOS
electrochemical biosensor array in IHP SG13G2, built with the 3.3 V sg13_hv
MOS, rhigh resistors and cap_cmim capacitors. Each channel holds its working
electrode (WE) at VWE and converts ±10 nA into a voltage at the shared
output, through a pixel current conveyor (A = 10), a gain stage (B = 10), a
4:1 transmission-gate mux and a resistive-feedback TIA (Rf = 680 kΩ at tt),
so the transimpedance is RT = A·B·Rf = 68 MΩ at tt. The OTA that holds the
electrodes is split into one shared segment and a segment in each pixel, as
in the published 0.5 µm design that maepix follows (the pixel-level current
readout with its group-cluster architecture for electrochemical biosensor
arrays, IEEE Transactions on Biomedical Circuits and Systems, vol. 12,
no. 1, 2018, sections III and IV).

::

   vwe ────────┬───────────────────────┬──────────────────┐
               │                       │ (hold ref)       │
   we[k] ──┬─[pixel k : A=10]─o1[k]─[gain k : B=10]─o2[k]─┤ mux 4:1 ── sum ─[tia: Rf, Cf]── out
           │        │ vc, bias                      vpark ┤                │
    [injector k]   [ota_shared : half, rhigh bias, start-up]          vmid ┘
           │                                    [vref: vdd/2 divider, park buffer]
   ramp ───┘
   clk rst_n en st sel[1:0] ─[chsel]─ on[3:0] inj[3:0] ─[LevelUp, inv33, lu_guard]─ 3.3 V switch controls
   k = 0..3; [core] = 4 x pixel + ota_shared, drawn as one layout

The pixel holds WE at VWE through its OTA segment and the common-gate
device Mf, and copies the Mf current with gain A into o1, where its class-A
bias is subtracted. The gain stage holds o1 at VWE, copies the current with
gain B and subtracts its own class-A bias, so the mux carries ±1 µA at full
scale. The mux connects the selected channel to the TIA summing node and
parks the three idle outputs at mid-supply (vpark), so a switched output
sees no step. The output is out = VMID − RT·Iin, with input current positive
into the WE pin. The channel controller chsel, in 1.2 V kit standard cells,
sequences the mux and raises ready when a reading is valid.

2. Pins
=======

The cluster top (spice/cluster.spice) has the pins below.

==========  ===============  =========  ===========================================================
Pin         Domain           Direction  Function
==========  ===============  =========  ===========================================================
vdd         3.0 to 3.6 V     supply     analog supply
vddd        1.08 to 1.32 V   supply     controller supply
vss         0 V              supply     ground
vwe         1.1 to 1.4 V     input      electrode potential
we[3:0]     vdd              inout      working electrodes, 10 pF each
ramp        vdd              input      self-test ramp, 1.05 V/ms for 105 pA at typical capacitance
clk         vddd             input      controller clock, up to 1 MHz
rst_n       vddd             input      asynchronous assert, synchronous release
en          vddd             input      connects the selected channel
st          vddd             input      self-test pulse on the selected channel
sel[1:0]    vddd             input      channel select
out         vdd              output     VMID − RT·Iin, drives 50 pF in parallel with 1 MΩ
ready       vddd             output     reading valid
==========  ===============  =========  ===========================================================

3. Operating conditions
=======================

The cluster is specified over the conditions below.

================================  ===================================
Condition                         Range
================================  ===================================
VDD                               3.0 to 3.6 V
VDDD                              1.08 to 1.32 V
Temperature                       0 to 70 °C
VWE                               1.1 to 1.4 V, 1.2 V nominal
Electrode capacitance             10 pF
Input current                     ±10 nA full scale
Load at out                       up to 50 pF in parallel with 1 MΩ
clk                               up to 1 MHz
VWE command step                  no faster than 100 mV in 100 µs
================================  ===================================

The slew limit of VWE follows from the electrode: 10 pF driven at
100 mV in 100 µs already draws 10 nA, full scale.

4. Operation
============

4.1 Power-up
------------

The supplies must come up in the order VDDD, then VDD, and rst_n must be
held low until at least 500 µs (the start-up time) after VDD is within its
range, because ready counts clocks from the release of rst_n and knows
nothing of the analog supply. The switch controls are defined once VDDD is
up and rst_n has been released. With VDD up before VDDD, a detector on the
VDD side (lu_guard) holds every channel parked and every injector off and
cuts the supply of the level shifters until VDDD passes about 0.65 V, so
the cluster then draws its normal idle current.

4.2 Channel selection and ready
-------------------------------

chsel connects the channel that sel selects while en is high. en, sel and st
pass two-flop synchronisers. A change of en or sel drops every mux line for
at least two clocks before the new channel connects (break before make),
and ready rises 64 clocks after the connection, which covers the settling
of the TIA at every corner. ready compares the en and sel pins with the
connected channel, so it falls within gate delays of any change of those
pins, with or without a clock. A reading is valid only while ready is high.

4.3 Baseline
------------

Each channel's offset is removed by baseline subtraction: the system reads
the channel through the mux at zero input (or before a command step) and
subtracts that reading. Every figure of section 5 that reads through the mux
is taken on the channel's own baseline.

4.4 Self-test
-------------

With st high, the injector of the connected channel (a cap_cmim of about
100 fF from a switched plate to WE) drives C·dV/dt into its electrode from
the ramp pin. At typical capacitance a ramp of 1.05 V/ms for 1 ms gives a
105 pA pulse, which reads as RT·105 pA at out. The injected current follows
the MIM capacitance, which the cluster has no pin to measure. The self-test
bench's calibration deck reads the injector as 99.96, 109.81 and 90.10 fF
at tt, slow_cold and fast_hot (CI run of commit db93140, 2026-12-24,
started 17:54 UTC), so a fixed 1.05 V/ms ramp injects 115.3 pA (+9.8 %) at
slow_cold and 94.6 pA (−9.9 %) at fast_hot, outside the 5 % of the
self-test row. The self-test figures of section 5 and of the README use a
ramp set for 105 pA at each corner.

5. Electrical characteristics
=============================

The table below gives the figures of the CI run of commit 492249c on
2026-12-24, started 04:19 UTC (`.ci/run` on a clean clone, `signoff run` on
every configuration, both signed off), at the three sign-off corners: tt
(3.3 V, 27 °C, typical passives), slow_cold (ss, 3.0 V, 0 °C, wcs passives,
VDDD 1.08 V) and fast_hot (ff, 3.6 V, 70 °C, bcs passives, VDDD 1.32 V).
Every figure is on transistors, with the core (four pixels and the shared
segment) simulated as its extraction and the other blocks as schematics with
estimated wire loads, unless it is marked model. The benches merge each set
of parallel unit transistors of the extraction into one device of
multiplicity m, which is the same circuit (design notes, section 3.15).

===============================================  ========  ==========  ==========  ==========
Characteristic                                   Limit     tt          slow_cold   fast_hot
===============================================  ========  ==========  ==========  ==========
Transimpedance, channel 0 (MΩ)                             68.01       90.41       46.16
−3 dB bandwidth, Cin 10 pF (kHz)                 ≥ 12      19.05       14.41       26.38
Input noise, 10 Hz to 10 kHz, Cin 10 pF (pArms)  ≤ 20      9.75        8.49        12.08
Nonlinearity over ±10 nA (% of 10 nA)            ≤ 1       0.028       0.18        0.0034
Largest \|WE − VWE\| over ±10 nA (mV)            ≤ 15      0.054       0.0086      0.114
Largest \|WE − VWE\|, VWE 1.1 and 1.4 V (mV)     ≤ 15      0.070       0.048       0.129
Mf2 current at −10 nA (nA)                       ≥ 20      195.1       96.6        417.4
Adjacent crosstalk at 10 kHz (dB)                ≤ −45     −104.9      −92.1       −98.2
Scan reading error through the mux (% of 10 nA)  ≤ 2       0.028       0.41        0.0036
Self-test error (%)                              ≤ 5       0.0066      0.050       0.0075
Worst small-step overshoot, five loops (%)       ≤ 20      4.53        3.13        6.56
Start-up supply current (µA)                     ≥ 5       31.2        21.1        53.9
Start-up settling (µs)                           ≤ 500     223.8       271.1       192.7
WE hold 2 ms after power-up (mV)                 ≤ 15      0.052       0.0072      0.113
First reading after power-up (% of 10 nA)        ≤ 2       0.0016      0.100       0.0033
Power per channel, VDD and VDDD buffers (µW)     ≤ 40 tt   26.61       16.91       49.14
===============================================  ========  ==========  ==========  ==========

Under mismatch at tt (30 fixed-seed samples, all of which gave figures), the
transimpedance is 67.54 MΩ with a spread of 0.66 % (sigma/mean, limit 2 %),
the input offset has a mean of 0.024 nA and a sigma of 0.399 nA (mean ∓
3 sigma from −1.17 to 1.22 nA, limit ±2 nA), and Mf2's current at −10 nA is
201.6 nA with a sigma of 38.4 nA, so it keeps 86.3 nA at mean − 3 sigma.

The power figure is the average over a scan of the power drawn from VDD and
by the kit output buffers and level shifters on VDDD, divided by four. The
specification holds it at typical. At fast_hot (3.6 V, 70 °C, bcs rhigh)
the bias currents, which scale as T/R, raise it to 49.14 µW per channel. chsel
runs in Icarus in these runs, so its own power comes from the OpenROAD
flow's power report (the flow bench of the same run): 3.07 µW for the whole
controller at 1 MHz at the flow's fast corner (1.32 V, −40 °C, the higher of
its two corners) with the flow's default switching activity, about 0.8 µW
per channel more.

The core layout passes DRC and LVS in the same run (`signoff run
signoff/core.toml`), with an area of 72,580 µm² (239.6 × 303.0 µm).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figure is the .noise result of the readout with
channel 0 connected, and the noise of the scanning cluster is taken to be
that figure.

6. Dynamic behaviour at full scale
==================================

The step response and distortion below come from `make dynamics`
(`signoff run benches/dynamics.toml`, outside CI) on commit 492249c, run
on 2026-12-24 between 04:46 and 04:50 UTC, which gave SIGNOFF PASS. They
are on transistors with the extracted core. The step is a full-scale input step with a 1 µs
edge through the readout with Cin 10 pF, read at out with 50 pF and 1 MΩ;
the figures are the worst of the four edges 0 → +10 nA → 0 → −10 nA → 0.
The sine has an amplitude of 10 nA, and its harmonics come from a Fourier
fit over whole periods after the start.

================================  ==========  ==========  ==========
Figure                            tt          slow_cold   fast_hot
================================  ==========  ==========  ==========
Rise, 10 to 90 % (µs)             18.59       24.82       13.30
Settling to 1 % of the step (µs)  40.24       53.65       29.07
1 kHz, H2 (dBc)                   −55.5       −50.7       −61.8
1 kHz, H3 (dBc)                   −72.6       −64.1       −83.6
1 kHz, THD (dBc)                  −55.4       −50.5       −61.7
10 kHz, H2 (dBc)                  −38.7       −34.8       −43.9
10 kHz, H3 (dBc)                  −63.0       −61.6       −69.5
10 kHz, THD (dBc)                 −38.7       −34.8       −43.9
================================  ==========  ==========  ==========

Near the band edge the second harmonic is about ten times what the static
nonlinearity predicts (1.8 % at slow_cold against 0.18 %), because the
class-A poles move with the signal. The specification judges DC
nonlinearity only. A system that reads fast full-scale signals near 10 kHz
should band-limit them or budget this distortion.

7. Model
========

maepix/model.py describes the readout as RT(f) = A(f)·B(f)·Zf(f) with its
poles, an offset, and an input-referred noise made of the pixel's
input-side current noise, the OTA voltage noise on Cin, the gain stage's
noise referred through A and the TIA's through A·B. Every parameter comes
from block runs at the bench's corner (the pixel from the extracted core,
the gain stage, the mux, the TIA and the references), never from the chain
itself, whose .noise in the same bench is the reference. The table below
gives the model bench of the CI run named in section 5.

====================================  ========  ==========  ==========  ==========
Figure                                Limit     tt          slow_cold   fast_hot
====================================  ========  ==========  ==========  ==========
Model noise against .noise (%)        ≤ 15      0.42        0.69        0.24
Model noise (pArms)                             9.71        8.43        12.05
Model transimpedance (MΩ)                       68.03       90.62       46.10
Model bandwidth (kHz)                           18.81       13.93       26.66
Seal of 1.4 GΩ recovered (% error)    ≤ 5       0.40        0.31        0.58
Membrane of 139.4 MΩ recovered (%)    ≤ 5       0.022       0.016       0.034
====================================  ========  ==========  ==========  ==========

The cell experiments drive the modelled readout, with its noise as a seeded
record drawn from the model's own spectrum and its offset removed by the
baseline, with 100 mV command steps ramped at 100 V/s (a tenth of the slew
limit). The seal (pipette 14.4 MΩ and seal 1.4 GΩ, before break-in) and the
membrane (after break-in, the pipette in series with 139.4 MΩ and 20 pF)
are each found as dV/dI less the pipette, averaged over 80 step pairs. The
long records of `make model-records` (outside CI) met at every step from 20
to 100 mV; a 10 GΩ seal read with 20 mV steps needs about 800 step pairs to
come within 5 % (design notes, section 4.2).

8. Curves
=========

Every plot below was made by `make plots` from the CI run named in
section 5, and names that run in its footer.

The frequency response of channel 0 at the three corners, with the model
beside the .ac result:

.. image:: plots/frequency_response.png

The input-referred noise spectrum with Cin 10 pF, with the model beside the
.noise result:

.. image:: plots/noise.png

The DC transfer of channel 0 over ±10 nA and its residual after a best-fit
line:

.. image:: plots/dc_transfer.png

A scan at tt: channel 0 at −10 nA is connected first, sel then moves to
channel 1 at +10 nA, ready falls at once and rises 72 clocks later, and the
shaded windows are the readings:

.. image:: plots/scan.png

A self-test at tt on channel 0, with the baseline and pulse windows shaded:

.. image:: plots/selftest.png

The supply current and the WE hold during the fast and the slow supply
ramps at tt, VDDD first:

.. image:: plots/startup.png

The core layout (four pixels and the shared segment), drawn by
layout/core.tcl:

.. image:: plots/core_layout.png

9. Changes from the published 0.5 µm design
===========================================

The table below lists each change from the published design and its reason.

=====================================  ==========================================================
Change                                 Reason
=====================================  ==========================================================
SG13G2 with 3.3 V sg13_hv MOS          process of this IP
Ib1 from 10 nA to about 38 nA          10 pF at WE needs gm_f/Cin above the band; a larger Ib1
                                       spread the input offset beyond ±2 nA under mismatch
                                       (design notes, section 3.5)
lead resistor in series with CL        keeps the pixel loop first order at the OTA Gm that the
                                       noise budget needs
gain stage in each channel before      the pixel output is never switched, and the mux carries
the mux                                ±1 µA, against which switch leakage is negligible
PTAT/R beta multiplier on rhigh        bias that tracks rhigh, so gm_f·Rz holds at every corner
with a start-up branch
series stacks for long devices         the models are valid to L = 10 µm
on-chip channel controller             replaces the outside control of the mux, and tells by
                                       ready when a reading is valid
one rhigh Rf with a Cf band edge       replaces the resistor array and the outside filter
class-AB TIA output                    drives 50 pF and 1 MΩ, so an outside acquisition input can
                                       read the cluster
gain-stage sinks degenerated by rhigh  triode MOS degeneration gave 3.5 pArms of flicker noise
                                       at the input
VDDD detector on the level shifters    the kit level shifter drew about 170 µA with VDDD absent
                                       and left its control half on
=====================================  ==========================================================
