* core_wires: estimated wire loads on the core's inner nets, seen from the level that holds xcore

* ---- PLATES
cw_a1   xcore.xsamp.a1   VSS 6f   $ plate a, 30 um
cw_a3   xcore.xsamp.a3   VSS 6f
cw_a11  xcore.xsamp.a11  VSS 6f
cw_a33  xcore.xsamp.a33  VSS 6f
* The MIM model has no bottom-plate parasitic, so it is carried here: metal 3 over the field,
* 12.4 aF/um^2 x 256 um^2 + 41 aF/um x 64 um = 5.8 fF.
cw_b1   xcore.xsamp.b1   VSS 5.8f $ MIM bottom plate to substrate
cw_b3   xcore.xsamp.b3   VSS 5.8f
cw_b11  xcore.xsamp.b11  VSS 5.8f
cw_b33  xcore.xsamp.b33  VSS 5.8f
* Plate to plate beside the MIM, 23.2 fF across each two-unit capacitor: the core's C-only
* extraction (layout/core.tcl, fifth layout) reads 23.19 fF for C1 and C11 and 23.22 fF for C3 and
* C33 of wiring capacitance between the two plates' nets, beside the MIM device. The trim's step is
* set against it.
cw_ab1  xcore.xsamp.a1   xcore.xsamp.b1   23.2f
cw_ab3  xcore.xsamp.a3   xcore.xsamp.b3   23.2f
cw_ab11 xcore.xsamp.a11  xcore.xsamp.b11  23.2f
cw_ab33 xcore.xsamp.a33  xcore.xsamp.b33  23.2f

* ---- CMFB
cw_vcmf xcore.VCMFB VSS 6f   $ CMFB to OTA, 30 um
cw_vbcm xcore.VBCM  VSS 6f

* ---- BOOTSTRAPS
* bootstrap to both switches, 60 um
cw_bst1 xcore.xsamp.t1   VSS 12f
cw_bst3 xcore.xsamp.t3   VSS 12f
cw_bsq1 xcore.xsamp.q1   VSS 12f
cw_bsq3 xcore.xsamp.q3   VSS 12f
