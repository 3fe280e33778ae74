* clkgen bench: the phase generator with its estimated phase-line loads
.include ../ip/clkgen.spice

* ---- SOURCES
* CLK, 200 ps edges
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vcm}
rvcm vcms vcmn 100
vclk clks 0 pulse({vdd} 0 100n 200p 200p 99.8n 200n)
rclk clks clk 50

xdut vdd 0 clk p1e p1eb p1 p1b p2e p2eb p2 p2b stbs stbc clkgen

* ---- LOADS
* estimated gate loads
* LVT gates, channels on VCM
xl1e  vcmn p1e  vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=16  l=0.35 ad=4.64  as=4.64  pd=32.58  ps=32.58
xl1eb vcmn p1eb vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=32  l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58
xl1   vcmn p1   vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=86  l=0.35 ad=24.94 as=24.94 pd=172.58 ps=172.58
xl1b  vcmn p1b  vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=172 l=0.35 ad=49.88 as=49.88 pd=344.58 ps=344.58
xl2   vcmn p2   vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=76  l=0.35 ad=22.04 as=22.04 pd=152.58 ps=152.58
xl2s  0    p2   0    0   sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
xl2b  vcmn p2b  vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=164 l=0.35 ad=47.56 as=47.56 pd=328.58 ps=328.58
xl2bs 0    p2b  0    0   sky130_fd_pr__nfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58
xl2e  vcmn p2e  vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=32  l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58
xl2es 0    p2e  0    0   sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
xl2eb vcmn p2eb vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 ad=23.2  as=23.2  pd=160.58 ps=160.58
* strobes: two StrongARM clock inputs each
xlsn  0    stbs 0    0   sky130_fd_pr__nfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58
xlsp  vdd  stbs vdd  vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
xlcn  0    stbc 0    0   sky130_fd_pr__nfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58
xlcp  vdd  stbc vdd  vdd sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
* wire estimate, 30 fF a line
xw1 p1e 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw2 p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw3 p1 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw4 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw5 p2e 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw6 p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw7 p2 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw8 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw9 stbs 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
xw10 stbc 0 sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73

.control
set num_threads=1
save clk p1e p1eb p1 p1b p2e p2eb p2 p2b stbs stbc vdd
tran 5p 410n 190n 5p
* edges at 50 % of VDD
let vh = v(vdd)[0]/2
* saved from 190 ns: CLK rises at 200 ns and 400 ns (P2 group falls, P1 group rises: index 2 is
* the 400 ns edge) and falls at 300 ns (P1 group falls, P2 group rises: index 1)
let nf = 0
let tck_f = -1
meas tran tck_f when v(clk)=$&vh fall=1
let t1e_f = -1
meas tran t1e_f when v(p1e)=$&vh fall=1
let t1eb_r = -1
meas tran t1eb_r when v(p1eb)=$&vh rise=1
let t1_f = -1
meas tran t1_f when v(p1)=$&vh fall=1
let t1b_r = -1
meas tran t1b_r when v(p1b)=$&vh rise=1
let t2e_r = -1
meas tran t2e_r when v(p2e)=$&vh rise=1
let t2eb_f = -1
meas tran t2eb_f when v(p2eb)=$&vh fall=1
let t2_r = -1
meas tran t2_r when v(p2)=$&vh rise=1
let t2b_f = -1
meas tran t2b_f when v(p2b)=$&vh fall=1
let tss_r = -1
meas tran tss_r when v(stbs)=$&vh rise=1
let t2e_f = -1
meas tran t2e_f when v(p2e)=$&vh fall=2
let t2eb_r = -1
meas tran t2eb_r when v(p2eb)=$&vh rise=2
let t2_f = -1
meas tran t2_f when v(p2)=$&vh fall=2
let t2b_r = -1
meas tran t2b_r when v(p2b)=$&vh rise=2
let t1e_r = -1
meas tran t1e_r when v(p1e)=$&vh rise=2
let t1eb_f = -1
meas tran t1eb_f when v(p1eb)=$&vh fall=2
let t1_r = -1
meas tran t1_r when v(p1)=$&vh rise=2
let t1b_f = -1
meas tran t1b_f when v(p1b)=$&vh fall=2
let tsc_r = -1
meas tran tsc_r when v(stbc)=$&vh rise=2
let tall = vector(19)
let tall[0] = tck_f
let tall[1] = t1e_f
let tall[2] = t1eb_r
let tall[3] = t1_f
let tall[4] = t1b_r
let tall[5] = t2e_r
let tall[6] = t2eb_f
let tall[7] = t2_r
let tall[8] = t2b_f
let tall[9] = tss_r
let tall[10] = t2e_f
let tall[11] = t2eb_r
let tall[12] = t2_f
let tall[13] = t2b_r
let tall[14] = t1e_r
let tall[15] = t1eb_f
let tall[16] = t1_r
let tall[17] = t1b_f
let tall[18] = tsc_r
if vecmin(tall) < 0
  echo "ERROR: a clkgen measure failed (an edge is missing)"
  quit 1
end
* phase gaps and leads
let g = vector(4)
let g[0] = t1e_f
let g[1] = t1eb_r
let g[2] = t1_f
let g[3] = t1b_r
let off1 = vecmax(g)
let g[0] = t2e_r
let g[1] = t2eb_f
let g[2] = t2_r
let g[3] = t2b_f
let on2 = vecmin(g)
let g[0] = t2e_f
let g[1] = t2eb_r
let g[2] = t2_f
let g[3] = t2b_r
let off2 = vecmax(g)
let g[0] = t1e_r
let g[1] = t1eb_f
let g[2] = t1_r
let g[3] = t1b_f
let on1 = vecmin(g)
let nonoverlap12_ns = (on2 - off1)*1e9
let nonoverlap21_ns = (on1 - off2)*1e9
let p1e_lead_ns = (t1_f - t1e_f)*1e9
let p2e_lead_ns = (t2_f - t2e_f)*1e9
let clk_p2_ns = (t2_r - tck_f)*1e9
let stbs_delay_ns = (tss_r - t1e_f)*1e9
let stbc_delay_ns = (tsc_r - t2e_f)*1e9
let skew_p1e_ps = abs(t1eb_r - t1e_f)*1e12
let skew_p2_ps = abs(t2b_f - t2_r)*1e12
echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "p2e_lead_ns = $&p2e_lead_ns"
echo "clk_p2_ns = $&clk_p2_ns"
echo "stbs_delay_ns = $&stbs_delay_ns"
echo "stbc_delay_ns = $&stbc_delay_ns"
echo "skew_p1e_ps = $&skew_p1e_ps"
echo "skew_p2_ps = $&skew_p2_ps"
.endc
.end
