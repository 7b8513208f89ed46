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
 clk rst_n en st sel[1:0] ─[chsel]─ on[3:0] inj[3:0] ─[LevelUp, inv33, lu_guard]─ 3.3 V switch controls
```

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, which
runs `signoff run` on every configuration) of commit 492249c on 2026-12-24,
started 04:19 UTC, at the corners tt, slow_cold and fast_hot. Both
configurations gave SIGNOFF PASS, and the run took 25.1 minutes on 8 cores.
The core (four pixels and ota_shared) is simulated as its Magic extraction
from layout/core.tcl; gain_stage, mux, tia, vref, injector, lu_guard and inv33 are
schematics with estimated wire loads. The core layout figures come from
`signoff run signoff/core.toml` in the same run. The datasheet
(`doc/datasheet.rst`) gives the same run with its curves. Rows not met are
listed with their reasons in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, scan error (% of 10 nA) | ≤ 2 | 0.028 | | | met |
| function, scan error (% of 10 nA) | ≤ 2 | 0.028 | 0.41 | 0.0036 | met |
| power (µW per channel, VDD and VDDD buffers) | ≤ 40 | 26.61 | | | met |
| selftest (% error, ramp set for 105 pA at each corner) | ≤ 5 | 0.0066 | 0.050 | 0.0075 | met |
| startup_current (µA) | ≥ 5 | 31.2 | 21.1 | 53.9 | met |
| startup_time (µs) | ≤ 500 | 223.8 | 271.1 | 192.7 | met |
| startup_hold (mV) | ≤ 15 | 0.052 | 0.0072 | 0.113 | met |
| startup_first_reading, own row (%) | ≤ 2 | 0.0016 | 0.100 | 0.0033 | met |
| noise (pArms, 10 Hz to 10 kHz) | ≤ 20 | 9.75 | 8.49 | 12.08 | met |
| noise_typical, stretch (pArms) | ≤ 10 | 9.75 | | | met |
| bandwidth (kHz) | ≥ 12 | 19.05 | 14.41 | 26.38 | met |
| transimpedance, own row (MΩ) | 45 to 92 | 68.01 | 90.41 | 46.16 | met |
| nonlinearity (% of 10 nA) | ≤ 1 | 0.028 | 0.18 | 0.0034 | met |
| we_deviation (mV) | ≤ 15 | 0.054 | 0.0086 | 0.114 | met |
| we_deviation_vwe_range, own row (mV) | ≤ 15 | 0.070 | 0.048 | 0.129 | met |
| class_a_margin, own row (nA) | ≥ 20 | 195.1 | 96.6 | 417.4 | met |
| gain_sigma (σ/mean, 30 samples at tt) | ≤ 0.02 | 0.0066 | | | met |
| offset (nA, mean ∓ 3σ, 30 samples at tt) | ±2 | −1.17 to 1.22 | | | met |
| class_a_margin_mismatch, own row (nA, mean − 3σ) | ≥ 20 | 86.3 | | | met |
| crosstalk, stretch (dB at 10 kHz) | ≤ −45 | −104.9 | −92.1 | −98.2 | met |
| stability, five loops (% overshoot, worst) | ≤ 20 | 4.53 | 3.13 | 6.56 | met |
| model_noise, model against .noise (%) | ≤ 15 | 0.42 | 0.69 | 0.24 | met (model) |
| model_gigaseal, 1.4 GΩ recovered (% error) | ≤ 5 | 0.40 | 0.31 | 0.58 | met (model) |
| model_membrane, 139.4 MΩ recovered (% error) | ≤ 5 | 0.022 | 0.016 | 0.034 | met (model) |
| logic_bench, failures against the reference model | 0 | 0 | | | met (RTL and gate netlist) |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met (RTL and gate netlist) |
| flow_violations (count) | 0 | 0 | | | met (stock OpenROAD flow) |
| flow_slack_slow, flow_slack_fast (ns, 5 % derate) | ≥ 0 | 0.314 slow, 0.101 fast | | | met |
| core: DRC, LVS, area (µm²), WE hold (mV) | 0, match, ≤ 80,000, ≤ 15 | clean, match, 72,580, 0.114 worst | | | met on the extracted core |
| faults: startup_cut, tia_cf_long, ready_ungated, layout fault | caught | caught | | | met |

Every bench runs from a true operating point. The scan, self-test and
start-up benches run chsel's gate-level netlist in Icarus inside ngspice's
d_cosim, with the clock pin driven by a pattern generator through 1 kΩ.
The start-up decks ramp both supplies from 0 V inside the transient. The
scan and self-test decks, and the readout benches (chain, dc, dc_range,
mismatch, stability, crosstalk, model), first power the circuit up from 0 V
and then converge their DC point by Newton from that state
(`maepix/simulate.py`), and any run whose point came from ngspice's
transient fallback fails. The benches simulate the drawn core as its
extraction, with each set of parallel unit transistors (same model, size
and four nets) merged into one device of multiplicity m, which is the same
circuit at a third of the device evaluations (design notes, section 3.15). The corner crossings (`make crossings`) are
recorded in the design notes, section 3.4.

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
| ramp | vdd | input | self-test ramp, 1.05 V/ms for 105 pA at typical capacitance |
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
| `make check` | builds everything from source, runs `signoff run` on every configuration in `signoff/`, runs the tests (`python3 -m pytest -q tests`) and prints `signoff/pending` |
| `make sim` | builds the netlists and runs the scan bench at tt, with its plot in `doc/plots/scan.png` |
| `make plots RUN=build/signoff/maepix LABEL="..."` | draws the datasheet's curves from a sign-off run into `doc/plots/` |
| `make dynamics` | full-scale step response and distortion at three corners, outside CI, into `build/signoff/dynamics` |
| `make model-records` | the model's long records (every command step, other cells, a long noise record) from the model bench's parameters, outside CI, into `build/model` |
| `make flow` | chsel through the stock OpenROAD flow into `build/flow` |
| `make crossings` | runs the benches of `benches/crossings.toml` at the corner crossings, outside CI, into `build/signoff/crossings` |

`.ci/run` installs what the build uses and runs `make check`. The Python
packages are in `requirements.txt`.

## Documents

The datasheet is `doc/datasheet.rst`. The findings of the design review are
in `doc/design_review.rst`, and each design failure met so far, with its
cause and fix, is in `doc/design_notes.rst`.
