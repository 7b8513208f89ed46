* mismatch.sp  DC transimpedance and input offset of every channel

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and selectable controls
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

von_h0 on_h0 0 {vdd}
von_h1 on_h1 0 0
von_h2 on_h2 0 0
von_h3 on_h3 0 0
von_l0 on_l0 0 0
von_l1 on_l1 0 {vdd}
von_l2 on_l2 0 {vdd}
von_l3 on_l3 0 {vdd}

xdut vdd 0 vwe we0 we1 we2 we3 0 out
+ on_h0 on_h1 on_h2 on_h3 on_l0 on_l1 on_l2 on_l3
+ 0 0 0 0 vdd vdd vdd vdd readout

* ---------------------------------------------------------------------------
* Electrodes, inputs and load
* ---------------------------------------------------------------------------
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 0
i_in1 0 we1 0
i_in2 0 we2 0
i_in3 0 we3 0
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Each channel in turn on the TIA: the transimpedance from +/-5 nA and the
* offset from the reading at zero input against VMID.
.control
op
let supply = v(vdd)
set supply_v = "$&supply"
destroy all
foreach channel 0 1 2 3
  foreach k 0 1 2 3
    alter von_h$k dc = 0
    alter von_l$k dc = $supply_v
  end
  alter von_h$channel dc = $supply_v
  alter von_l$channel dc = 0
  dc i_in$channel -5n 5n 5n
  let rt = (v(out)[0] - v(out)[2]) / 10n
  let rt_mohm = rt / 1e6
  let offset_na = (v(xdut.vmid)[1] - v(out)[1]) / rt * 1e9
  echo "transimpedance_mohm = $&rt_mohm"
  echo "offset_na = $&offset_na"
  destroy all
end
.endc
.end
