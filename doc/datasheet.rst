==================
maepix Datasheet
==================

1. Description
==============

maepix is a four-channel current readout cluster for a lab-on-CMOS
electrochemical biosensor array in IHP SG13G2, built with the 3.3 V sg13_hv
MOS, rhigh resistors and cap_cmim capacitors. Each channel holds its working
electrode at VWE and converts ±10 nA into a voltage at the shared output,
through a pixel current conveyor (A = 10), a gain stage (B = 10), a 4:1
transmission-gate mux and a resistive-feedback TIA (Rf = 680 kΩ), so the
transimpedance is RT = A·B·Rf = 68 MΩ at tt. The OTA that holds the
electrodes is split into one shared segment and a segment in each pixel, as
in the published 0.5 µm design that maepix follows (the pixel-level current
readout with its group-cluster architecture, IEEE Transactions on Biomedical
Circuits and Systems, vol. 12, no. 1, 2018).

2. Operating conditions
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
Load at out                       up to 50 pF in parallel with 1 MΩ
clk                               up to 1 MHz
VWE command step                  no faster than 100 mV in 100 µs
================================  ===================================

The supplies must come up in the order VDDD, then VDD, and rst_n must be
held low until at least 500 µs (the start-up time) after VDD is within its
range, because ready counts clocks from the release of rst_n and knows
nothing of the analog supply. The switch controls are defined once VDDD is up
and rst_n has been released. With VDD up before VDDD, a detector on the VDD
side (lu_guard) holds every channel parked and every injector off and cuts
the supply of the level shifters until VDDD passes about 0.65 V, so the
cluster then draws its normal idle current.

3. Operation
============

The channel controller (chsel) connects the channel that sel selects while en
is high. A change of en or sel drops every mux line for at least two clocks
before the new channel connects, and ready rises 64 clocks after the
connection. ready is gated by a comparison of the en and sel pins with the
connected channel, so it falls within gate delays of any change of those
pins, with or without a clock. A reading is valid only while ready is high.
Each channel's baseline is its own reading at zero input through the mux,
which the system subtracts. With st high, the injector of the connected
channel drives C·dV/dt into its electrode from the ramp pin; 1.05 V/ms on
the 100 fF injector gives 105 pA.

4. Results
==========

The table below gives the figures of the run named in the README (the CI
run of commit 708a93f on 2026-12-23, started 13:19 UTC, with the core
simulated as its extraction and the other blocks as schematics with
estimated wire loads). The plots below come from the first cut's `signoff
sim signoff/maepix.toml chain --corner tt` and scan run of 2026-12-22, on
the schematic before the offset resize of the design notes (section 3.5),
so they show the shape of the curves and not these figures.

==========================================  ==========  ==========  ==========
Figure                                      tt          slow_cold   fast_hot
==========================================  ==========  ==========  ==========
Transimpedance, channel 0 (MΩ)              68.01       90.41       46.16
-3 dB bandwidth (kHz)                       19.06       14.41       26.38
Input noise, 10 Hz to 10 kHz (pArms)        9.75        8.49        12.08
Nonlinearity over ±10 nA (% of 10 nA)       0.028       0.18        0.0034
Largest |WE - VWE| over ±10 nA (mV)         0.054       0.0086      0.114
Largest |WE - VWE|, VWE 1.1 and 1.4 V (mV)  0.070       0.048       0.129
Mf2 current at -10 nA (nA)                  195.1       96.6        417.4
Adjacent crosstalk at 10 kHz (dB)           -104.5      -92.3       -98.1
Scan error through the mux (% of 10 nA)     0.028       0.41        0.0041
Self-test error (%)                         0.016       0.052       0.026
Start-up supply current (µA)                31.2        21.1        53.9
Start-up settling (µs)                      223.6       268.3       191.8
First reading after power-up (% of 10 nA)   0.0011      0.093       0.0036
Power per channel (µW)                      26.63
==========================================  ==========  ==========  ==========

Under mismatch at tt (30 fixed-seed samples, all of which gave figures), the
transimpedance is 67.49 MΩ with a spread of 0.43 % (sigma/mean), the input
offset has a mean of 0.061 nA and a sigma of 0.340 nA (mean ∓ 3 sigma from
-0.96 to 1.08 nA), and Mf2's current at -10 nA is 194.1 nA with a sigma of
43.1 nA, so it keeps 64.9 nA at mean - 3 sigma.

The power figure covers VDD and the output buffers and level shifters on
VDDD. chsel itself runs in Icarus in these runs, so its own power is not
included.

.. image:: plots/chain_ac_tt.png

.. image:: plots/chain_noise_tt.png

The scan plot is segment 1 of the scan bench at tt in the same run: channel 0
at -10 nA is connected first, sel then moves to channel 1 at +10 nA, and ready
rises 72 clocks later. The shaded windows are the readings.

.. image:: plots/scan_tt.png

The core layout (four pixels and the shared segment, 238.8 × 305.2 µm) is
drawn by layout/core.tcl, DRC clean and LVS matched, from
`signoff run signoff/core.toml` of 2026-12-23.

.. image:: plots/core_layout.png

The input noise is dominated below 1 kHz by the flicker noise of the input
sources of the pixel, and it meets the 10 pArms stretch goal at tt. Every
open figure is listed with its reason in ``signoff/pending``.

5. Changes from the published 0.5 µm design
===========================================

The table below lists each change and its reason.

=====================================  ==========================================================
Change                                 Reason
=====================================  ==========================================================
SG13G2 with 3.3 V sg13_hv MOS          process of this IP
Ib1 from 10 nA to 80 nA                10 pF at WE needs gm_f/Cin above the band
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
