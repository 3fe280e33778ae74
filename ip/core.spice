* core: sampling network, OTA and common-mode feedback, the part of the stage that is drawn
.include sampnet.spice
.include ota.spice
.include cmfb.spice

.subckt core VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN IB PRE
xsamp VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN sampnet
xota  VDD VSS XP XM RESP RESN VCMFB VBCM IB ota
xcmfb RESP RESN VCM VBCM VCMFB P1 P1B P2 P2B VDD VSS PRE cmfb
.ends core
