* DWA pointer: Icarus RTL with kit drivers on its outputs
*
* d_cosim maps the first node of a vector to the most significant bit of the
* Verilog port, so the nodes are listed as in[8:0] = {RSTN, PH2, T6..T0} and
* sel[6:0] = {S6..S0}. The bridges take their levels from the deck's .param
* vdd, and the deck supplies the model dwa_rtl because the path of the
* compiled RTL depends on where the run happens, for example
* .model dwa_rtl d_cosim simulation="ivlng" sim_args=["dwa.vvp"] delay=10n

.subckt dwa CLK RSTN T0 T1 T2 T3 T4 T5 T6 S0 S1 S2 S3 S4 S5 S6 VDD VSS

* analog to digital at VDD/2, sensing the nets without a load; 10 ns of delay, here and in the
* deck's d_cosim card, moves the register's events out of the busy first nanoseconds after the PH2
* edge, where ngspice otherwise backs up past a co-simulation step and stops with 'timestep too small'
Ain [RSTN CLK T6 T5 T4 T3 T2 T1 T0]
+   [rstn_d clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dwa_in
.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10n fall_delay=10n

* register
Artl [rstn_d clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+    [s6_d s5_d s4_d s3_d s2_d s1_d s0_d] dwa_rtl

* digital to analog, inverted, so that the kit inverters on the pins give the selection
Aout [s0_d s1_d s2_d s3_d s4_d s5_d s6_d]
+    [s0_a s1_a s2_a s3_a s4_a s5_a s6_a] dwa_out
.model dwa_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n

* output drivers
Xs0     S0      s0_a VDD VSS sg13g2_inv_1
Xs1     S1      s1_a VDD VSS sg13g2_inv_1
Xs2     S2      s2_a VDD VSS sg13g2_inv_1
Xs3     S3      s3_a VDD VSS sg13g2_inv_1
Xs4     S4      s4_a VDD VSS sg13g2_inv_1
Xs5     S5      s5_a VDD VSS sg13g2_inv_1
Xs6     S6      s6_a VDD VSS sg13g2_inv_1

.ends dwa
