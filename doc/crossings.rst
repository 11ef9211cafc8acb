Crossings and loop mismatch
===========================

The signed-off corners are tt, slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V,
85 C, passives bcs). Between them lie crossings of the supply, temperature and passive ranges that
no signed-off corner covers. `make crossings` runs every block's shortest bench once at six of
them, through studies/crossings.toml, which includes the models configuration and adds the
corners, so each row is held to its limit there too. Nothing here runs in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_low_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_hot_high_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - typical
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical

Block benches at the crossings
------------------------------

Run of d93c86c, schematic blocks with the extracted core of integrator 1 where a bench holds it
(settle and startup). Every row was met at every crossing and both speeds; the table gives the
worst value and where it fell.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
   * - ota1_gain
     - at least 55 dB
     - 59.0 dB
     - ff_hot_low, scan
   * - settling (extracted core)
     - at most 0.05 %
     - 0.0069 %
     - ss_cold_low_bcs
   * - ota1_phase_margin, ota1_cm_phase_margin
     - at least 60 and 45 deg
     - 72.5 and 85.2 deg
     - ss_cold_low_bcs and ss_cold_high, scan
   * - ota2_phase_margin, ota2_cm_phase_margin
     - at least 60 and 45 deg
     - 86.6 and 77.4 deg
     - ss_cold_low_bcs, scan
   * - startup
     - at most 16 clocks
     - 5 clocks
     - ss_cold_low_bcs, scan
   * - ota2_gain
     - at least 40 dB
     - 55.5 dB
     - ss_cold_low_bcs, scan
   * - ota2_time_constant
     - at most 250 ns
     - 224.7 ns
     - ff_hot_high_wcs
   * - flash_thresholds
     - at most 25 % of a step
     - 7.3 %
     - ss_cold_low_bcs and ff_hot_low
   * - dac_overlap
     - at most 1 fC
     - 0.38 fC
     - ff_hot_low
   * - bootstrap_stress
     - at most 1.6 V
     - 1.304 V
     - ss_cold_high
   * - bootstrap_droop
     - at most 20 mV
     - 12.5 mV
     - ff_hot_high_wcs

The startup runs end with the output common mode of integrator 1 between -6.0 mV (ss_cold_high,
scan) and +2.0 mV, and that of integrator 2 between +1.9 and +5.7 mV, inside the 10 mV band at every
crossing.

blk_bias prints each leg's current and the margin of its drain-source voltage over the model's
saturation voltage. In scan the scan legs keep 38 mV at slow_cold and ss_cold_low_bcs and 33 mV at
fs. The same figure reads -44 to -50 mV at fast_hot and the ff crossings for devices that cannot
leave saturation (XR2 is diode-connected), so in weak inversion it is no test of saturation, and
the gain rows above stand for it there. XPB, the lower device of the VBPC composite, sits in its
linear region by design at every corner.

Loop with mismatch
------------------

`make loop-mismatch` runs the loop at tt in scan at -0.45 V and +0.45 V with eight fixed mismatch
samples, through studies/loop_mismatch.toml. The offset of OTA1 and the mismatch of the input and
DAC arrays reach the mean code unshaped, apart from what the DWA's rotation shapes, so this is
where matching matters most for the mean-code row.

Loop runs of the schematic around the extracted core, studies/loop_mismatch.toml at tt in scan on
the circuit of d93c86c (the nominal run and eight samples at each input; the runs at +0.45 V were
repeated in full in one `signoff sim` run, and samples 1 to 5 gave the same mean-code errors as before). The
mean of the two errors is the part that acts as an input offset, half their difference the part
that acts as a gain error.

.. list-table::
   :header-rows: 1

   * - Sample
     - error at -0.45 V
     - error at +0.45 V
     - offset part
     - gain part
   * - nominal
     - +0.37 mV
     - -0.21 mV
     - +0.08 mV
     - -0.29 mV
   * - 1
     - -1.69 mV
     - -2.60 mV
     - -2.14 mV
     - -0.45 mV
   * - 2
     - -0.66 mV
     - -1.15 mV
     - -0.91 mV
     - -0.25 mV
   * - 3
     - +1.03 mV
     - 0.00 mV
     - +0.52 mV
     - -0.52 mV
   * - 4
     - +1.07 mV
     - +0.49 mV
     - +0.78 mV
     - -0.29 mV
   * - 5
     - +0.62 mV
     - -0.12 mV
     - +0.25 mV
     - -0.37 mV
   * - 6
     - -1.32 mV
     - -1.69 mV
     - -1.50 mV
     - -0.19 mV
   * - 7
     - +2.60 mV
     - +1.69 mV
     - +2.14 mV
     - -0.45 mV
   * - 8
     - +0.78 mV
     - +0.74 mV
     - +0.76 mV
     - -0.02 mV

Every sample stays within the +-4 mV of the mean-code row; the worst is 2.60 mV (samples 1 and 7).
The offset part has a standard deviation of about 1.3 mV over the eight samples, near OTA1's own
(ota1_dc's 30 samples give 3.29 mV at three sigma), so OTA1's input pair sets it. No sample had a
bubble, V2 stayed within 188 mV, and a run took 635 to 824 s of CPU with three to eight runs at a
time on the eight cores.
