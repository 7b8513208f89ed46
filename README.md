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

RESULTS_TABLE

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
