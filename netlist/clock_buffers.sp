* Clock and control buffers: kit cells from each pin to the switches
.subckt clock_buffers PH1 PH1D PH2 PH2D PH3 PH4 LATCH RSTN SCAN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ P3 P3B P4 P4B LAT RST RSTB SCANO SCANB VDD VSS

* phase 1 and 2: about 100 fF of switch gates and wire on the true nets, half that on the complements
Xp1b P1B PH1 VDD VSS sg13g2_inv_2
Xp1 P1 P1B VDD VSS sg13g2_inv_4
Xp2b P2B PH2 VDD VSS sg13g2_inv_2
Xp2 P2 P2B VDD VSS sg13g2_inv_4

* delayed phases: bootstrapped switches and seven DAC drivers
Xp1db P1DB PH1D VDD VSS sg13g2_inv_2
Xp1d P1D P1DB VDD VSS sg13g2_inv_4
Xp2db P2DB PH2D VDD VSS sg13g2_inv_2
Xp2d P2D P2DB VDD VSS sg13g2_inv_4

* alternating phases of integrator 2
Xp3b P3B PH3 VDD VSS sg13g2_inv_1
Xp3 P3 P3B VDD VSS sg13g2_inv_2
Xp4b P4B PH4 VDD VSS sg13g2_inv_1
Xp4 P4 P4B VDD VSS sg13g2_inv_2

* comparator clock: seven StrongARM tails
Xlatb LATB LATCH VDD VSS sg13g2_inv_2
Xlat LAT LATB VDD VSS sg13g2_inv_4

* reset is active high inside, RSTB follows the pin
Xrst RST RSTN VDD VSS sg13g2_inv_1
Xrstb RSTB RST VDD VSS sg13g2_inv_1

Xscanb SCANB SCAN VDD VSS sg13g2_inv_1
Xscan SCANO SCANB VDD VSS sg13g2_inv_1

* wire loads: the phase nets run across the whole core
XWp1 P1 VSS cparasitic c=50f
XWp1b P1B VSS cparasitic c=50f
XWp2 P2 VSS cparasitic c=50f
XWp2b P2B VSS cparasitic c=50f
XWp1d P1D VSS cparasitic c=50f
XWp1db P1DB VSS cparasitic c=30f
XWp2d P2D VSS cparasitic c=50f
XWp2db P2DB VSS cparasitic c=30f
XWp3 P3 VSS cparasitic c=20f
XWp3b P3B VSS cparasitic c=20f
XWp4 P4 VSS cparasitic c=20f
XWp4b P4B VSS cparasitic c=20f
XWlat LAT VSS cparasitic c=50f
XWrst RST VSS cparasitic c=30f
XWrstb RSTB VSS cparasitic c=30f
.ends clock_buffers
