* DWA pointer: Icarus RTL between kit buffers
*
* d_cosim maps the first node of a vector to the most significant bit of the
* Verilog port, so the nodes are listed as in[8:0] = {RSTN, PH2, T6..T0} and
* sel[6:0] = {S6..S0}. The bridges take their levels from the deck's .param
* vdd, and the deck supplies the model dwa_rtl because the path of the
* compiled RTL depends on where the run happens, for example
* .model dwa_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/dwa.vvp"] delay=10n

.subckt dwa CLK RSTN T0 T1 T2 T3 T4 T5 T6 S0 S1 S2 S3 S4 S5 S6 VDD VSS

* input buffers
Xclk    clk_b   CLK  VDD VSS sg13g2_buf_1
Xrstn   rstn_b  RSTN VDD VSS sg13g2_buf_1
Xt0     t0_b    T0   VDD VSS sg13g2_buf_1
Xt1     t1_b    T1   VDD VSS sg13g2_buf_1
Xt2     t2_b    T2   VDD VSS sg13g2_buf_1
Xt3     t3_b    T3   VDD VSS sg13g2_buf_1
Xt4     t4_b    T4   VDD VSS sg13g2_buf_1
Xt5     t5_b    T5   VDD VSS sg13g2_buf_1
Xt6     t6_b    T6   VDD VSS sg13g2_buf_1

* analog to digital at VDD/2; 10 ns of delay, here and in the deck's d_cosim card, moves the
* register's events out of the busy first nanoseconds after the PH2 edge, where ngspice otherwise
* backs up past a co-simulation step and stops with 'timestep too small'
Ain [rstn_b clk_b t6_b t5_b t4_b t3_b t2_b t1_b t0_b]
+   [rstn_d clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] dwa_in
.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10n fall_delay=10n

* register
Artl [rstn_d clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+    [s6_d s5_d s4_d s3_d s2_d s1_d s0_d] dwa_rtl

* digital to analog, 0 to VDD
Aout [s0_d s1_d s2_d s3_d s4_d s5_d s6_d]
+    [s0_a s1_a s2_a s3_a s4_a s5_a s6_a] dwa_out
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output buffers
Xs0     S0      s0_a VDD VSS sg13g2_buf_1
Xs1     S1      s1_a VDD VSS sg13g2_buf_1
Xs2     S2      s2_a VDD VSS sg13g2_buf_1
Xs3     S3      s3_a VDD VSS sg13g2_buf_1
Xs4     S4      s4_a VDD VSS sg13g2_buf_1
Xs5     S5      s5_a VDD VSS sg13g2_buf_1
Xs6     S6      s6_a VDD VSS sg13g2_buf_1

.ends dwa
