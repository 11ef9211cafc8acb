* Clock and control buffers: kit cells from each pin to the switches, and the bottom-plate phases
.subckt clock_buffers PH1 PH2 PH3 PH4 LATCH RSTN SCAN P1 P1B P2 P2B P1D P2D P2E P3 P3B P4 P4B
+ LAT RST SCANB VDD VSS

* phase 1 and 2: about 100 fF of switch gates and wire on the true nets, half that on the complements
Xp1b P1B PH1 VDD VSS sg13g2_inv_2
Xp1 P1 P1B VDD VSS sg13g2_inv_4
Xp2b P2B PH2 VDD VSS sg13g2_inv_2
Xp2 P2 P2B VDD VSS sg13g2_inv_4

* Bottom-plate phases: a NOR latch set by P1 and cleared by P2. P1D is high from the rise of P1 to
* the rise of P2 and P2D from the rise of P2 to the rise of P1, so a bottom plate stays on its
* phase's node while its top plate floats between the phases, and each moves only after the
* buffered phase that reconnects its top plate. P1D falls before P2D rises and the other way
* round, one NOR delay apart.
Xp1d P1D P2 P2D VDD VSS sg13g2_nor2_2
Xp2d P2D P1 P1D VDD VSS sg13g2_nor2_2

* DAC phase-2 enable, high from the fall of LATCH to the rise of P1; the selection changes while
* LATCH is high, so no unit follows it before its phase-2 reference is due
Xp2e P2E P1D LAT VDD VSS sg13g2_nor2_1

* alternating phases of integrator 2
Xp3b P3B PH3 VDD VSS sg13g2_inv_1
Xp3 P3 P3B VDD VSS sg13g2_inv_2
Xp4b P4B PH4 VDD VSS sg13g2_inv_1
Xp4 P4 P4B VDD VSS sg13g2_inv_2

* comparator clock: seven StrongARM tails
Xlatb LATB LATCH VDD VSS sg13g2_inv_2
Xlat LAT LATB VDD VSS sg13g2_inv_4

* reset is active high inside; RSTN and SCAN change only between runs, so the PMOS reset switches,
* the DWA and the bias take those pins without a buffer
Xrst RST RSTN VDD VSS sg13g2_inv_1
Xscanb SCANB SCAN VDD VSS sg13g2_inv_1

* wire loads: the phase nets run across the whole core
XWp1 P1 VSS cparasitic c=50f
XWp1b P1B VSS cparasitic c=50f
XWp2 P2 VSS cparasitic c=50f
XWp2b P2B VSS cparasitic c=50f
XWp1d P1D VSS cparasitic c=50f
XWp2d P2D VSS cparasitic c=30f
XWp2e P2E VSS cparasitic c=30f
XWp3 P3 VSS cparasitic c=20f
XWp3b P3B VSS cparasitic c=20f
XWp4 P4 VSS cparasitic c=20f
XWp4b P4B VSS cparasitic c=20f
XWlat LAT VSS cparasitic c=50f
XWrst RST VSS cparasitic c=30f
.ends clock_buffers
