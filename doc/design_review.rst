Design review
=============

The plan was reviewed before any circuit existed, and again on a second reading of the plan and the specification. Each finding is kept below with its fix, its status and the run that shows it. Every figure is from the schematic, taken from one ``signoff run signoff/driver.toml`` (the run that ``make test`` makes) unless the row names ``make op-table``, which runs ``signoff sim signoff/driver.toml op`` at the four corners and writes the operating-point table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - R1
     - CMFB on the first-stage load cancels in the class-AB mirror, so the CM loop gain is mismatch only
     - serious
     - cm_ctrl drives two pfets that add common-mode current into the MP diodes; the first-stage load is untouched
     - fixed
     - loop bench: pm_cm_deg 70.0 (ff_cold) to 75.0, CM loop gain at 1 mHz 37.4 dB (ss_cold) to 45.9 dB. The o1 spread over 30 seeds was run at tt only (offset bench, o1_diff_mv), not at ss_cold
   * - R2
     - AuxN, AuxP followers in triode at ff_cold
     - serious
     - cascode folded to the opposite device type, which shifts the shunt gate by one VGS; 2.5 pF at each shunt gate
     - fixed
     - make op-table: follower VDS - VDSsat 531 mV (AuxN) and 805 mV (AuxP) or more, cascodes 632 mV and 280 mV or more; aux bench: X - vref_hi 6.5 mV, Y - vref_lo -3.2 mV at worst
   * - R3
     - preset fights an overdriven amplifier, o1 off vpre at release
     - serious
     - input short gate, M nodes shorted by a nfet during preset, o1 held by transmission gates
     - fixed
     - wake bench: o1 - vpre at release -1.0 to 3.8 mV, MON gate - vbn -1.5 to 0.05 mV at all four corners
   * - R4
     - summing-node pole missing from the phase budget
     - serious
     - lead capacitor Cf of about 0.25 pF across each Rf
     - fixed
     - loop bench: pm_diff_deg 71.6 (ff_cold) to 81.3, pm_cm_deg 70.0 to 75.0. A pole table is not written yet
   * - R5
     - power-down keeps MOP on through vpre
     - serious
     - o1 pulled to vdd and the MON gate to vss while power_on is low, every bias output at its off rail
     - fixed
     - supply bench: ipd_ua 1.64 uA at ff_cold, 125 C (0.11 uA at ss_hot)
   * - R6
     - tail headroom at ss_cold
     - minor
     - pair W/L 160, tail of six 10/0.5 units
     - fixed
     - make op-table: tail VDS - VDSsat 73 mV at ss_cold; loop bench aol_db 137.1 at ss_hot
   * - R7
     - preset count shorter than the bias start-up allowed
     - minor
     - COUNT parameter, 56 cycles by default
     - fixed
     - wake bench: release 1163 ns after enable; startup bench: enable_start_ns 490 at worst
   * - R8
     - aux output range caps the class-AB current at ss_cold
     - minor
     - low-voltage output cascodes; MCN at 80/0.25 for a low VSG
     - fixed
     - make op-table: AuxN output 288 mV at ss_cold, its cascode 76 mV above VDSsat; AuxP output cascode 405 mV or more
   * - R9
     - loop gain read at 10 Hz
     - minor
     - read at 1 mHz with the loop closed
     - fixed
     - loop bench: aol_db 137.1 at ss_hot
   * - R10
     - settle step read as half size
     - minor
     - -0.8 V to +0.8 V and back, step printed by the measurement
     - fixed
     - settle bench: step_edge1_v 1.592 V and -1.592 V at tt (100 Ohm source against 20 kOhm)
   * - R11
     - slew budget
     - minor
     - Cc of about 4 pF, class-AB stage 2
     - fixed
     - settle bench: settle_ns 85.9 at ss_cold, 67.9 at tt
   * - R12
     - offset margin smaller than the sampling error
     - minor
     - loads and their stage-2 copies at 40 um2 each
     - open
     - offset bench: sigma 3.23 mV over 30 seeds at tt (listed)

Second review
-------------

Both cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - S1
     - ready has no defined meaning, so the converter could sample while the output is still at vocm
     - serious
     - ready rises 12 cycles after preset falls and falls with power_on; the wake bench bounds the output error from ready on
     - open
     - wake bench, row ready_accuracy: 0.03 mV at tt, ss_hot and ff_cold, 145.6 mV at ss_cold (listed)
   * - S2
     - the followers' own loops are never shown stable
     - serious
     - injection at each shunt gate and node P, rows of 45 degrees; node P watched in the settle bench
     - fixed
     - aux bench: follower margins 64.7 (AuxN) and 47.2 (AuxP) degrees at ff_cold; settle bench: node P 0.054 mV peak to peak at worst
