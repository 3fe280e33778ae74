* wires: estimated loads of the stage wiring that is not drawn yet, parasitics to VSS

* ---- TRIM BRIDGE NODES
* node y's wiring to its 34 units (bridge, 31 code units, dummy, half step) and 105 small shunt
* caps: an estimate made for an earlier floor plan of 42 units, not redone for this one
* (ip/trim.spice gives what each further 10 fF costs the step)
cw_ym   xtrimm.y   VSS 6.5f
cw_yp   xtrimp.y   VSS 6.5f

* ---- ANALOG NETS
* 0.2 fF per um, at least 5 fF a net
cw_xm   XM    VSS 10f  $ OTA input, 50 um
cw_xp   XP    VSS 10f
cw_resp RESP  VSS 30f  $ residue, 150 um
cw_resn RESN  VSS 30f
cw_sinp SINP  VSS 20f  $ sampled input, 100 um
cw_sinn SINN  VSS 20f
cw_ibo  IBOTA VSS 20f  $ bias to OTA, 100 um
cw_ibp  IBPRE VSS 20f  $ bias to preamp, 100 um
cw_th3  TH3   VSS 12f  $ ladder to both comparators, 60 um
cw_th5  TH5   VSS 12f
cw_pvop PVOP  VSS 8f   $ preamp to upper comparator, 40 um
cw_pvon PVON  VSS 8f
cw_vcm  VCM   VSS 60f  $ common-mode distribution, 300 um
cw_refp REFP  VSS 60f  $ reference distribution, 300 um
cw_refn REFN  VSS 60f

* ---- PHASES AND STROBES
* clkgen to every block, 200 um
cw_p1e  P1E  VSS 40f
cw_p1eb P1EB VSS 40f
cw_p1   P1   VSS 40f
cw_p1b  P1B  VSS 40f
cw_p2e  P2E  VSS 40f
cw_p2eb P2EB VSS 40f
cw_p2   P2   VSS 40f
cw_p2b  P2B  VSS 40f
cw_stbs STBS VSS 16f   $ 80 um
cw_stbc STBC VSS 16f

* ---- DECISIONS AND SELECTS
* declogic to sampnet and trims, 150 um
cw_cmp  CMP VSS 8f
cw_dl   DL  VSS 8f
cw_smp  SMP VSS 30f
cw_smz  SMZ VSS 30f
cw_smn  SMN VSS 30f
cw_spp  SPP VSS 30f
cw_spz  SPZ VSS 30f
cw_spn  SPN VSS 30f

* ---- CONTROLS
* from the calibration logic, 50 um each
cw_t4   T4   VSS 10f
cw_t3   T3   VSS 10f
cw_t2   T2   VSS 10f
cw_t1   T1   VSS 10f
cw_t0   T0   VSS 10f
cw_hs   HS   VSS 10f
cw_fen  FEN  VSS 10f
cw_fup  FUP  VSS 10f
cw_fz   FZ   VSS 10f
cw_ms   MS   VSS 10f
cw_mr   MR   VSS 10f
cw_pen  PEN  VSS 10f
cw_paz  PAZ  VSS 10f
cw_csel CSEL VSS 10f
cw_cslb CSELB VSS 10f
cw_pre  PRE  VSS 10f
