* fixture: parts that the stage benches share, not part of the IP

* ---- NEXT STAGE
* residue load, 1 pF a side
.subckt nextstage VDD VSS RESP RESN VCM P2E
* local P2E complement
xi1p  p2eb P2E VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n  p2eb P2E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sampling switches, ~250 ohm at ss_cold
xsnp  RESP P2E sp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspp  RESP p2eb sp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsnn  RESN P2E sn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspn  RESN p2eb sn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sampling capacitors, 1 pF each
xcp   sp VCM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcn   sn VCM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* reset while P2E is low
xrp   sp p2eb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrn   sn p2eb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends nextstage

* ---- CONTROL BUFFERS
* real edges for bench controls
.subckt dbuf VDD VSS A Y
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dbuf

* the same with both polarities
.subckt dbuf2 VDD VSS A Y YB
xp1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 YB A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dbuf2

* ---- SOURCES
* levels and clock
* The clock starts high, so the operating point is solved in phi1 with every node reset. Started
* in phi2, XM and XP float and the operating point converges only by ngspice's transient fallback.
.subckt benchsrc vcm refp refn clk
vvcm vcms 0 {vcm}
rvcm vcms vcm 100
vrp refps 0 {vcm+vref/2}
rrp refps refp 100
vrn refns 0 {vcm-vref/2}
rrn refns refn 100
vclk clks 0 pulse({vdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.2n} {tper})
rclk clks clk 50
.ends benchsrc

* ---- OR GATE
* for controls with two drivers
.subckt or2 VDD VSS A B Y
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb nb B m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna nb A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nb B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi Y nb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni Y nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends or2
