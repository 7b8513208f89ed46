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

All figures below come from one run of `signoff run signoff/maepix.toml` on
2026-12-22, on the schematic with estimated wire loads (the core is not drawn
yet), at the corners tt, slow_cold and fast_hot. Rows not met or not measured
are listed in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, scan error (% of 10 nA) | ≤ 2 | 0.017 | | | met |
| function, scan error (% of 10 nA) | ≤ 2 | 0.017 | not measured | not measured | open |
| power (µW per channel) | ≤ 40 | 24.1 | | | met |
| noise (pArms, 10 Hz to 10 kHz) | ≤ 20 | 12.4 | 10.6 (wrong operating point) | 16.0 | schematic only |
| noise_typical, stretch (pArms) | ≤ 10 | 12.4 | | | missed |
| bandwidth (kHz) | ≥ 12 | 21.4 | 190 (wrong operating point) | 31.3 | schematic only |
| transimpedance, own row (MΩ) | 45 to 92 | 68.0 | 3.9e-5 | 46.2 | open |
| nonlinearity (% of 10 nA) | ≤ 1 | 0.034 | 0.41 | 0.0055 | met |
| we_deviation (mV) | ≤ 15 | 0.049 | 0.0089 | 0.106 | met |
| we_deviation_vwe_range, own row (mV) | ≤ 15 | not measured | 0.047 | not measured | open |
| crosstalk, stretch (dB at 10 kHz) | ≤ −45 | −90.1 | −84.3 | −96.1 | met on schematic |
| stability_pixel (% overshoot) | ≤ 20 | 0.10 | 0.0013 | 0.028 | met |
| stability_shared (% overshoot) | ≤ 20 | 1.3 | 1.4 | 3.0 | met |
| stability_gain (% overshoot) | ≤ 20 | 0.19 | 0.53 | 0.0053 | met |
| stability_tia (% overshoot) | ≤ 20 | 0.00003 | 0.00006 | 0.00016 | met |
| stability_park (% overshoot) | ≤ 20 | 2.9 | 2.8 | 2.9 | met |
| selftest (% error) | ≤ 5 | 0.33 (clean-clone CI run, same day) | not measured | not measured | open |
| gain_sigma, offset (30 samples at tt) | 2 %, ±2 nA | not measured | | | open |
| startup_current, startup_time, startup_hold | | not measured | not measured | not measured | open |
| model, logic and flow rows | | not built | | | open |

The chain at slow_cold converged only through ngspice's transient fallback to
a wrong operating point, so its noise and bandwidth figures there are not the
circuit's. The own row transimpedance catches it and stays open.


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
