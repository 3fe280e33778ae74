* core_wires: estimated wire loads on the core's inner nets, included inside .subckt core
* (ip/core.spice) and by the benches that build the core's blocks themselves. They leave with the
* core's extraction. Rule and plate-b value as in ip/wires.spice.
cw_a1   xsamp.a1   VSS 6f   $ plate-a route to its switches and the OTA input, 30 um
cw_a3   xsamp.a3   VSS 6f
cw_a11  xsamp.a11  VSS 6f
cw_a33  xsamp.a33  VSS 6f
cw_b1   xsamp.b1   VSS 5.8f $ MIM bottom plate to substrate
cw_b3   xsamp.b3   VSS 5.8f
cw_b11  xsamp.b11  VSS 5.8f
cw_b33  xsamp.b33  VSS 5.8f
cw_vcmf VCMFB VSS 6f   $ CMFB to OTA, 30 um
cw_vbcm VBCM  VSS 6f
* bootstrap of each main/counterpart pair to its two switches, 60 um
cw_bst1 xsamp.t1   VSS 12f
cw_bst3 xsamp.t3   VSS 12f
cw_bsq1 xsamp.q1   VSS 12f
cw_bsq3 xsamp.q3   VSS 12f
