* startup bench: the constant-gm bias alone with its loads, from a supply ramp

.include ../ip/bias.spice

.param tramp=10u
.param t0=100n

* ---- SUPPLY RAMP
* ramp from t0, 10 ohm source
VSUP  vsup 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
RSUP  vsup vdd 10
* ramp end for .control
VTE   te 0 {t0+tramp}

* ---- BIAS AND LOADS
* diode loads through ammeters
XB    vdd 0 iota ipre bias
VAO   iota dota 0
XDO   dota dota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAP   ipre dpre 0
XDP   dpre dpre 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 1n {t0+tramp+22u} 0 10n

.control
set num_threads=1
run
* iref_pct: IBOTA at 2 us against 20 us
let tend = v(te)[0]
let ta = tend + 2u
let tb = tend + 20u
meas tran i2 find i(vao) at=$&ta
meas tran i20 find i(vao) at=$&tb
meas tran ip20 find i(vap) at=$&tb
* A bias that never started reads about 100 % too (0 against 0), so under 1 uA settled fails.
if ( i20 < 1u )
  echo "ERROR: bias current below 1 uA at ramp end + 20 us: the bias did not start"
  quit 1
end
let iref_pct = 100*i2/i20
let ibota_ua = i20*1e6
let ibpre_ua = ip20*1e6
echo "iref_pct = $&iref_pct"
echo "ibota_ua = $&ibota_ua"
echo "ibpre_ua = $&ibpre_ua"
* settled supply current, outputs included
meas tran isup find i(vsup) at=$&tb
let ibias_total_ua = -isup*1e6
echo "ibias_total_ua = $&ibias_total_ua"
.endc
.end
