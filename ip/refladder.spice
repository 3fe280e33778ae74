* refladder: sub-ADC threshold ladder from REFN to REFP
.subckt refladder REFP REFN TH3 TH5 VSS

* ---- STRING
* eight equal units, 1 um wide for matching
xr1 REFN n1  VSS sky130_fd_pr__res_high_po w=1 l=28
xr2 n1   n2  VSS sky130_fd_pr__res_high_po w=1 l=28
xr3 n2   TH3 VSS sky130_fd_pr__res_high_po w=1 l=28 ; TH3 = REFN + 3/8 Vref
xr4 TH3  n4  VSS sky130_fd_pr__res_high_po w=1 l=28
xr5 n4   TH5 VSS sky130_fd_pr__res_high_po w=1 l=28 ; TH5 = REFN + 5/8 Vref
xr6 TH5  n6  VSS sky130_fd_pr__res_high_po w=1 l=28
xr7 n6   n7  VSS sky130_fd_pr__res_high_po w=1 l=28
xr8 n7   REFP VSS sky130_fd_pr__res_high_po w=1 l=28

* ---- TAP DECOUPLING
* 2 pF gives tau = 35 ns, so a comparator's kick has decayed to ~0.3 % by the next strobe.
xc3 TH3 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc5 TH5 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends refladder
