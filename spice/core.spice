* ---------------------------------------------------------------------------
* core.spice  four pixels on one shared OTA half
* ---------------------------------------------------------------------------

.subckt core vdd vss vwe we0 we1 we2 we3 o1_0 o1_1 o1_2 o1_3 ib_g0 ib_g1 ib_g2 ib_g3 ib_tia ib_vref

* shared half, vc loop and bias
xshared vdd vss vwe vc vlp vlpc vsn vcn ib_g0 ib_g1 ib_g2 ib_g3 ib_tia ib_vref ota_shared

* pixels
xpix0 vdd vss we0 o1_0 vc vlp vlpc vsn vcn pixel
xpix1 vdd vss we1 o1_1 vc vlp vlpc vsn vcn pixel
xpix2 vdd vss we2 o1_2 vc vlp vlpc vsn vcn pixel
xpix3 vdd vss we3 o1_3 vc vlp vlpc vsn vcn pixel

.ends core
