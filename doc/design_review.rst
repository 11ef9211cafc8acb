Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the specification and the
plan and worked concrete cases through it by hand. A second reading of the plan added the reset case
(row 12). The first cut was then read block by block against its own runs, and the plan's budgets were
worked through again against that cut's netlists and profile; rows 13 on come from those two readings.
Every case below is one that held for the design or the plan it was found in. The fix is the one the
design now carries, and the last column names what shows it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With a selected P-side DAC unit going from VREFP to VREFN, the DAC charge adds to the input charge.
       At +0.45 V the first code is 6, V1 grows by about 0.26 V a clock, OTA1 saturates in the second
       clock and the output sticks at code 7.
     - serious
     - A selected P-side unit takes VREFN in phase 2 and VREFP in phase 1, and the N side mirrors it. The
       loop equations in the architecture carry the sign.
     - loop bench at -0.45 V and +0.45 V (mean_code), and its v1_first_mv figure, V1 at the end of the
       first clock after reset, which stays at a few mV when the sign is right
   * - 2
     - Scan-speed settling at fast_hot. The first budget left out integrator 2's sampling capacitors on
       V1, the slewing after the summing-node kick and the wiring. OTA1's gm drops with temperature and
       the full step needs about the whole 1.53 us phase; OTA2 at a quarter current leaves a tail of
       0.1 to 0.2 % on V1 through the non-delayed capacitor.
     - serious
     - Cf2 of one Cu with 4 Cu and 2 Cu sampling capacitors, OTA1 sized for 30 uS at fast_hot in scan,
       OTA2 at half OTA1's current with a time constant of at most 250 ns.
     - settle bench: integrator 1 with its switches, loaded by integrator 2, the adder and the seven
       comparators at transistor level, full DAC steps in scan at every corner
   * - 3
     - Flicker noise and offset were budgeted on the input pair alone. The NMOS sinks carry more current
       than a pair device and reach the input with the square of their gm ratio, and the PMOS sources add
       as much again, so the noise comes to about 42 uVrms and the offset to 9.3 mV at 3 sigma.
     - serious
     - The input pair, the NMOS sinks and the PMOS sources are all sized for both budgets by their gm
       ratios, and the output branches carry no more than the pair current.
     - sizing comments in the OTA netlist (gm/ID tables), the noise row on the model with OTA1's .noise
       density and kT/C at every corner, and ota1_offset over 30 mismatch samples
   * - 4
     - The CMFB control node and the summing nodes touch only capacitors, junctions and gates, so .op
       settles where leakage balances. With the CMFB acting on the NMOS sinks the outputs rail, and gain,
       offset, phase margin and noise are all computed at a false bias.
     - serious
     - Every OTA bench starts from the CMFB's converged state and prints the output common mode it
       started from, failing beyond 20 mV from VCM.
     - ota1_dc, ota1_loop and ota2_loop, each with its start check
   * - 5
     - Reset by shorting Cf1 and Cf2 puts the summing nodes at VCM. At slow_cold the PMOS pair would need
       its sources above the supply, so the pair is off in reset, and V1 at release is set by mismatch.
     - minor
     - RSTN ties the summing nodes to VCMI and the outputs to VCM, so the feedback capacitors keep their
       normal charge.
     - startup bench at slow_cold, both speeds
   * - 6
     - A DAC unit's PMOS and NMOS switches change through separate gate paths when the selection changes,
       and a skew shorts VREFP to VREFN for a moment.
     - minor
     - Each plate's two switches share one gate net, and the band of gate voltage in which both
       are off (between VREFN + Vtn and VREFP - |Vtp|) makes the break before the make. The units
       are steered from two lines of one generator, which stay low while the selection changes.
     - the DAC's block bench (charge through both switches of a plate at once, a row of the
       project's own at every corner) and the loop's dac_both_fc
   * - 7
     - The plan's blocks came to about 650 MOS against a cap of 600, and a fault aimed at a loop row
       would rerun twelve loops, pushing a two-core CI run past two hours.
     - minor
     - At most 700 MOS and 9 minutes of one core a loop run, DAC gating shared by both halves, and every
       circuit fault aimed at a block row.
     - cpu_s of every loop run, printed by the loop bench and given in the README
   * - 8
     - The comparators load the passive adder, whose gain falls to about 0.8. The loop then holds a DC
       term in V2 of up to 79 mV at 0.45 V, and V2 peaks near 0.25 V against a swing of 0.2 V.
     - minor
     - Ladder taps scaled by the adder gain measured with the comparator load, and 0.3 V of swing for
       OTA2.
     - adder block bench (gain with seven comparators), loop at +-0.45 V at slow_cold with its
       v2_peak_mv figure
   * - 9
     - RSTN cleared only the DWA pointer, so the selection stays unknown until the first PH2 edge, the
       reset test in Icarus fails and the bridges drive mid-level into every DAC switch.
     - minor
     - RSTN clears pointer and selection at once, asynchronously.
     - the DWA logic's reset test in Icarus (dwa_sim, unknown outputs after reset), the DWA wrapper's
       block bench, and the startup bench
   * - 10
     - PH1 falling and LATCH rising came from separate buffer chains at the same instant. If LATCH leads,
       about 5 fC of kickback from seven comparators reaches the input through the adder and is sampled,
       about 1 mV at 0.45 V, which the model does not carry.
     - minor
     - LATCH rises T/256 after PH1 falls, which leaves 7T/256 (89 ns in scan) for the DWA.
     - the agreement rows (the loop's agree_mv at every mean_code point)
   * - 11
     - The plan called a 7 um by 7 um plate the smallest cap_cmim, although the kit allows smaller ones.
     - minor
     - The unit is 7 um by 7 um for kT/C, not because of the kit's minimum.
     - none needed
   * - 12
     - The startup bench held RSTN low until the CMFB had converged, and reset ties the outputs to VCM, so
       the bench saw the outputs at VCM from the start and reported about 0 clocks however slow the CMFB
       was. With sense capacitors ten times the refresh capacitors and the control node 0.4 V off, a part
       released after 16 clocks still has its output common mode about 90 mV off.
     - serious
     - RSTN is held low for two clocks after the supply ramp and released in the third, between the rise
       of LATCH and the rise of PH2, in every bench. The startup count runs from the end of the ramp, so
       the reset clocks count too, and the CMFB refresh capacitors are twice the sense capacitors
       (Cr = 2 Cs), so each clock removes about two thirds of the common-mode error.
     - startup bench at every corner, both speeds, and the loop bench, which uses the same reset length
   * - 13
     - The first cut's loop run took 1760 to 4010 s of CPU against 540 s, with 647 MOS, eight phase
       edges a clock, a 100 ns maximum step at precision and up to 16 reruns of pieces. A budget of
       500 MOS and 1 us steps alone still leaves about 17 minutes a run at precision and 20 at scan.
     - serious
     - 485 MOS (the DAC 84, the DWA's pins 14, one generator for the DAC and the bottom-plate phases
       in the clock block), six phase edges a clock, trtol 7 (trapezoidal in scan, gear in
       precision), a 1 us maximum step at precision, Sparse 1.3, breakpoints through the rises of
       PH1, PH2 and LATCH, and no reruns: a piece that ngspice gives up on goes on from its last
       accepted point with the same settings. The budget is still missed in precision.
     - cpu_s, points, rejected points and Newton iterations a clock, splits and the MOS count, all
       printed by every loop run
   * - 14
     - One break-before-make generator from PH1D and PH2D gives no break to a unit whose selection
       changes 20 to 90 ns into phase 2 while PH2D is high, and a driver for every unit costs 28 MOS.
     - serious
     - The phase-2 enable runs from the fall of LATCH to the rise of PH1, after the selection has
       changed, and a unit keeps 12 MOS: its steering and its four switches.
     - blk_dac_unit with changes at both ends of the DWA's window, and the loop's dac_both_fc
   * - 15
     - The loop's numerical accuracy was not shown: it ran at reltol 1e-3 while the other benches use
       1e-4, and a rerun could switch a piece to other settings within one figure.
     - serious
     - Every piece runs with the same settings, which the loop prints, and each seam prints its
       largest node step.
     - `make reference`, which runs the whole loop at tt, +0.45 V, both speeds, at the loop's settings
       and again at reltol 1e-4, gear, xtrtol 4 and at most 100 ns a step, and compares the mean code,
       the codes and the phase-end integrator outputs (recorded in doc/simulation.md)
   * - 16
     - Kickback from the shared tail of each StrongARM onto the ladder taps and the floating adder output
       compressed the flash thresholds to a quarter to a half of their value (errors of 105 to 130 % of a
       step in the flash bench). The quantizer's gain of about three took the loop near instability, with
       V2 at about +-0.8 V against +-0.13 V, and no row saw it.
     - serious
     - Each tap leaves the ladder through a minimum transmission gate that opens when PH1 falls and holds
       on its own capacitor; the adder's bottom plates leave U and V2 at the same edge and hold on
       capacitors, so Y is a network of capacitors alone through the decision; 4.1 fF from each
       comparator input to LATCH gives back the charge that its gate draws. The worst threshold is now
       within 13.5 % of a step.
     - flash bench (flash_thresholds, a row of the project's own, both speeds and every corner); the loop's
       loop_bubbles, loop_v1_swing and loop_v2_swing rows
   * - 17
     - One Cu on each threshold input, as the tap isolation was first sized, gives a threshold gate more
       than twice the capacitance that an input gate sees on Y, so every threshold comes out 1.28 times
       its value. Matched to Y's 3 Cu instead, the outer comparators never tripped, because Y's bottom
       plates floated on the adder's mid-rail gates for the first nanoseconds of the decision.
     - serious
     - The tap capacitors are ratioed to Y's 114 fF as it stands once its bottom plates hold on their own
       capacitors, and the ladder is scaled to the adder gain of 0.747.
     - flash bench at every corner (flash_thresholds)
   * - 18
     - No bench saw the thresholds with their real sources: the comparator bench fed Y and the thresholds
       from ideal sources through 1 kOhm, and the ladder had no tap wire load, although the tap
       capacitance sets the defect. A model would have taken offsets of a few mV from it and missed 67 mV.
     - serious
     - A flash bench: the adder with U through 1 kOhm, the ladder with tap wire loads and the seven
       comparators clocked as in the loop, a coarse and fine search for each trip point, both speeds.
     - flash (flash_thresholds) and flash_offset (comparator_offset, 30 samples, sigma within 10 mV)
   * - 19
     - ota1_dc sized its ramp from the typical Cf, which is 10 % larger at wcs, and its gain windows
       stopped short of each peak, so at slow_cold it sampled only +-0.172 V of the +-0.2 V that the gain
       row names.
     - serious
     - The ramp reaches +-0.22 V at wcs, the windows come from the measured output, the bench prints the
       output's extremes, and it prints no gain unless its windows span both -0.2 V and +0.2 V.
     - ota1_dc (ota1_gain) at every corner, both bias levels
   * - 20
     - The bootstrap gate boosted in about 0.3 ns while the switch's output still held the other input, so
       the gate-drain voltage peaked at 1.594 V at fast_hot, 6 mV under the model cards' VGS_MAX and
       VGD_MAX of 1.6 V, with no wire load on the plate.
     - serious
     - The gate boosts through a 0.15 um by 2 um PMOS, and an NMOS on the boosted gate holds that PMOS on,
       since the slower boost alone stalled part-way at slow_cold in the loop; wire loads on the gate and
       both plates of the boost capacitor. The peak is now 1.28 V at fast_hot and at most 1.304 V at the
       crossings.
     - blk_bootstrap_switch (bootstrap_stress and bootstrap_droop, rows of the project's own), and the
       crossings of doc/crossings.rst
   * - 21
     - In scan at slow_cold the bias composite left VBPC near 0.23 V and the scan cascode legs 6 mV from
       the edge of saturation, and OTA2's +-0.3 V swing, which asks for more headroom than OTA1's, was
       measured by nothing.
     - serious
     - Narrower scan cascodes (0.35 um), which keep 38 mV at slow_cold; decoupling and wire loads on the
       four bias lines; an ota2_dc bench by the method of ota1_dc.
     - blk_bias (every leg's current and headroom), ota2_dc (ota2_gain, a row of the project's own) at
       every corner and at the crossings
   * - 22
     - A codes and power record with five clocks cut out of the window gave a mean code and a power
       interpolated across the hole, a start-up record cut to 5 of its 24 clocks gave 1 clock, and nothing
       checked that a piece reached its end.
     - serious
     - Every record must reach the end of its run, consecutive PH2 edges must lie one clock apart within
       1 %, the start-up record must hold every clock of its run, and a piece that ends early is an error.
     - tests of junrot.measure and junrot.startup with a hole, a short record and a clock of the other
       speed
   * - 23
     - The settling tests did not pin the end of integration: sampling at the end of phase 2, or in the
       clock before, passed them, since the test's V1 was flat after a fifth of phase 1.
     - serious
     - A known-answer case that is still settling when PH1 falls (0.1 % there, under 0.001 % later, 1 % in
       every other clock) with a jump in phase 2 that must not count.
     - tests of junrot.settle
   * - 24
     - V1 after the first clock, V2's peak, OTA2's time constant and the DAC driver's break-before-make
       were printed and judged by nothing, and the start-up common mode was watched for only 8 clocks
       past its limit.
     - serious
     - The loop refuses its figures when V1's first step differs from a1 (U - D) of the first code by more
       than its offset allows, when V1 or V2 leaves its swing at the end of a phase, or when an output
       common mode lies more than 10 mV from VCM after the 16 clocks of start-up. OTA2's time constant
       and the DAC's overlap have rows of the project's own.
     - every loop run; ota2_time_constant and dac_overlap; tests of junrot.measure with a swapped DAC, a
       step of twice its size and a common mode that leaves the band
   * - 25
     - The README named a run that no longer matched the sources, and its generator stamped the checked-out
       commit rather than the run's.
     - serious
     - make signoff records the commit and whether the tree was clean beside the reports, and the
       README's table is written from them.
     - junrot.readme, which refuses a missing or garbled record
   * - 26
     - Fourteen loop runs at 9 minutes take 7,560 of the roughly 11,000 CPU-seconds that a two-core CI
       can spend, start-up and settling took 2,780 s in the first cut's CI, and a flash bench sweeping U
       in 5 mV steps would take about 11,000 s alone.
     - serious
     - The flash bench finds each trip point by a coarse staircase and five bisections, and its mismatch
       run takes one comparator in its flash surroundings; the settling bench drops the flash, which V1
       does not see; CI prints its total CPU time.
     - the total CPU printed by .ci/run, against that account in the README
   * - 27
     - The per-block budget of 480 MOS left 4 MOS for the flash repair and no room for a DAC steering of
       both halves, since an NMOS cannot pass 0.9 V nor a PMOS 0.3 V here.
     - serious
     - At most 500 MOS: the DAC 84 (12 a unit), the flash with its tap gates 175.
     - the MOS count by block that every loop run prints
   * - 28
     - The datasheet gave 1/(2·Cs·fs) as the input resistance and the model's INL as the circuit's.
     - minor
     - The table is called an upper bound from the input array alone, the INL the loop's own.
     - datasheet, Input current and Results
