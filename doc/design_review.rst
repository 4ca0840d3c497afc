Design review
=============

The plan was reviewed before any circuit existed, and again on a second reading of the plan and the specification. Each finding is kept below with its fix, its status and the run that shows it. The figures of the first two reviews are from the schematic, taken from one ``signoff run signoff/driver.toml`` (the run that ``make test`` makes) unless the row names ``make op-table``, which runs the operating-point bench at the four corners and writes the operating-point table. The later reviews name their runs, which use the drawn core extracted unless they say schematic.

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
     - loop bench: pm_diff_deg 71.6 (ff_cold) to 81.3, pm_cm_deg 70.0 to 75.0. These were read from the injected voltage alone, which hid part of the summing-node pole; finding M1 gives the margins from both injections. A pole table is not written yet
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
     - see C3 below
     - fixed
     - offset bench: sigma 2.08 mV over 30 seeds at tt (``signoff run signoff/driver.toml``)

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
     - fixed
     - wake bench, row ready_accuracy: 0.094 to 0.116 mV at the four corners (``signoff run signoff/driver.toml``), after C1
   * - S2
     - the followers' own loops are never shown stable
     - serious
     - injection at each shunt gate and node P, rows of 45 degrees; node P watched in the settle bench
     - fixed
     - aux bench: follower margins 64.7 (AuxN) and 47.2 (AuxP) degrees at ff_cold; settle bench: node P 0.054 mV peak to peak at worst

Review of the first circuit
---------------------------

The first circuit was read from its netlists, a clean-clone CI run and waveforms of single benches. Unless a row names another run, its figures come from ``signoff run signoff/driver.toml`` with the input stage, AuxN and AuxP drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - C1
     - wake bench at ss_cold: the preset has not converged at release, 2491 ns and 145.6 mV of ready error
     - serious
     - vpre booster during preset, vpre's sink on vbn, a 28 uA vbn leg, wider hold switches, CMFB loads of 86; the preset state printed 1 ns before release and bounded by the rows preset_hold, preset_outputs and preset_references
     - fixed
     - wake bench: wakeup 1237 to 1251 ns, ready_accuracy 0.094 to 0.116 mV, preset_hold 0.54 mV, preset_outputs 5.42 mV (ss_cold), preset_references 3.98 mV at worst. Start-up excursions beyond the rails stay open as ``preset_kick`` after three recorded attempts (``signoff sim design/design.toml kick``: MON gate 77 mV below vss and o1 243 mV above vdd, both at ff_cold)
   * - C2
     - AuxP margin read at the last crossing only, 39.7 deg at ff_cold
     - serious
     - worst margin over every 0 dB crossing and the gain margin, for both aux loops and both follower loops; AuxP shunt-gate capacitor from 35 to 40 um square (third attempt)
     - fixed, below the 60 deg budget
     - aux bench: AuxP margin 50.6 deg at ff_cold, 62.5 to 68.0 deg elsewhere; AuxP follower margin 55.0 deg at ff_cold; AuxP gain margin 6.2 dB at ff_cold on the schematic (``signoff sim signoff/driver.toml aux --corner ff_cold --schematic``)
   * - C3
     - offset sigma 3.23 mV over 30 samples against 3 mV
     - serious
     - per-device split (``make offset-split``); loads and copies at 40/1, half copies at 20/1, sinks and diodes at 60/1, pair at 160/0.5, Cf at 14.5 um square
     - fixed
     - offset bench: 2.08 mV at tt; split 2.14 mV at tt (pair 29%, loads 39%), 2.89 mV before (loads 43%, pair 31%)
   * - C4
     - doublet settling taken from a one-pole formula
     - minor
     - differential 1 uA current steps into X and Y with the loop closed; the formula and a one-sided step printed beside
     - fixed
     - aux bench: AuxN doublet 72.6 ns (tt), AuxP doublet 68.6 ns (ss_hot) at worst
   * - C4a
     - a one-sided step into X or Y excites the common-mode aux loop, which crosses near 24 MHz with about 53 deg
     - minor
     - none yet; with node P held by an ideal capacitor the step settles in 60 ns
     - open
     - aux bench on the schematic: ``aux_n_doublet_single_ns`` up to 121 ns, ``aux_p_doublet_single_ns`` up to 186 ns. The differential output does not show it (settle bench)
   * - C5
     - settling measured about the value 500 ns after the step, while a 0.15 to 0.20 mV tail lasts microseconds
     - minor
     - final values from the DC solution at either input level in the settle bench; the wake bench holds 7 us past ready
     - fixed
     - settle bench: tail_edge1_mv 0.20 (tt) to 0.32 (ss_cold) on the schematic; settling 93.9 to 121.8 ns
   * - C6
     - operating points only through ngspice's transient fallback
     - minor
     - nodesets from the rest bench (``scripts/make_nodesets.py``), chosen by supply, on the nets that the schematic and the extraction share
     - fixed
     - ``make op-table``: no fallback at the four corners, every node within 0.075 mV of the settled transient on the schematic; no fallback note from the loop and aux benches in ``signoff run signoff/driver.toml``
   * - C7
     - loop wiring typed twice in the loop and aux benches
     - minor
     - break points as pairs of the amplifier's ports, joined in the driver; the feedback network as its own subcircuit
     - fixed
     - loop and aux benches read the same figures before and after at tt and ff_cold

Review of the preset change
---------------------------

The vpre booster of C1 changed the architecture, so the plan (design notes, section "Preset with a booster on vpre") was reviewed on paper against the specification alone. A first reading took the booster pfet as diode-connected on its own drain, which the plan had not made clear. The plan now states that its gate sits on vpre. The findings of the second reading are below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - P1
     - during preset the CM loop is open, so a CMFB pair offset moves cm_ctrl away from its run value by the CMFB gain
     - serious
     - none; a switch on cm_ctrl to a replica would need a preset pin on the cmfb cell
     - open
     - ``signoff sim signoff/driver.toml wake --corner tt --samples 30``: cm_ctrl 3.3 mV sigma, 12.1 mV at worst against the 10 mV of preset_references; wake-up 1227 to 1259 ns and ready error at most 0.154 mV in every sample
   * - P2
     - a full-scale input steers the pair, so the o1 gates would carry the branch imbalance
     - serious
     - already in the design: the input short gate and the M-node short during preset
     - covered
     - wake bench, full-scale input held: preset_hold 0.54 mV at worst (ss_hot)
   * - P3
     - at the preset edge the MON gates share charge with vbn, so the booster sink and the vpre sink idle until vbn recovers
     - minor
     - none; the preset converges about 450 ns before release at ss_cold
     - accepted
     - wake bench: preset_references 2.54 mV at ss_cold; MON gate dip at the edge listed as ``preset_kick``
   * - P4
     - the rows read 1 ns before release and miss the charge that the hold gates inject at release
     - minor
     - none; the differential part cancels, and wake-up and ready accuracy are read after release
     - covered
     - wake bench: ready_accuracy 0.116 mV at worst
   * - P5
     - hold-gate leakage in power-down
     - minor
     - none needed
     - covered
     - supply bench: power-down current 1.66 uA at ff_cold, 125 C

Findings of the model bench
---------------------------

The model bench reads the loop with its own decks, and four of its results changed the design, the bench or the model. The figures of M1 to M3 are from ``signoff run signoff/driver.toml`` after the repair, with the drawn cells extracted; M4 names its own run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - M1
     - the loop bench read the loop gain from the injected voltage alone, which overstates the margin when the amplifier's input capacitance loads the summing node; with both injections the differential margin was 44.0 to 54.7 degrees against 60
     - serious
     - loop bench reads both loops from Middlebrook's voltage and current injections; Rc lengthened from about 0.4 to 1.5 kOhm, so that its zero lies in the left half plane near the crossover
     - fixed
     - loop bench: pm_diff_deg 65.4 (ff_cold) to 77.6 (ss_hot) with the crossover at 21.6 to 32.9 MHz, pm_cm_deg 76.0 to 83.1; settle bench: 74.3 to 95.1 ns (121.8 ns at ss_cold before)
   * - M2
     - the model has no overshoot after slewing, which a larger Rc brings, so its agreement shrinks as Rc grows
     - minor
     - Rc held at 1.5 kOhm, where every corner agrees within 15%; the model's slew is the mean rate from 20% to 80% of a 2 V step
     - accepted
     - model bench: settle_error_pct 3.4 (ss_cold) to 14.7 (ss_hot); with Rc at 1.8 kOhm (l=14) it read 17.7 at ff_cold
   * - M3
     - the agreement row follows slips in the output stage, because the model is rebuilt from the faulty circuit
     - minor
     - project row ``model_settling`` holds the model's own step to 200 ns; the planted fault types Cc ten times too large
     - fixed
     - faults: ``miller_capacitor_tenfold`` caught by ``model_settling`` at every corner
   * - M4
     - the model's shipped defaults, from an older cut, missed the transistors by 17.2% at tt
     - serious
     - defaults taken again from the tt model bench; project row ``model_defaults_agreement``
     - fixed
     - model bench at tt on 03090ac's circuits: 17.2% before, 10.7% after

Review of the built driver
--------------------------

The built driver was read from its netlists, a clean-clone run of the tests and single benches, and trials on a copy. The lock then gained the corner ff_hot (ff, 1.62 V, 125 C, passives low). The figures below are from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - D1
     - the DC gain falls to 107.9 dB at ff, 125 C, because the o1 pull-ups and the MON-gate pull-downs (l = 0.15, VGS = 0) leak across the node that the gain boost multiplies
     - serious
     - every device that is off in normal operation on o1, the MON gates, the M nodes and the summing nodes at l = 0.5 or more (the VGS = 0 pull-ups and pull-downs at l = 1); their drain currents in the operating-point table
     - fixed
     - ``signoff sim signoff/driver.toml loop --corner ff_hot``: aol_db 154.4 (107.9 before), margins 65.9 and 75.9 degrees unchanged; the stretch row of 130 dB at all five corners in ``signoff run signoff/driver.toml``; ``make op-table``: off currents at all five corners
   * - D2
     - the model agrees within 15% only just (14.7% at ss_hot), because its step has no undershoot after slewing
     - serious
     - three models with the Miller zero after the slew limit, an all-pass for the excess phase and a fitted input path, each fitted to the loop gain with the measured crossover and margin (design notes, section "Model agreement after slewing"); none reached the 5% aimed at, and the two-pole model stays. Rc is chosen on the transistors' settling (91.4, 93.9 and 93.3 ns at 1.2, 1.5 and 1.8 kOhm at tt)
     - open
     - ``signoff run signoff/driver.toml`` on a clean clone of f6c1f09: settle_error_pct 3.5 to 11.8 (ss_hot) at the five corners; ``signoff sim design/design.toml model`` at the five crossing corners: 4.2 (ss 1.98 V -40 C) to 8.4 (tt 1.70 V 70 C). The undershoot of 4.3 mV at 70 ns in the transistor step is linear in origin (0.06% in a 20 mV step) and the model does not carry it
   * - D3
     - a tail of 0.2 to 0.3 mV 150 ns after the step, which under mismatch takes half the band
     - minor
     - the source named by a 10 us hold: the MON gates recover through Rlarge (time constants 2.14 us at the output and 2.33 us at the gates); Rlarge doubled to about 800 kOhm; rows ``settling_tail`` and ``settling_tail_mismatch`` at 0.4 mV
     - fixed
     - ``signoff sim design/design.toml tail --corner tt``: 0.119 mV at 300 ns, time constant 4.24 us; settle bench at ff_hot: tail_mv 0.157, 0.210 at worst over 30 samples (0.294 and 0.391 before)
   * - D4
     - the loop-gain plot starts at 1 kHz and hides the DC gain and the slow pair
     - minor
     - the loop bench sweeps both loops from 1 mHz
     - fixed
     - ``make plots``: plot_loop.png from 1 mHz, 171 dB at tt
   * - D5
     - bias.spice marks devices "small", "minimum size" and "estimate" with no reason
     - minor
     - labels without a reason removed, the clamps given theirs
     - fixed
     - read of circuits/bias.spice
   * - D6
     - ``make plots`` stops on a fresh machine at a missing matplotlib
     - minor
     - the target checks for matplotlib, installs it with pip when it is missing and says so, and fails if it is still missing
     - fixed
     - ``make plots`` on a clean clone with an empty HOME and no matplotlib installed: it printed the install step and wrote the three plots

Review of the trim-mode plan
----------------------------

The plan of the chopped offset-trim mode was read against the specification and the built netlists before the cells were designed. Each finding below has its run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - T1
     - the latch's and the integrator's offsets lie outside the choppers, so they are not modulated
     - serious
     - the preamplifier's output current is stored on auto-zero sinks during reset and the integrator is reset to a copy level, so the latch sees the integrated difference behind a gain of 220 to 460; the latch's inputs are 16 um2 each
     - fixed
     - ``signoff sim signoff/driver.toml trim_sense``: threshold sigma at the driver's input over 5 samples 9.4 uV at tt and 23.1 uV at ss_cold against the 20 uV of the budget, until a split by device group showed the input chopper switches' edge charge as the cause; with blanking after every chop edge (design notes, Sense cell threshold and noise at ss_cold) 0.73 uV at tt and 3.44 uV at ss_cold, where the row ``trim_sense_threshold_sigma`` now also runs; no wrong decision at +/- 2 LSB at any corner or sample
   * - T2
     - the decision noise is budgeted at the pins, and no transient sees it
     - serious
     - every figure at the driver's input; the last two decisions integrate eight chop periods; the noise printed apart as a ``.noise`` estimate in two shares, the summing nodes (``trim_summing_noise``) and the sense preamplifier (``trim_sense_decision_noise``)
     - fixed
     - trim_record at tt: 12.1 uV rms from the summing nodes over eight periods; trim_sense at tt: 29.5 uV over four periods (20.9 uV over eight), 48.7 uV at ss_cold
   * - T3
     - a DAC current from the bias core is worth n kT/q at the pins and grows 1.7 times from -40 C to 125 C
     - serious
     - the unit current is vref_lo over a resistor of the bias core's kind, so it follows the pair's transconductance; the drift of a part trimmed at 27 C printed at both ends of the range
     - fixed
     - first cut, ``signoff sim signoff/driver.toml trim_dac``: LSB 42.97 to 44.32 uV over the five corners (ratio 1.03). Second cut, connected: t0 47.0 to 52.9 uV over the five corners (ratio 1.13), range 9.33 mV or more; drift of a nominal part +69.8 uV at -40 C and -24.3 uV at 125 C, of 8 samples -183 to +117 uV at -40 C and -67 to +89 uV at 125 C
   * - T4
     - chopper switches on sp and sn that hold about 0.9 V when off leak through Rf at ff_hot
     - serious
     - outside trim every input chopper switch is open and keepers hold the chopper's inner nodes at sp and sn, so each switch holds 0 V or the offset; every switch on sp and sn at l = 0.5
     - fixed
     - trim_sense at ff_hot over 5 samples: attach offset 0.026 uV at worst against 20 uV; offset bench at ff_hot over 30 samples: 2.097 mV sigma without the cell, 2.091 mV with it
   * - T5
     - a transistor search over 30 samples does not fit in CI
     - serious
     - the transistor search at five corners and three samples at tt (bench ``trim``); the 30-sample statistic from the trim record, the model fed with each sample's offset, DAC weight and sense threshold from its own transistor runs; ``make trim-record`` at every corner and ``make trim-sweep`` for the 30-sample transistor search
     - fixed
     - with the first DAC the transistor search ended 3.9 to 8.7 mV off at the five corners. With the second cut, ``make trim-sweep`` (the 30-sample transistor search at tt) read a sigma of 22.3 uV and a worst sample of 52.2 uV, and 22.5 and 55.4 uV from ready on after a second wake; its first eight runs ran out of signoff's 30-minute time-out on a loaded machine and were run again alone (``signoff sim signoff/driver.toml trim --corner tt --samples 7``). The trim record at tt in the clean-clone run: sigma 15.0 uV, worst 31.9 uV; 19 of the 30 samples end within 5 uV of the transistor search and 11 one decision apart (design notes, section "Trim DAC, second cut")

Findings of the trim-mode build
-------------------------------

Three faults were found while the trim cells were built and joined to the driver. Each has its run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - B1
     - the trim DAC's unit sinks (w = 1, l = 19, four in series) hold 25 pF on their gate line, charged by 0.5 uA, so the DAC reaches its current 35 us after power_on and a trimmed part wakes with its trim ramping
     - serious
     - two preset drives of the gate line tried and dropped (design notes, section "Trim DAC, first cut"); the second cut replaces the DAC (T6, T11)
     - fixed by the second cut
     - first cut, ``signoff sim signoff/driver.toml trim_dac_start``: 100% error at 1.2 and 3 us at every corner; the transistor search ended 3.9 to 8.7 mV off with the DAC connected. Second cut: see T6
   * - B2
     - the trim DAC loads each M node with 92 to 272 fF against 30 fF, which moved settling at ss_cold from 95.1 to 116.8 ns and the model agreement at ss_hot to 15.3%
     - serious
     - one cascode per side at three sizes tried and dropped; the second cut sources from vdd through one PMOS cascode per side (T7)
     - fixed by the second cut
     - ``signoff sim signoff/driver.toml trim_dac_load``; model bench at ss_hot: 15.26% with the DAC connected, 11.75% without
   * - B3
     - the o1 preset gates at l = 0.5 (the leakage rule) conduct less near mid-rail at 1.62 V and 125 C, and o1 sat 6.8 mV off vpre at release at ff_hot
     - serious
     - the gates three times wider (nfet 96 um, pfet 192 um)
     - fixed
     - ``signoff sim signoff/driver.toml wake --corner ff_hot``: preset_hold 2.28 mV (6.84 before, 0.71 with l = 0.15); loop at ff_cold: 65.0 degrees

Review of the trim-mode landing
-------------------------------

The landed trim mode was read with its first DAC, which stood off the M nodes. T6 to T8 are the first cut's failures, and T9 to T11 were found in the plan of the second cut. The second cut (design notes, section "Trim DAC, second cut") answers all six, and each has its run below. The figures are from the clean-clone run that the README names, unless a row names another run, with the drawn core extracted and the trim cells on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - T6
     - the first DAC reached its current 29 to 38 us after power_on, so the transistor search ended 3.9 to 8.7 mV off
     - serious
     - PMOS bit sources of a few um2 each on one gate line at l = 1, whose master diode carries about the whole array's current
     - fixed
     - ``signoff sim signoff/driver.toml trim_dac_start``: error at 1.2 us 0.003% at worst (ss_cold) against 1%, at 3 us 0.003% against 0.1%, within 0.1% by 0.43 us (ff_cold) to 0.99 us (ss_cold) after power_on; ``trim``: 6.1 to 25.7 uV after the search at the five corners
   * - T7
     - the first DAC loaded each M node with 116 to 272 fF
     - serious
     - the steering switches of each side join on one node, and one PMOS cascode (w = 4, l = 0.5) per side feeds the M node
     - fixed
     - ``trim_dac_load``: 2.03 to 2.96 fF at the reset code and with every bit on one side, at the five corners, against 30 fF; ``make op-table``: cascode VDS - VDSsat 870 mV at ss_cold, t9 source 196 mV; ``settle``: 101.6 ns at ss_cold and 96.7 ns at tt with the DAC connected
   * - T8
     - binary carries need the units matched to a fraction of a percent (67.3 uV step in one of 8 samples)
     - serious
     - ten bits of redundant weight (1 to 162 LSB, radix near 1.8) and a plain sign search; resolution and redundancy margin rows in place of the carry rows
     - fixed
     - ``trim_dac``: resolution 47.0 to 52.9 uV at the five corners and 59.9 uV at worst over 8 samples at tt against 62.5 uV; smallest margin 23.2 uV at the corners and 15.6 uV over the samples
   * - T9
     - the logic added 1 to a binary code, so with sub-binary weights a carry stepped backwards
     - serious
     - ``offset_trim.sv`` keeps or clears bits only; the half element is its own pin, off in every trial and on at the end; reset to RESET_CODE, the code nearest zero; per-bit weights in the model and the trim record
     - fixed
     - the unit tests, the sequencer co-simulation test (with its planted fault) and the trim record run in ``make test``; ``trim_record`` at tt in the clean-clone run: sigma 15.0 uV and worst 31.9 uV over 30 samples, and the nominal record 20.33 uV against 20.33 uV from the transistor search
   * - T10
     - an LSB unit in weak inversion matches at 15%, not 5%
     - serious
     - each bit its own device or stack of at least 8 um2; t4 to t0 and the half element as counts of identical fingers under one divider source
     - fixed for t5 to t9, open for the smallest bits
     - ``trim_dac`` over 8 samples at tt: relative to the sum of the weights, t9 to t2 spread by 1.0 to 4.7% sigma, but t1, t0 and the half element, whose divider fingers hold 1.5 to 4.5 um2, by 5.3, 7.2 and 8.0%; the margins hold (15.6 uV or more) and the resolution (59.9 uV at worst) is within 2.6 uV of its bound
   * - T11
     - the gate line slews, and a small-signal time constant hides it
     - serious
     - the gate line's large-signal charge from vdd held to 0.3 us at ss_cold by the master diode's current; row ``trim_dac_gate_charge``
     - fixed
     - ``signoff sim signoff/driver.toml trim_dac_start --corner ss_cold``: 0.195 us from 10% to 99% of the swing

Review of the whole driver drawn
--------------------------------

The bias block, the output stage, the CMFB, the trim DAC and the sense cell were drawn, each with its own configuration, and the driver's configuration now simulates all eight leaves extracted. The faults below were found while that was done, from the runs that each row names. Unless a row names another run, its figures are from the clean-clone run of commit 3d095da (``.ci/run``).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 6 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Run and figure
   * - W1
     - the bias core's pfets drawn as narrower fingers than the schematic's pass LVS but fall into another model bin, so vref_lo reads 1% low and ``trim_range_mismatch`` misses (7.913 mV against 8 mV at tt)
     - serious
     - the layout draws the schematic's finger widths (design notes, section "Narrow fingers in the bias core")
     - fixed
     - ``signoff sim signoff/driver.toml trim_dac --corner tt``: vref_lo and the DAC current within 0.1% of the schematic; trim_range_mismatch 8.49 mV, trim_resolution_mismatch 59.8 uV, trim_margin_mismatch 12.7 uV over 8 samples (bias and trim DAC extracted)
   * - W2
     - Magic counts metal 4 over a MIM as metal 4 over metal 3, which puts 166 fF across each Cc and 103 fF across each Cbat and takes the model agreement to 24.7% at ff_cold
     - serious
     - the output stage's MIM top plates are reached through a via-3 strip under a narrow strap (design notes, section "Metal over the MIM capacitors")
     - fixed
     - ``signoff sim signoff/driver.toml model``: agreement 12.5% at worst (tt) with the output stage extracted; in the clean-clone run 1.9 to 11.7% (ss_hot)
   * - W3
     - the drawn latch of the sense cell decides about 22 ns after latch at tt and later still on a falling decision at ss_cold, so ``trim_sense_decisions`` reads 4 and 2 wrong decisions
     - serious
     - a 30 uA latch tail, wider set-reset pfets and latch clock inverters, the decision trunk on its driver's side (design notes, section "Latch of the drawn sense cell")
     - fixed
     - ``signoff sim signoff/driver.toml trim_sense --corner tt`` and ``--corner ss_cold``: no wrong decision, nominal and over 5 samples; in the clean-clone run none at tt, ss_cold, ff_cold and ff_hot, but one at ss_hot (W11)
   * - W4
     - the extracted sense cell adds about 12 fF to each summing node, Rf Cf no longer matches Rin Cin, settling reads 123.4 ns at ss_cold and the model agreement 16.8% against 15%
     - serious
     - Cf at 15.3 um square (design notes, section "Lead capacitors with the drawn sense cell")
     - fixed
     - ``signoff sim signoff/driver.toml settle model`` at the five corners: settling 78.1 to 104.0 ns, agreement 1.9 to 11.7%; in the clean-clone run settling 98.2 ns at tt and 104.0 ns at ss_cold, 119.8 ns at worst over 30 samples, agreement 11.7% at worst
   * - W5
     - the planted faults on the bias, the Miller capacitors and the sense cell's demodulator patched the schematic alone, which LVS of the extracted leaf would now refuse before the row could miss
     - serious
     - each is one patch of the schematic and the layout script, rebuilt with ``make layout`` in the copy
     - fixed
     - the faults check of ``signoff run signoff/driver.toml`` in the clean-clone run: bias_startup_cut and miller_capacitor_tenfold caught by their rows; demodulator_inverted not judged, because its row already misses at ss_hot without it (W11), and it stands in ``signoff/pending``; in a copy with the patch the trim_sense bench at tt read 4 wrong decisions
   * - W6
     - no layout fault on the new cells
     - minor
     - two planted faults on the output stage: one Rlarge unit strapped by metal 1, and the battery capacitor's plates swapped
     - fixed
     - ``signoff run signoff/output_stage.toml`` in the clean-clone run: both caught by LVS (L = 732 against 671, and a top plate missing on o1p)
   * - W7
     - the summing-node and M-node budgets (20 and 30 fF) depend on where the sense cell and the DAC stand
     - serious
     - the sense cell under the input stage, turned towards its summing-node trunks, and the DAC across the M-node trunks; wire estimates between leaves from the placement (design notes, section "Placement of the leaves")
     - fixed
     - ``make placement``: vip and vin 7 fF, m_p and m_n 13 and 15 fF beside the DAC's own (``trim_dac_m_load`` 11.1 fF at worst, ff_hot); differential margin 63.1 degrees at ff_cold in the clean-clone run
   * - W8
     - with the sense cell extracted the transistor search at tt ends one decision further from zero
     - minor
     - none; the cause is not found (design notes, section "Trimmed offset with the drawn sense cell")
     - open
     - ``trim`` in the clean-clone run: 16.2 to 69.5 uV at the five corners and 15.9 to 67.7 uV over 3 samples at tt, against 20.3 uV at tt with the sense cell on its schematic in an earlier run with only the core extracted
   * - W9
     - with every leaf extracted the clean-clone run takes 78 min 32 s, above the 30 minutes asked of it, because each transistor search takes about 25 CPU minutes and the eight searches hold the cores
     - serious
     - the driver's leaves simulated with their parallel fingers merged (``make merged``), the search's clock a sine with a 2 ns step ceiling, KLU at 27 C in the DAC decks, lighter aux and model decks
     - open: within 120 minutes on 8 cores, not on 2
     - ``.ci/run`` on a clean clone of 3d095da: 78 min 32 s on 8 cores, 500 CPU minutes; the driver's checks of the rows took 3818 s and its faults 841 s. On a clean clone of 0a9dc79, with the same circuits: 106 min 19 s, 689 CPU minutes, rows 5267 s, faults 1045 s; on 57301f4: 137 min 42 s, rows 6728 s, faults 1466 s, above the 120-minute CI stop. On 2366ded, with the fix: 69 min 51 s, 443 CPU minutes, rows 3390 s, faults 693 s, the eight searches 45% of the run
   * - W10
     - the tool row ``extracted_mark``, signoff's "schematic" label on figures of benches whose cells were partly undrawn
     - minor
     - every leaf drawn; the row is taken out of ``signoff/pending``
     - fixed
     - ``spec/values.csv`` of the clean-clone run labels every transistor figure "configured" and none "schematic"
   * - W11
     - at ss_hot, with the bias extracted, the trim DAC stays off in its start-up bench (667651% against 1%) and the sense cell reads 10048 uV for one chop order with one wrong decision
     - serious
     - none yet; with the bias on its schematic both benches pass at ss_hot, and the DAC starts when either the bias or the DAC alone is on its schematic
     - open
     - the clean-clone run; ``signoff sim`` of trim_dac_start and trim_sense at ss_hot with one leaf at a time on its schematic (copies of the configuration); rows in ``signoff/pending``
   * - W12
     - the datasheet promised the trimmed residual over temperature at any supply
     - minor
     - the sentence names the trim supply and asks for a new trim after a supply change
     - fixed
     - none; a change of the datasheet alone
