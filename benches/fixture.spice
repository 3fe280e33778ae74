* fixture: parts that the stage benches share (not part of the IP).
*
* nextstage: the load of the residue, as the next pipeline stage presents it (micresidue
*   architecture, section 6): per side a 1 pF cap_mim_m3_1 that samples the residue through an LVT
*   transmission gate while P2E is high (everything that reads the residue acts on P2E, design
*   review L4), and is reset to VCM while P2E is low.
* dbuf: a CMOS buffer (two inverters) for the bench's digital controls: real edges and a real
*   output resistance between a bench source and a control input of the IP.
* dbuf2: the same with both polarities out.
*
* MOSFET junctions: single finger, 0.29 um diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt nextstage VDD VSS RESP RESN VCM P2E
* local phase complement for the PMOS halves and the reset switches
xi1p  p2eb P2E VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n  p2eb P2E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sampling switches, 1 pF per side: about 150 ohm at tt, 250 ohm at ss_cold (tau 0.25 ns)
xsnp  RESP P2E sp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspp  RESP p2eb sp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsnn  RESN P2E sn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspn  RESN p2eb sn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* the next stage's sampling capacitors, 1 pF each (22.36 um square)
xcp   sp VCM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcn   sn VCM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* reset to VCM while P2E is low (the next stage's own amplification phase)
xrp   sp p2eb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrn   sn p2eb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends nextstage

.subckt dbuf VDD VSS A Y
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dbuf

.subckt dbuf2 VDD VSS A Y YB
xp1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 YB A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dbuf2

* sources: the bench's common mode and reference through 100 ohm a side, and the clock through
* 50 ohm with 200 ps edges, high (phi1) for the first half of each period
* The clock is high at t = 0, so the operating point is solved in phi1 with the sampling network,
* the outputs and the next stage reset to VCM. Started in phi2, XM and XP float and the operating
* point converged only by ngspice's transient fallback.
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

* or2: Y = A or B (NOR2 then an inverter), for a control that both the calibration logic and the
* bench's measurement sequence drive
.subckt or2 VDD VSS A B Y
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb nb B m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna nb A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nb B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi Y nb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni Y nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends or2
