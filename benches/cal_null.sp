micresidue cal null bench: the calibration's comparison and the reference-term figure at mid code
.include ../ip/stage.spice
.include fixture.spice

.param tper=200n

vsup vdds 0 {vdd}
rsup vdds VDD 0.5
xsrc vcm refp refn clk benchsrc

* CONVERSIONS
* From 1 us: three calibration pairs driven as calctl drives them (A: shorted input, D = -1,
* autozero; B: reference input, D = +1, comparator on the preamp), the third with the half step,
* then the cal bench's four measurement conversions at +-Vref/4. Input modes change 0.5 ns after
* CLK rises, as does the autozero level (A's phi1 and phi2), forcing and the other preamp controls
* 0.3 ns after CLK falls.
vinp inps 0 pwl(0 {vcm+0.0000}
+ 2.20000u {vcm+0.0000} 2.20100u {vcm+0.0750}
+ 2.60000u {vcm+0.0750} 2.60100u {vcm-0.0750})
vinn inns 0 pwl(0 {vcm-0.0000}
+ 2.20000u {vcm-0.0000} 2.20100u {vcm-0.0750}
+ 2.60000u {vcm-0.0750} 2.60100u {vcm+0.0750})
vms mss 0 pwl(0 0
+ 1.00050u 0 1.00070u {vdd}
+ 1.20050u {vdd} 1.20070u 0
+ 1.40050u 0 1.40070u {vdd}
+ 1.60050u {vdd} 1.60070u 0
+ 1.80050u 0 1.80070u {vdd}
+ 2.00050u {vdd} 2.00070u 0)
vmr mrs 0 pwl(0 0
+ 1.20050u 0 1.20070u {vdd}
+ 1.40050u {vdd} 1.40070u 0
+ 1.60050u 0 1.60070u {vdd}
+ 1.80050u {vdd} 1.80070u 0
+ 2.00050u 0 2.00070u {vdd}
+ 2.20050u {vdd} 2.20070u 0)
vfen fens 0 pwl(0 0
+ 1.10030u 0 1.10050u {vdd}
+ 2.30030u {vdd} 2.30050u 0
+ 2.50030u 0 2.50050u {vdd}
+ 2.70030u {vdd} 2.70050u 0
+ 2.90030u 0 2.90050u {vdd})
vfup fups 0 pwl(0 0
+ 1.30030u 0 1.30050u {vdd}
+ 1.50030u {vdd} 1.50050u 0
+ 1.70030u 0 1.70050u {vdd}
+ 1.90030u {vdd} 1.90050u 0
+ 2.10030u 0 2.10050u {vdd}
+ 2.30030u {vdd} 2.30050u 0
+ 2.50030u 0 2.50050u {vdd}
+ 2.70030u {vdd} 2.70050u 0)
vfz fzs 0 pwl(0 0
+ 2.30030u 0 2.30050u {vdd}
+ 2.50030u {vdd} 2.50050u 0
+ 2.70030u 0 2.70050u {vdd}
+ 2.90030u {vdd} 2.90050u 0)
vpaz pazs 0 pwl(0 0
+ 1.00050u 0 1.00070u {vdd}
+ 1.20050u {vdd} 1.20070u 0
+ 1.40050u 0 1.40070u {vdd}
+ 1.60050u {vdd} 1.60070u 0
+ 1.80050u 0 1.80070u {vdd}
+ 2.00050u {vdd} 2.00070u 0)
vcsel csels 0 pwl(0 0
+ 1.30030u 0 1.30050u {vdd}
+ 1.50030u {vdd} 1.50050u 0
+ 1.70030u 0 1.70050u {vdd}
+ 1.90030u {vdd} 1.90050u 0
+ 2.10030u 0 2.10050u {vdd}
+ 2.30030u {vdd} 2.30050u 0)
vhs hss 0 pwl(0 0
+ 1.90030u 0 1.90050u {vdd}
+ 2.30030u {vdd} 2.30050u 0)
vpen pens 0 pwl(0 0
+ 0.70030u 0 0.70050u {vdd}
+ 2.30030u {vdd} 2.30050u 0)
rinp inps inp 100
rinn inns inn 100
xbfen  VDD 0 fens fen dbuf
xbfup  VDD 0 fups fup dbuf
xbfz   VDD 0 fzs fz dbuf
xbms   VDD 0 mss ms dbuf
xbmr   VDD 0 mrs mr dbuf
xbpaz  VDD 0 pazs paz dbuf
xbcsel VDD 0 csels csel cselb dbuf2
xbhs   VDD 0 hss hs dbuf
xbpen  VDD 0 pens pen dbuf
vpre pres 0 pwl(0 {vdd} 300n {vdd} 301n 0)
xbpre  VDD 0 pres pre dbuf

* STAGE AT MID CODE AND ITS LOAD
xst VDD 0 inp inn refp refn vcm clk resp resn p2e dp dn cmp
+ VDD 0 0 0 0 hs
+ fen fup fz
+ ms mr
+ pen paz csel cselb pre stage
xnext VDD 0 resp resn vcm p2e nextstage

.save v(clk) v(xst.p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(resp) v(resn) v(vcm) v(dp) v(dn) v(xst.pvop) v(xst.pvon)

.control
set num_threads=1
option klu
tran 1n 3.005u 0 1n
set wr_singlescale
set wr_vecnames
wrdata cal_null.dat v(clk) v(xst.p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(resp) v(resn) v(vcm) v(dp) v(dn) v(xst.pvop) v(xst.pvon)
.endc
.end
