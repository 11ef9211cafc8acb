Design failures
===============

Each entry is a failure met while bringing the circuit up, with its cause and the fix that the design
now carries. Figures come from schematic simulations at the corner named.

OTA1 and its bias
-----------------

Low DC gain in the first cut (44 to 58 dB)
   The kit's NMOS has a poor output resistance, an Early voltage of only 1 to 2 V even at 16 um of
   length, so the NMOS side of the folded cascode set the gain. The output branches now carry half
   the pair current, the NMOS cascodes are 20/5 um and the pair is 1.5 um long, which gives 59 to
   65 dB over the corners and crossings.

Output common mode 17 mV off at fast_hot
   The sinks were split between a fixed bias and the CMFB, and the cascoded replica that made the
   fixed bias needed a sink gate voltage above the folding node, which fast_hot does not give. The
   sinks now run entirely from the CMFB control node, so a current error costs only ID/gm on that
   node instead of a shift of the output common mode.

Gate leakage onto the CMFB control node
   A long sink in strong inversion leaks about 30 pA through its 2.24 nm oxide and would move the
   output common mode by more than 20 mV in precision. The sinks stay in weak inversion, about 4 pA a
   side.

Scan bias sixteen times precision
   The switched legs were placed after a bias line that had already been raised fourfold. Only the
   NMOS legs fed from IBIAS are switched now, and everything downstream follows.

Bias currents 19 % high
   The NMOS legs copied IBIAS at a different drain voltage. The input stack is cascoded.

ota1_dc measured its gain over +-0.172 V at slow_cold
   The ramp was sized from the typical Cf, which is 10 % larger at wcs, and the gain windows stopped
   0.56 clock before each peak, so the bench sampled only +-0.172 V of output at slow_cold against
   the +-0.2 V of the gain row. The ramp now moves 0.265 V in 8 clocks with the typical Cf, the
   samples reach +-0.229 V at slow_cold, and the windows are those of the measured output that reach
   into +-0.2 V. The bench prints the extremes and no gain unless its windows span both -0.2 V and
   +0.2 V. The least gain over the corners and both speeds is 60.8 dB.

Scan cascodes of the VBPC leg at the edge of saturation at slow_cold
   In scan VBPC falls to 0.35 V at slow_cold, and the 1u cascodes of its NMOS legs kept 6 mV above
   their saturation voltage. Narrow cascodes (0.35u) sit lower on their sources and keep 38 mV. A
   longer cascode did the opposite, since the short device has the higher threshold here.

OTA benches stopped at the start of their transient with cap_cmim on VBP and VBPC
   With 0.49 pF cap_cmim decoupling on VBP and VBPC, ota2_loop stopped with 'timestep too small'
   within the first 40 ps of its transient at tt and fast_hot in both speeds; on VBN and VBNC,
   and as ideal capacitors on VBP and VBPC, it ran. VBP and VBPC are decoupled by inverted PMOS
   gates instead.

Output common mode 13 mV high
   Charge injection from 0.5 um CMFB switches. Minimum-size switches bring it to 2 to 6 mV.

Output common modes 4 to 13 mV off, and slow start-up at fast_hot in scan
   The first start-up run that went through at tt in precision ended its phase 1 samples 10.2 mV
   above VCM. Widening OTA1's sinks by 16 % centred tt, but over the corners the start-up runs then
   ended between +6.3 mV (slow_cold, precision) and -11.6 mV (fast_hot, scan), and at fast_hot in
   scan integrator 1 never came within 10 mV in 24 clocks. The SC CMFB settles the output common
   mode as far from VCM as CMC must sit from VBN. VBN came from a diode-connected sink at VDS = VGS,
   0.10 V at fast_hot and 0.28 V at slow_cold, while the OTAs' sinks sat at the folding nodes, 0.18
   to 0.32 V, on wider fingers: with the servo of the OTA1 bench holding the CMFB's balance, CMC sat
   3 to 13 mV below VBN depending on the corner. Now VBNC comes from a cascode replica stacked on
   the sink replica, so the folding nodes follow VBN at a nearly constant 60 to 70 mV above it, and
   the sink replica is one sink finger of either OTA at its current. CMC then sits within 0.6 mV of
   VBN for OTA1 and 1.3 mV for OTA2 at every corner. What is left comes from the CMFB's top switches,
   whose channel charge stays on the refresh capacitors each clock and raised the output common mode
   by 2 to 9 mV; two-unit refresh capacitors (Cr = 2 Cs) halve it, and a sink replica 4 % narrower
   centres it. OTA1 alone now starts between -0.3 and +4.0 mV (ota1_dc, every corner), and the
   start-up runs settle in 2 to 4 clocks and end between -2.7 and +6.4 mV at every corner and both
   speeds. Half-size shorted dummies on the top switches took OTA1's spread over the corners from
   4.7 to 3.5 mV in its bench; they were left out, since that does not move the start-up count.

Output common mode of integrator 1 9.4 mV low in scan on the extracted core
   The first loop runs on the extracted core, with the repaired flash and bias, ended every phase 1
   with the output common mode of integrator 1 9.4 mV below VCM at tt in scan (loop and startup
   benches), 0.6 mV inside the band that the startup row and the loop's own check allow, and 3 to
   5 mV below at the other corners. The sink replica in bias was widened from 2.4 um to 2.55 um,
   which lowers VBN and with it the level that both CMFBs settle their outputs to. The startup
   bench then ends between -5.3 and +1.9 mV for integrator 1 and -0.7 and +6.8 mV for integrator 2
   at every corner and both speeds. We did not separate the share of the drawn core from that of
   the bias changes.

OTA benches stopped with 'timestep too small'
   After the bias change the transient of ota1_loop stopped at tt in both speeds, and ota2_loop at tt
   in scan. The benches opened their servo before the transient, so the transient's own operating
   point left CMC and the OTA inputs to gate leakage, and every run began far from the converged
   state. The servo now also holds that operating point, through switches that open 1 ns in.

Switches, comparator and adder
------------------------------

Adder gain 0.43
   An internal node spelled like the port UP was the same net as UP, since SPICE names ignore case,
   so the U capacitor was tied to the input. The internal nodes were renamed.

Comparator hysteresis of 11 mV
   A NAND latch on the StrongARM's own nodes kicked back into them. Inverters now separate the
   StrongARM from a NOR latch.

Comparator offset sigma 10.4 mV
   Input pairs of 1 um2 were too small for the 10 mV budget. They are 2.1 um2 now, 6.7 mV sigma.

Bootstrap gate-drain voltage of 1.594 V at fast_hot
   At each swap the gate boosted in 0.3 ns while the plate still held the other input, so the
   switch's gate-drain voltage peaked 6 mV under the 1.6 V of VGD_MAX in the kit's model cards. The
   gate now charges through a 0.15u by 2u PMOS, the plate follows the input before the gate is
   fully up, and the peak is 1.28 V at fast_hot and 1.31 V at ss, 1.32 V, -40 C, with wire loads on
   the gate and the boost capacitor. The droop stays at 13.9 mV.

Bootstrap gate stalled at 1.27 V at slow_cold in scan
   With the slower XMconnect of the repair above, the mean code at slow_cold in scan came out
   13.6 mV off at -0.45 V (CI run of 46c8376). In about half the clocks the switch that takes the
   0.825 V input to the N array's bottom plate boosted its gate to only 1.25 to 1.32 V, so the plate
   reached 0.73 V instead of 0.825 V and V1's input step fell from 108 to about 98 mV. XMstart, whose
   gate is CK, loses its drive as the bottom plate rises towards IN (0.25 V of VGS at 0.825 V in and
   1.08 V of supply), and the control node rose back to the top plate before the slow XMconnect had
   lifted the gate, so the gate stayed part-way up. An NMOS from the control node to the bottom plate
   with its gate on the boosted gate (XMhold) now keeps XMconnect on once the gate has started to
   rise. The input step is 108.15 mV with 0.03 mV spread over 17 clocks in the same run. The block
   bench now takes its clocks from the NOR latch of clock_buffers, as the loop does, but at 0.9 V in
   it did not show the stall of the old switch, which needs the race that the loop's clocks give.

Bootstrap droop of 368 mV at fast_hot
   The gate pull-down leaked about 4 nA; in this kit a long-channel low-voltage NMOS leaks more than a
   minimum-length one. Stacked minimum-length pull-downs, long PMOS devices, a smaller switch (less gate
   tunnelling) and a 25 um by 25 um boost capacitor bring the droop to 13 mV.

DAC break-before-make margin of 0 ns at slow_cold
   The feedback of the non-overlapping driver entered its NOR3 at the fast input. It enters at the
   slowest input now, for 0.19 ns of margin.

DAC drivers were 30 % of the loop's device load
   Each of the seven units had its own break-before-make driver, 28 MOS a unit and 196 of the loop's
   647, and a unit whose selection changed while PH2D was high could still conduct through both of
   its switches for the skew of its two steering paths. Now one generator in the clock block makes
   two lines for all units, P1D (from the rise of P1 to the rise of P2) and P2E (from the fall of
   LATCH to the rise of P1), and each unit passes one of them to its own gate net by its selection
   through a transmission gate. Both lines are low while the DWA changes the selection, so no unit
   follows it there. Each plate's PMOS to VREFP and NMOS to VREFN share one gate net, which breaks
   before it makes as long as the gate passes between VREFN + Vtn and VREFP - |Vtp| with both
   devices off. With the gate held at its worst level, the two 0.5 um switches of a plate pass
   5.5 nA from VREFP to VREFN at tt, 0.03 nA at slow_cold and 121 nA at fast_hot, and the gate
   crosses that band in tens of picoseconds. A unit is 12 MOS. blk_dac_unit measures the charge
   that passes through both switches of a plate at once, selection changes at both ends of the
   DWA's window and at two times the DWA never uses included: 0.84 aC (tt), 0.006 aC (slow_cold)
   and 17 aC (fast_hot) in the worst clock of six plates, most of it leakage.

Flash thresholds compressed by kickback
   When LATCH rises, each comparator's tail falls by about 0.6 V and its input pairs pull their
   channel charge from their gates. The adder output and the ladder taps moved by different
   amounts, so in the flash bench the trip points on U came out at 0.31 to 0.70 of their design
   values, errors of 105 to 130 % of a step at every corner and both speeds (tt, scan: -305,
   -120, -52, +2, +52, +120 and +305 mV against 0, +-171, +-343 and +-514 mV). Three changes
   took them to within 14 % of a step. The taps now leave the string through a minimum
   transmission gate each when PH1 falls, and hold on 22.3 fF. The adder's bottom plates leave U
   and V2 at the same edge and hold on their own capacitors (2 Cu for U, 1 Cu for V2), so that Y is
   a network of capacitors alone through the decision. Each input gate has 4.1 fF to LATCH, which
   gives back most of the charge that the gate draws.

Tap capacitors matched to 3 Cu expanded the outer thresholds past the input range
   The first tap isolation held each tap on 67 fF, 2/7 of Y's 3 Cu and wire. Comparators 0 and 6
   then never tripped inside +-0.66 V at tt in scan. Y's bottom plates stayed on the mid-rail
   gates of the adder (16 kOhm at tt, 184 kOhm at slow_cold), so they floated for the first
   nanoseconds of the decision and Y had far less than 3 Cu there. Holding the bottom plates on
   capacitors gave Y 114 fF in series, and the taps were ratioed to that.

Threshold scale 0.90 at slow_cold
   With taps and bottom plates held, the thresholds at the comparator inputs came out at 0.99 of
   the tap differences at fast_hot, 0.97 at tt and 0.90 at slow_cold in scan. After the kick the
   pairs sit near their threshold voltage, where a comparator weighs the common mode of each pair
   nearly as much as the difference, and the common modes of Y and the taps part by a few mV. The
   neutralising capacitors to LATCH keep the inputs near their levels (0.94 at slow_cold), and the
   ladder's 0.747 centres what is left, with the adder gain (0.706 at fast_hot to 0.741 at
   slow_cold), over the corners.

The first decision after the operating point
   In the flash bench the comparator tested in the first clock of each run came out 7 % of its
   threshold away from the others. At the operating point every tail is fully precharged, so the
   first decision kicks harder than any later one. Each run now takes one unread decision before
   its first clock.

Simulation
----------

d_cosim bit order
   d_cosim maps the first node of a vector to the most significant bit of the Verilog port. The
   wrapper first listed the nodes least significant bit first, so RSTN was read from T0 and no unit
   was ever selected. The node lists were reversed.

A missing compiled DWA gives no error
   ngspice does not fail when d_cosim cannot find its compiled RTL, and the outputs stay at 0. The DWA
   block bench prints no figure when no unit is ever selected, and the loop would show a mean code
   stuck at the lowest level.

Every loop run failed in a clone under a folder with capitals in its name
   A clean clone under /tmp/tmp.llM3pP0c46 failed all fourteen loop runs at the end of their first
   piece: the selection lines read 0000000 where the codes gave other units. ngspice folds the
   strings of a .model line to lower case, so d_cosim looked for the compiled DWA under
   /tmp/tmp.llm3pp0c46 and, as above, ran on without it; the check of the selection lines at the
   end of each piece caught it. The loop and start-up benches now copy or compile the DWA into the
   folder of each piece and name it there by a relative name. The DWA block bench (benches/blk_dwa.sp)
   now does the same: its control section copies the compiled DWA into its run folder before the
   transient loads it.

Loop run far over its CPU budget
   The first loop deck took about 24 s of CPU a clock, so 160 clocks would take over an hour. Two
   causes were found. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE
   element is present, which alone doubled the time points; `set xtrtol=4` in the loop deck restores
   most of the default. And every phase edge costs about fifty time points through the kit cells and
   switches, at about 4 ms an iteration for 650 PSP devices. The loop deck runs at reltol 1e-3 instead
   of 1e-4.

   The loop now holds 485 MOS instead of 647 (the DAC 84 instead of 196, the DWA's pins 14 instead of
   64) and has six phase edges a clock instead of eight, as the bottom-plate phases come from a latch
   inside. The trapezoidal rule with trtol 7, the default of ngspice without XSPICE, takes 2,880
   Newton iterations where gear with trtol 4 took 4,741 over the same two scan clocks at tt, and its
   first ten codes in scan equal those of a run at reltol 1e-4 with gear. At reltol 2e-3 a piece
   stopped within its first clock.

Comparators decided wrongly when the rise of LATCH was stepped over
   At fast_hot in precision with trtol 7 the first code after the release came out 1000000 where the
   comparator inputs gave 0111111: ngspice took one step of 1.9 ns across the whole 2 ns rise of
   LATCH, so the StrongARMs' regeneration was never resolved and their latches settled in whatever
   state the Newton iteration found. The first cut, at trtol 4, took 38 points through the same
   rise and decided right. The bench now adds idle sources whose corners fall every 0.2 ns through
   the first 1.6 ns of each rise of PH1, PH2 and LATCH; each corner is a breakpoint. With them the
   run at trtol 7 takes 55 points through the rise of LATCH and decides as the first cut did, with
   fewer Newton iterations than at trtol 4. The marks on PH1 and PH2 came from a scan run at tt
   that stopped 0.6 ns into a rise of PH1 in four clocks running: each piece that went on stopped
   again one clock later at the same point, while with the marks the same piece ran through.

Trapezoidal rule rang at the 1 us steps of precision
   A precision run with the trapezoidal rule held V1 0.2 to 0.6 mV off zero in the reset clocks,
   where the reference run (reltol 1e-4, gear, at most 100 ns a step) and gear at 1 us both held it
   within 2 uV: the rule does not damp the fast poles of the circuit when a step is far longer than
   they are. Precision pieces run with gear and trtol 7, 2,132 iterations a clock over the first
   twelve clocks at tt. A trapezoidal run with at most 250 ns a step still rang by 0.2 to 0.8 mV.

Loop runs stop with 'timestep too small'
   Loop and start-up runs stopped at random points, mostly at phase edges and shortly after the
   comparators latch, about once in 30 clocks at either speed and at every corner; any change of
   option, step or circuit moved the point. With `set ngdebug` ngspice reports that a node voltage is
   NaN at every attempt after the first failure. The kit's PSP and r3_cmc models run through OSDI,
   whose load takes its operating point from the previous Newton iterate (CKTrhsOld) and not from a
   prediction out of the accepted states as ngspice's own devices do. Once one Newton iteration has
   gone astray, every shorter step starts from the same bad point, and the run cannot recover. Runs
   without the DWA's XSPICE parts, with KLU or Sparse 1.3, at itl4 100, with a larger gmin, with an
   ideal ladder or ideal reference decoupling all stopped the same way. The loop and start-up
   benches now run in pieces of eight clocks: each piece saves every node voltage, the next starts
   from them as .ic lines and from the DWA's pointer and selection. A piece that stops was first run
   again with other steps, reltol or integration method, which repeated its work and could mix
   settings within one figure. The rawfile that ngspice writes after the stop holds every point up
   to the last accepted one, so a piece that stops now goes on from that point, with the same
   settings, as a new piece would; nothing is simulated twice, and the seam step is printed. The
   phase sources of such a piece start before its own time 0 (a negative pulse delay), so a piece
   can start anywhere after the supply ramp. It still costs an ngspice start and a DWA compile, so
   every stop is printed and counted (splits). In the whole runs at 0.45 V with the breakpoints
   through the phase edges, scan at tt stopped five times, precision five times at tt, ten times at
   slow_cold and never at fast_hot. They now fall after the breakpoints: 4 to 6 ns after a rise of PH1 or PH2,
   0.3 us after a rise of PH2 in scan, and about 0.69 us after a rise of PH1 in precision, where the
   steps have grown back to hundreds of nanoseconds. The stops are still costly: a precision piece that ends in one takes 4,100 to
   7,300 Newton iterations a clock against 1,700 to 1,900 for the others. The Newton limit of a time
   point cannot be lowered to make failed attempts cheaper: itl4 at 3, 40 or 100 gave the same
   iterations, time points and rejections as the default.

Steps cut by eight in the quiet part of phase 1 (KLU)
   With `.options klu` a scan piece at tt took 13,208 Newton iterations over two clocks, and its
   steps in the settled part of phase 1 went 8, 16, 32 ns and back to 8 ns, the cut of a failed
   Newton iteration, clock after clock. The same piece with a breakpoint 1 ps later at its start
   ran at the 65 ns maximum step with 4,733 iterations, and with Sparse 1.3 both starts took 4,665
   to 4,741. itl4 (even at 3 or 100), rshunt and cshunt changed nothing. KLU reuses its pivot order
   from one factorization to the next, and after some step rejection it settled on one under which
   large steps fail. The loop, start-up and settle runs use Sparse 1.3.

Settling bench stopped at slow_cold, later at tt
   With the source resistors in place, the slow run of the settling bench stopped with 'timestep
   too small' at slow_cold, and trtol 4 instead of the default 7 passed it. After the bias change
   the slow run stopped at tt instead, 13 us before its end. The cause is the one of the loop runs.
   The bench is now run by junrot.settle, which runs each of its two runs again with other maximum
   steps or trtol when it stops, and prints the reruns.

Flash bench runs stopped with 'timestep too small' at LATCH edges
   Runs of the flash bench as one deck stopped at a LATCH edge about once in 20 to 60 clocks, at
   every corner and both speeds, once the taps and the adder's bottom plates floated through the
   decision. A stop at one edge repeated at trtol 4 and 7 and at every shorter maximum step, and
   moved with another reltol or integration method; ideal resistors in the ladder and ideal
   capacitors for cap_cmim did not remove it. The cause is the one of the loop runs. The bench is now
   run by junrot.flash, one run for each stage of its search, and a stage that stops is run again
   with another solver setting; the bench prints its reruns.

Block runs of the model over their CPU budget
   The model's block parameters (junrot.parameters, the model_parameters bench) have to fit 25 s of
   CPU in scan and 40 s in precision at tt, because the loop bench calls them in each of its runs.
   The first version took 71 s in scan and 77 s in precision at tt: OTA1's ramp 2.3 s, the
   settling runs 19 to 23 s and the flash search 50 to 51 s (a staircase of eight levels and two
   bisections at reltol 1e-4). The flash stages now run at reltol 1e-3, which cut a stage of eight
   clocks from 22.0 s to 9.6 s with the same decisions, and start from brackets one step wide
   around the design trip points instead of the staircase. The settling runs release RSTN half a
   clock after the supply ramp instead of 2.5 clocks, measure the fourth full step (clock 4) and
   take at most an eighth of a clock a step before it. Two runs of each at tt, with other runs on
   the machine, took 37.6 and 46.5 s in scan (flash 20.7 and 24.6 s, settling 14.7 and 19.2 s,
   ramp 2.2 and 2.7 s) and 41.5 and 49.0 s in precision (flash 19.7 and 23.0 s, settling 18.9 and
   21.8 s, ramp and noise 2.9 and 4.2 s), so both speeds are still over, scan by 50 to 86 %. A
   larger maximum step does not help the flash, whose points sit at the clock edges (8.7 s a stage
   at a sixteenth, an eighth and a quarter of a clock). Trapezoidal integration cut the same stage
   to 8.4 s but turned one decision at a level 1.8 mV from a trip point, so it is left to the reruns.

Series resistors of the bench sources shorted
   ngspice folds case, so the source node ph1 and the pin PH1 were one node, and the 100 Ohm of
   every phase, of RSTN and SCAN and the 1 kOhm of each input sat between one node and itself. The
   source nodes end in _s now.

'Timestep too small' during the supply ramp
   In precision the maximum time step is T/50, about 1 us, and the 2 us supply ramp was taken in two
   steps. The bench ramp now has a corner every eighth of its length.

Layout of integrator 1
----------------------

TopMetal1 spacing in the unit array
   The first drawing had a row pitch of 9.5 um and the kit's deck found 180 errors of TM1.b. The
   TopMetal1 pad that takes a top plate down to its island came 1.07 um from the TopMetal1 of the
   unit in the next row, against 1.64 um. The row pitch is 10.1 um now.

CMFB nets joined to the cascode sources
   The first LVS found 43 nets in the layout against 45 in the schematic. The drawing named the
   CMFB's refresh capacitor nodes TOPP and TOPN, the names of OTA1's cascode sources, so the script
   wired them together. The CMFB's own nets are CTOPP, CTOPN, CBOTP and CBOTN in the drawing now.

Extracted core a tenth dearer to simulate
   Magic writes every finger as a transistor of its own, so the extracted core held 70 MOS where
   its schematic has 23, and the loop 540 instead of 493. Every loop run pays for each instance at
   every Newton iteration. make extract now merges the fingers of each transistor back into one
   device (junrot.fingers), and signoff checks that netlist against the schematic and Magic's
   capacitance before any run uses it.

Settling error of 0.34 % on the first extraction
   The first extracted core gave 0.336 % at tt in scan, against 0.0048 % on the schematic and a
   limit of 0.05 %. The error was not in phase 1 at all: V1 settled to the same value in the fast
   and the slow run. It came from a kick after PH2D fell, which was still 0.35 mV off 3 ns before
   PH1, where the bench takes the start of the step. When PH2D falls, the DAC bottom plates let go
   of the references with different charge injection in the two halves (NMOS to VREFN, PMOS to
   VREFP), and the DAC top plates, floating since PH2 fell, follow them. A second drawing, with OUTP
   as the screen between the top-plate and the bottom-plate tracks, still gave 0.320 %: its DACTOPP
   ran beside OUTP in every row and in the bank, 61 fF in all, and carried the difference onto the
   outputs. VSS screens between the top-plate tracks and their neighbours brought it to 0.029 % at
   tt and 0.054 % at fast_hot. What was left came from bottom plates side by side: a DAC unit couples about 1.2 fF to
   each neighbour in its row, and both neighbours of a DAC unit are feedback units of the other
   half. Metal5 strips of VSS between the columns (pitch 8.6 to 8.9 um) brought it to 0.016 % at tt
   and 0.020 % at fast_hot.

DWA logic
---------

Selection unknown with RSTN low from time zero
   The first cut of the self-checking bench held RSTN low from the start, and sel read X until the
   first rising edge of PH2. The register clears on the fall of RSTN, and a level that is low from
   time zero has no fall in Icarus. The bench now starts RSTN unknown and drives it low 5 ns in, as
   the reset test does, and from then on every bit of sel is 0 or 1 (2,052 samples, none unknown).

Wrap compare off by one is no fault
   A wrap-around compare of `sum > 7` instead of `sum >= 7` passed the self-checking bench with no
   failure. It lets the pointer stop on 7, but the window shifted by 7 selects units 0 on, and 7 plus
   n wraps to n, so pointer 7 acts exactly as pointer 0 and the outputs never differ. The planted
   fault is a wrap at eight instead (`pointer <= sum[2:0]`), which gives 1,675 failed checks of
   2,405.

Supply straps did not fit a 55 um core
   With a 90 um die and the platform's 17.5 um margin, the flow stopped in pdn.tcl with PDN-0185,
   since the platform's TopMetal2 straps need more than the 52.9 um left inside the ring. The logic
   takes 2,186 um2 after synthesis (174 cells), and the die is 140 um square now, 20 % used.

Clock tree nets without parasitics after routing
   The clock buffers are named after the clock pin (clkbuf_0_in[7]), and OpenSTA reads such a name
   back from SPEF as a bus member and finds no instance. The stock flow's final report therefore
   times the three clock tree nets without their RC (26 warnings STA-1648 and STA-1650). Our report
   renames those buffers in its own session before the extraction, and every driver is annotated.

Real-number model
-----------------

Model loop ran away with the selection unknown
   The first runs of the model's bench gave V1 and V2 growing without bound and every code 0. The
   bench held RSTN low from time zero, so rtl/dwa.sv never saw a fall of RSTN, its selection stayed X
   and the DAC module read every unit as unselected. The bench now starts RSTN unknown and drives it
   low at time zero, as the DWA's own reset test does.

Model step 4 % larger than the transistors'
   With a1 = 2 Cs/Cf1 = 1/4 the model's V1 after the first clock came out 4 % above the extracted
   loop's (5.34 against 5.06 mV at tt, 0.45 V), and V2 followed. The extracted arrays give
   a1 = 0.2394, from the wiring that the feedback capacitors carry. The model now takes a1 from the
   settled full DAC step of its own settling run (0.1437 V for the 0.6 V step of D at tt).

Parameter run refused a starved integrator
   The settling fit took the slew rate and the time constant from the step at the run's own speed,
   and refused when V1 never came within 10 % of its step in the phase. A bias slip that starves
   OTA1 in scan therefore stopped the model bench instead of moving its figures. The fit now takes
   both from the same step with phases eight times longer, which completes, and the scan error of
   the fast run stays as measured.

Planted bias fault voided a precision run
   The first planted bias slip gave the VBP leg's scan switch SCANB instead of SCAN. In scan it
   starved OTA1 (36 % of a step left at tt, an INL of 941 uV), but in precision it switched the scan
   units on, OTA1's output common mode started 22.5 mV from VCM at fast_hot and the gain ramp
   refused to run. A row with a run that gives no value is not a row that fails, so the fault was
   not counted as caught. The planted slip now puts that switch's drain on VBPC, which changes
   nothing in precision and starves OTA1 in scan (13 to 69 % of a step left, INL 456 to 1308 uV).

INL tie broken by the machine's BLAS kernel
   junrot.linearity.inl says that on a tie of largest residuals the first one counts, and its case
   of a symmetric bow over 33 levels expects the lower end. On a host whose OpenBLAS picked another
   kernel for the fit's sums, the two ends came out 2e-16 V apart, the upper one won and the case
   failed; with OPENBLAS_CORETYPE set to Haswell it passed. The tie is now taken within 64 rounding
   steps of the larger of the outputs and the residuals, far below any INL figure the project gives.
