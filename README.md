# maepix

maepix is a four-channel current readout cluster for a lab-on-CMOS
electrochemical biosensor array, in IHP SG13G2 with the 3.3 V sg13_hv MOS.
Each channel holds its working electrode (WE) at VWE and reads nanopore,
ion-channel and patch-clamp currents of ±10 nA full scale, through a
two-stage current conveyor whose OTA is split into one shared segment and a
segment in each pixel. A 4:1 transmission-gate mux parks the idle channels at
mid-supply and feeds one resistive-feedback TIA. A controller in kit standard
cells sequences the mux and tells when a reading is valid.

```
 vwe ────────┬───────────────────────┬──────────────────┐
             │                       │ (hold ref)       │
 we[k] ──┬─[pixel k : A=10]─o1[k]─[gain k : B=10]─o2[k]─┤ mux 4:1 ── sum ─[tia: Rf, Cf]── out
         │        │ vc, bias                      vpark ┤                │
  [injector k]   [ota_shared : half, rhigh bias, start-up]          vmid ┘
         │                                    [vref: vdd/2 divider, park buffer]
 ramp ───┘
 clk rst_n en st sel[1:0] ─[chsel]─ on[3:0] inj[3:0] ─[LevelUp, inv33]─ 3.3 V switch controls
```

## Results

The figures below come from one run of `signoff run signoff/maepix.toml` on
2026-12-23 in the work tree of this revision, on the schematic with
estimated wire loads, at the corners tt, slow_cold and fast_hot. The core
layout figures come from `signoff run signoff/core.toml` of the same day,
on the extracted core. Rows not met or not measured are listed with their
reasons in `signoff/pending`. "fallback" marks a run whose operating point
came from ngspice's transient fallback, whose figure is not the circuit's.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, scan error (% of 10 nA) | ≤ 2 | 0.022 | | | met |
| function, scan error (% of 10 nA) | ≤ 2 | 0.022 | 0.33 | 0.0049 | met |
| power (µW per channel, VDD and VDDD buffers) | ≤ 40 | 23.95 | | | met |
| selftest (% error) | ≤ 5 | 0.014 | 0.085 | 0.0074 | met |
| startup_current (µA) | ≥ 5 | 28.0 | 19.2 | 47.7 | met |
| startup_time (µs) | ≤ 500 | 102.6 | 123.1 | 5377 | open at fast_hot |
| startup_hold (mV) | ≤ 15 | 0.049 | 0.0078 | 0.105 | met |
| startup_first_reading, own row (%) | ≤ 2 | 0.010 | 0.031 | 0.0048 | met |
| noise (pArms, 10 Hz to 10 kHz) | ≤ 20 | 12.42 | 10.56 | fallback | open |
| noise_typical, stretch (pArms) | ≤ 10 | 12.42 | | | missed |
| bandwidth (kHz) | ≥ 12 | 21.43 | 15.64 | fallback | open |
| transimpedance, own row (MΩ) | 45 to 92 | 68.01 | 90.41 | fallback | open |
| nonlinearity (% of 10 nA) | ≤ 1 | 0.034 | stopped | fallback | open |
| we_deviation (mV) | ≤ 15 | 0.049 | stopped | fallback | open |
| we_deviation_vwe_range, own row (mV) | ≤ 15 | stopped | 0.047 | stopped | open |
| gain_sigma, offset (30 samples at tt) | 2 %, ±2 nA | 8 of 30 samples | | | open |
| crosstalk, stretch (dB at 10 kHz) | ≤ −45 | −90.1 | fallback | fallback | open |
| stability, five loops (% overshoot, worst) | ≤ 20 | 2.92 | 2.85 | 3.04 | met, with a fallback point noted |
| core: DRC, LVS, area (µm²), WE hold (mV) | 0, match, ≤ 80,000, ≤ 15 | clean, match, 72,868, 0.05 | | | met on the extracted core |
| model, logic and flow rows | | not built | | | open |

The scan, self-test and start-up benches run chsel's gate-level netlist in
Icarus inside ngspice's d_cosim and ramp both supplies from 0 V inside the
transient, so none of them depends on a DC operating point. The readout
benches still take one, and with the start-up branch that makes the
operating point unique the readout at fast_hot and the mismatch samples
fall back to the transient point. That is the main open item.

![Core layout](doc/plots/core_layout.png)

## Pins

The cluster top (`spice/cluster.spice`) has the pins below.

| Pin | Domain | Direction | Function |
|---|---|---|---|
| vdd | 3.0 to 3.6 V | supply | analog supply |
| vddd | 1.08 to 1.32 V | supply | controller supply |
| vss | 0 V | supply | ground |
| vwe | 1.1 to 1.4 V | input | electrode potential |
| we[3:0] | vdd | inout | working electrodes, 10 pF each |
| ramp | vdd | input | self-test ramp, 1.05 V/ms for 105 pA |
| clk | vddd | input | up to 1 MHz |
| rst_n | vddd | input | asynchronous assert, synchronous release |
| en | vddd | input | connects the selected channel |
| st | vddd | input | self-test pulse on the selected channel |
| sel[1:0] | vddd | input | channel select |
| out | vdd | output | VMID − RT·Iin, drives 50 pF and 1 MΩ |
| ready | vddd | output | reading valid, falls within gate delays of a change of en or sel |

## Use

The project needs the sign-off tool `signoff`, installed on the machine, whose
last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and runs the scan bench at tt, with its plot in `doc/plots/scan_tt.png` |
| `make check` | builds everything from source, runs `signoff run` on every configuration in `signoff/`, runs the tests (`python3 -m pytest -q tests`) and prints `signoff/pending` |

`.ci/run` installs what the build uses and runs `make check`. The Python
packages are in `requirements.txt`.

## Documents

The datasheet is `doc/datasheet.rst`. The findings of the design review are
in `doc/design_review.rst`, and each design failure met so far, with its
cause and fix, is in `doc/design_notes.rst`.
