micresidue trim range bench: the reference term at trim codes 16, 31 and 0, whole stage
.include ../ip/stage.spice
.include fixture.spice

* benches/trim_range.sh puts the stage from the sign-off netlist before this deck (with the core
* extracted in signoff/stage_drawn.toml) and runs it; measure.py trim_range reads trim_range.dat.
* After one idle conversion, three conversions at each code, with the input mux and the forced
* decision driven as calctl drives them (input mode 0.5 ns after CLK rises, forcing and code 0.3 ns
* after CLK falls, so a new code takes effect in the phi2 of the first conversion of its group):
*   sm: input shorted (MS), D = -1: R = +K Vref     sp: input shorted, D = +1: R = -K Vref
*   rp: input on the reference (MR), D = +1: R = G Vref - K Vref
* so 2K/G - 1 = (R_sm - R_sp) / (R_rp - R_sp) - 1 at each code, and the trim's range is that figure
* at codes 31 and 0 against code 16. Calibration idle: preamp off, HS low.
.param tper=200n

vsup vdds 0 {vdd}
rsup vdds VDD 0.5
xsrc vcm refp refn clk benchsrc

* CONVERSIONS
* 1 to 3 (sampled 0.2 to 0.8 us): code 16; 4 to 6: code 31; 7 to 9: code 0; each sm, sp, rp
vinp inps 0 {vcm}
vinn inns 0 {vcm}
vms mss 0 pwl(0 0
+ 0.20050u 0 0.20070u {vdd}
+ 0.60050u {vdd} 0.60070u 0
+ 0.80050u 0 0.80070u {vdd}
+ 1.20050u {vdd} 1.20070u 0
+ 1.40050u 0 1.40070u {vdd}
+ 1.80050u {vdd} 1.80070u 0)
vmr mrs 0 pwl(0 0
+ 0.60050u 0 0.60070u {vdd}
+ 0.80050u {vdd} 0.80070u 0
+ 1.20050u 0 1.20070u {vdd}
+ 1.40050u {vdd} 1.40070u 0
+ 1.80050u 0 1.80070u {vdd})
vfen fens 0 pwl(0 0
+ 0.30030u 0 0.30050u {vdd})
vfup fups 0 pwl(0 0
+ 0.50030u 0 0.50050u {vdd}
+ 0.90030u {vdd} 0.90050u 0
+ 1.10030u 0 1.10050u {vdd}
+ 1.50030u {vdd} 1.50050u 0
+ 1.70030u 0 1.70050u {vdd})
* code 16 (T4 high) from the start, 31 from 0.9 us, 0 from 1.5 us
vt4 t4s 0 pwl(0 {vdd}
+ 1.50030u {vdd} 1.50050u 0)
vt30 t30s 0 pwl(0 0
+ 0.90030u 0 0.90050u {vdd}
+ 1.50030u {vdd} 1.50050u 0)
rinp inps inp 100
rinn inns inn 100
xbfen VDD 0 fens fen dbuf
xbfup VDD 0 fups fup dbuf
xbms  VDD 0 mss ms dbuf
xbmr  VDD 0 mrs mr dbuf
xbt4  VDD 0 t4s t4 dbuf
xbt3  VDD 0 t30s t3 dbuf
xbt2  VDD 0 t30s t2 dbuf
xbt1  VDD 0 t30s t1 dbuf
xbt0  VDD 0 t30s t0 dbuf

* CMFB preset, first 50 ns
vpre pres 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xbpre VDD 0 pres pre dbuf

* STAGE AND NEXT STAGE
xst VDD 0 inp inn refp refn vcm clk resp resn p2e dp dn cmp
+ t4 t3 t2 t1 t0 0
+ fen fup 0
+ ms mr
+ 0 0 0 VDD pre stage
xnext VDD 0 resp resn vcm p2e nextstage

.save v(clk) v(xst.p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(resp) v(resn) v(vcm) v(dp) v(dn)

.control
set num_threads=1
option klu
* as in the gain bench: charges below 0.1 pC take 1e-13 C as their tolerance
option chgtol=1e-13
tran 0.1n 2.005u 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata trim_range.dat v(clk) v(xst.p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(resp) v(resn) v(vcm) v(dp) v(dn)
.endc
.end
