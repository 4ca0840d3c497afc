Design notes
============

Each entry is a failure met while the first-cut driver was built, with its cause and its fix. The figures come from ``signoff sim signoff/driver.toml BENCH --corner CORNER`` runs on the schematic.

PMOS threshold
--------------

A diode-connected pfet_01v8 of W=20 L=0.5 at 10 uA needs a VSG of 1.02 V at tt and 1.16 V at ss, -40 C (measured with a DC sweep of the kit's models). Every node one VSG below vdd therefore sits near 0.5 V at ss_cold and 1.62 V, which is far lower than the hand estimates of the plan assumed. The first-stage loads, MN and the output PMOS were given short channels (L of 0.25 to 0.5) and moderate current density to keep the M nodes and o1 above the NMOS stacks beneath them. The operating-point table confirms the margins at all four corners.

Slewing with an 8 pF Miller capacitor
-------------------------------------

With Cc near 8 pF the loop crossed over at 10.9 MHz with 91 degrees of margin, and the settle bench read 131 ns at tt, of which about 100 ns was slewing (16 V/us differential). The class-AB boost of stage 2 is bounded by Ib R_CMIN, about 0.12 V on the M nodes, so the slew current could not grow. Cc was cut to about 4 pF (44 um square). The crossover rose to about 21 MHz with 75 degrees of margin, and settling fell to 81 ns at tt.

Offset of the first-stage loads
-------------------------------

The offset bench read a sigma of 3.9 mV at the driver's input with 40/0.35 loads. Quadrupling the input pair's area changed it by only 0.1 mV, so the loads and their copies in stage 2 dominated. They were moved to 80/0.5 (40 um2 each), which brought the sigma to 2.8 mV and later, with the real bias block, 3.23 mV over 30 samples at tt. A larger pair at L=1 was tried and dropped, because its gate capacitance at the summing node slowed settling to 168 ns.

A sigma from 30 samples carries about 13% of its own uncertainty, so the offset was brought well below 3 mV. ``make offset-split`` shifts the threshold of each MOS in turn by 1 mV, weights the change of the output with the kit's threshold mismatch for that device's area, and prints the input-referred share of each group. In the kit's continuous models the mismatch is a threshold shift alone (delvto), so the split is exact to first order. With the old sizes it read 2.89 mV in all at tt, of which the loads held 43%, the pair 31%, the class-AB sinks and their diodes 16% and the stage-2 copies 5%. A load's share goes with its gm/Id and falls as 1/L at a fixed gate area, and its copy must keep the same geometry, whose gate area sets the M node pole. The following attempts were made, each with ``signoff sim signoff/driver.toml loop`` and ``settle`` at tt and ff_cold:

1. Loads, copies and half copies at L=1 with the old widths doubled the copies' gate area. The differential margin fell to 64.5 degrees at tt and 57.9 at ff_cold, and settling rose to 93.5 ns. Dropped.
2. Loads at 160/1 with the copies left at 80/0.5 keeps the gate area at the M nodes, but the copy current then depends on the threshold of a different length. The crossover moved from 25.5 to 36.8 MHz at tt. Dropped.
3. Loads and copies at 120/0.75 gave 60.0 degrees at tt and 52.3 at ff_cold. Dropped.
4. The sinks and their diodes at 60/1 (the same W/L, four times the area) cost 4 degrees and no settling time. Kept.
5. Loads and copies at 40/1 and half copies at 20/1 keep the copies' gate area and double their overdrive. The margins stay at 76.2 degrees (tt) and 71.7 (ff_cold), the copy VSD - VDSsat is 141 mV at ss_cold, and the split falls to 2.49 mV. Kept.
6. The input pair at 160/0.5 then holds the largest share. It adds gate capacitance at the summing node, so the lead capacitors Cf grow from 11 to 14.5 um square to keep Rf Cf = Rin Cin. Settling at tt is 94 ns against 68 ns before (a sweep of Cf from 11 to 16 um gave 119 to 93 ns, with the best near 15 um). Kept.

With these sizes the split reads 2.14 mV at tt, and the offset bench reads a sigma of 2.45 mV over 30 samples at tt and ff_cold and 2.55 mV at ss_cold (``signoff sim signoff/driver.toml offset --corner CORNER``), 15% to 18% below the limit. With the input stage drawn, its R_CMIN split into four units each and the cell extracted, ``signoff run signoff/driver.toml`` reads 2.08 mV at tt, where every finger of the extracted netlist takes its own mismatch draw. The cost is settling time, which grew by about a third at every corner and still leaves 40% of the 200 ns.

AuxN output floor at ss_cold
----------------------------

The AuxN output sat at 0.185 V at ss_cold, below the 0.25 V floor of its output cascode, and its gain fell to 38 dB. MCN needed a VSG of 1.14 V at 30 uA. MCN was widened to 80/0.35, which brought the AuxN output to 0.258 V, and later shortened to 80/0.25, where the kit's pfet threshold is about 80 mV lower. The AuxN output now sits at 288 mV at ss_cold with its cascode 76 mV above VDSsat. Tying MCN's body to X as well was tried first: it added the well capacitance to node X, and the AuxN loop then rang at 118 MHz at ff_cold (settle bench 497 ns, aux bench phase margin of -3 degrees on the real leaves). The body was returned to vdd.

Aux bench fixture
-----------------

The first aux bench loaded the aux amplifiers with a copy of stage 2 at the planned sizes. It read 72 degrees at ff_cold while the real driver rang, because stage 2 had changed since. The loop and aux testbenches then composed the driver from its leaves but retyped its wiring. Now the amplifier carries its loop break points as pairs of ports (cm_out and cm_ctrl, gcn_n and gcn_n_gate, gcp_n and gcp_n_gate), which the driver joins, and the feedback network is a subcircuit of its own. Both testbenches instantiate the amplifier and the feedback network and open only the pair they inject into. The aux outputs are opened on side n because the operating-point testbench probes gcn_p and gcp_p inside the amplifier. The move left every loop and aux figure unchanged at tt and ff_cold (``signoff sim signoff/driver.toml loop`` and ``aux``, for example pm_diff_deg 71.58 and aux_p_pm_deg 39.68 at ff_cold, before the offset repair). Since the loop testbench now holds the real lead capacitors Cf, the differential margin it reads rose with the larger Cf of the offset repair (81.7 degrees at ff_cold in ``signoff run signoff/driver.toml``).

Follower loop compensation
--------------------------

With 100 fF at the shunt gate the flipped voltage followers' own loops had 14 to 16 degrees of margin, because the aux loops move node P. A 35 um square MIM capacitor (about 2.5 pF) at each shunt gate brings that margin to 68 degrees or more at all four corners, with a crossover of 7 to 12 MHz.

Preset switches at 1.62 V
-------------------------

At ss_hot the wake bench read o1 611 mV away from vpre at the release edge, and 385 mV at ss_cold. The o1 preset switch was a single nfet. With its body effect it is off at mid-rail on a 1.62 V supply, so stage 2 pulled o1 towards vdd. A pfet beside it, forming a transmission gate, fixed ss_hot (27 mV). At ss_cold the input short gate fails for the same reason: a nfet with its body effect and a pfet with a VSG threshold near 1.15 V cannot both conduct at 0.81 V. The M nodes sit one VSG below vdd, about 0.49 V at ss_cold, where a nfet conducts well, so a switch across them now removes the first stage's differential drive during preset. The wake bench then reads o1 within 4 mV of vpre and the MON gate within 2 mV of vbn at every corner.

Ringing after release at ss_cold
--------------------------------

With the preset switches fixed, the wake bench still read 2494 ns at ss_cold. After release the differential output rang at about 15 MHz with a slowly decaying envelope for about 1.2 us, while the AuxN output swung around its 0.25 V floor. Two attempts raised the AuxN output without changing the wake figure: MCN at 160/0.35 (2490 ns), and MCN at 80/0.25, which lifts the AuxN output to 288 mV at ss_cold (2491 ns). The second size is kept for its headroom. The ringing came from the preset state, which had not converged at release (next section).

Preset convergence at ss_cold
-----------------------------

The wake bench read 2491 ns and a ready error of 145.6 mV at ss_cold, because the preset state had not converged when preset fell at 1266 ns. The o1 nodes were pulled from vdd only by the 15 uA vpre leg, and vbn, kicked to -0.31 V through Cbat, recovered on its 7 uA leg. Each attempt below was run with ``signoff sim signoff/driver.toml wake --corner CORNER``, and the first three figures were read about the value at 2.6 us.

1. The booster of the next section, the 28 uA vbn leg and 32 um output hold nfets gave 1225 ns and 0.033 mV at ss_cold. Before release the outputs were 11 and 17 mV off vocm, and cm_ctrl was 16 mV off its run value.
2. Output hold nfets at 96 um brought the outputs to 6.6 and 8.9 mV off vocm. At ss_hot o1 was 4.2 and 5.0 mV off vpre, because the 8/16 o1 gates are about 1.6 kOhm at 0.85 V and 125 C.
3. Output nfets at 192 um and o1 and booster gates at 32/64 held at the four corners, but a scan of supply and temperature read vpre 10.6 mV and cm_ctrl 10.7 mV off their run values at ff, 1.98 V, 125 C. vbn sat 2 to 3 mV above nbias, which made the booster's sink stronger than the leg's.
4. The vpre leg's sink moved to vbn and the CMFB loads widened to 86. Over 17 points of supply and temperature every preset node was within 5.4 mV and wake-up took 1214 to 1227 ns. With the final value taken 7 us after ready, the ready error was at most 0.10 mV.

With the drawn core extracted, ``signoff run signoff/driver.toml`` reads wake-up in 1237 to 1251 ns and a ready error of 0.094 to 0.116 mV at the four corners. Two brief excursions beyond the rails remain at power-up. They are described under Excursions at power-up.

Excursions at power-up
----------------------

When power_on and preset rise together, the o1 gates close on vpre and the MON gates are released from vss while the bias core is still off. The pfets of the o1 and booster gates draw their channel charge from o1 and vpre, and the booster drains, left near vss in power-down, share charge with vpre, so o1 falls by about 80 mV. The MON gates float with vbn at that moment and follow o1 through Cbat. When the core starts a few hundred ns later, vbn rises to its level in a few ns, the closed Rlarge short lifts the MON gates with it, and Cbat lifts o1 and vpre above vdd before the vbn-biased sinks of the vpre leg and the booster conduct. Both excursions are read by ``signoff sim design/design.toml kick --corner CORNER`` (the lowest MON gate below vss and the highest o1 above vdd, up to 1.6 us).

Before any change the bench read 116 and 215 mV at ss_cold, 103 and 237 mV at ff_cold, 65 and 219 mV at tt, and 57 and 192 mV at ss_hot. The attempts were:

1. A weaker Rlarge short (1/0.5 in place of 4/0.15), from the wake bench before the kick bench existed. The o1 rise fell to 80 mV, but the MON gates dipped to -0.11 V as o1 fell and took about 100 ns to settle, so it was reverted.
2. Pfets that hold both booster drains at vdd in power-down (1/0.15, gate power_ok). The dip fell to 55 mV at ss_cold and 77 mV at ff_cold, and is unchanged at tt and ss_hot (64 and 56 mV). The o1 rise is unchanged (225 mV at ss_cold, 243 mV at ff_cold). Power-down current is unchanged at 1.66 uA, and the wake rows at ss_cold are unchanged (1251 ns, ready error 0.10 mV). This change is kept.
3. A third inverter for the MON-gate pull-down, so that it lets go only after the Rlarge short has closed. Neither figure moved, so it was reverted.
4. Attempt 2 with the weaker short of attempt 1. The o1 rise fell to 91 mV at ss_cold and 87 mV at ff_cold, but as the core started the booster sink pulled o1 from vdd to 0.63 V within 4 ns and dragged the loosely held MON gates to -124 mV at ss_cold and -164 mV at ff_cold, so it was reverted.

The battery must move from about vdd to about -0.15 V (o1 at vpre, 0.55 V, and the MON gate at vbn, 0.70 V, at ss_cold) while both ends stay inside the rails, and before the core starts no sink on o1 or vpre conducts. Neither excursion reaches a junction's forward voltage. The finding stays open as ``preset_kick`` with the figures of attempt 2.

Preset with a booster on vpre
-----------------------------

While preset is high, o1p and o1n are pulled from vdd to vpre, and each battery moves from vdd to vpre - vbn, about 4 pC a side. The vpre and vbn legs alone (15 uA and 7 uA) cannot move that charge within the 56-cycle count at ss_cold, and an output hold switch at vocm barely conducts there. The preset is therefore built as follows, with the count and the order of preset and release unchanged.

The output stage holds a vpre booster, eight copies of the vpre leg at its current density: a 160/0.25 pfet with its gate on vpre and a 120/0.5 nfet sink with its gate on vbn. Each drain is joined to vpre by its own transmission gate that preset closes, so the pfet is diode-connected through its gate while preset is high, and the booster adds 120 uA of drive in either direction during preset and draws nothing outside it. Because both gates sit on the references themselves, the drop across the gates shifts only the drains and not the booster's current. The sink of the vpre leg in the bias block is biased from vbn rather than nbias, like MON and the booster sink, so the booster settles at the leg's own voltage and vpre copies MOP at the current that MON carries. The vbn leg carries 28 uA instead of 7 uA.

The o1 gates and the booster gates are 32/0.15 nfets beside 64/0.15 pfets. The output hold gates are 192/0.15 nfets beside 16/0.15 pfets, because near vocm at 1.62 V and -40 C only the nfet conducts, in weak inversion, and it carries the imbalance of the output pair and the current of the feedback network.

The CMFB node (cm_ctrl) is held through the outputs. With both outputs at vocm the CMFB pair is balanced, and its loads are 86 wide instead of 80, which centres the balanced level of cm_ctrl on its run value over supply and temperature. A switch on cm_ctrl itself would hold the same balanced level, and would need a preset pin on the cmfb cell.

The wake bench prints the preset state 1 ns before release: each o1 against vpre, each MON gate against vbn, each output against vocm, and vpre, vbn and cm_ctrl against their values at the end of the run, 7 us after ready. Three rows of the project's own review bound them.

.. list-table::
   :header-rows: 1

   * - Row
     - Nodes
     - Limit
   * - preset_hold
     - o1 - vpre and MON gate - vbn, either side (switches with no DC current)
     - 3 mV
   * - preset_outputs
     - output - vocm, either side
     - 10 mV
   * - preset_references
     - vpre, vbn and cm_ctrl against their settled values
     - 10 mV

AuxP phase margin at ff_cold
----------------------------

The aux bench reads the worst phase margin over every 0 dB crossing and the gain margin over every crossing of -180 degrees, for both aux loops and both follower loops. With a 35 um square shunt-gate capacitor, AuxP had 38.7 degrees at ff_cold with a single crossing. Its follower loop crossed over at 19.5 MHz with 5.1 dB of gain margin and reached -180 degrees at 32 MHz, at the AuxP crossover of 30 MHz, so the follower's peaking dented the AuxP loop gain (``signoff sim signoff/driver.toml aux --corner ff_cold``). Two earlier attempts on the AuxP output capacitor (74 fF: 33.3 degrees, 18 fF: 35.3 degrees) did not touch this. The third attempt moved the follower's crossover down with a larger shunt-gate capacitor. At 50 um square AuxP had 65.2 degrees, but the shunt gate was still moving when preset ended at ss_hot. It starts near vdd at power-up and is pulled down by a net 3 uA, and wake-up there rose from 1226 ns to 2496 ns (wake bench, ss_hot). At 45 um wake-up was 1794 ns with 32 mV of ready error. The capacitor is 40 um square, which gives 51.3 degrees at ff_cold and 63.0 to 68.9 degrees at the other corners on the schematic, with the follower margins at 63.5 degrees or more and 6.2 dB of AuxP gain margin. With the drawn AuxP extracted, ``signoff run signoff/driver.toml`` reads 50.6 degrees at ff_cold and a follower margin of 55.0 degrees. A wider margin would need the shunt gate held near its operating point during preset.

Doublet settling
----------------

The doublet rows read the recovery of X and Y from a 1 uA current step with the driver's loop closed, no longer ln(2000)/(2 pi f). The step is differential, and the time is read when the node comes back within 1/2000 of its peak excursion. On the schematic the worst figures were 54.2 ns for AuxN and 48.5 ns for AuxP (ss_hot), against 42.8 and 59.3 ns from the formula. A step into xp or yp alone also excites the common-mode aux loop. Above the follower's crossover, node P follows about two thirds of a common-mode input swing, so that loop crosses over near 24 MHz with about 53 degrees, and Y rings at about 25 MHz. Such a step needs up to 121 ns on AuxN and 186 ns on AuxP, and both figures are printed beside the rows (``aux_n_doublet_single_ns``, ``aux_p_doublet_single_ns``). With P held by an ideal capacitor the same step settles in 60 ns. A capacitor from P to the rail (387 ns, follower margin 41 degrees) and more follower current (160 ns) did not help. The differential output does not show this ringing.

Final value of the settle step
------------------------------

The settle bench took its final value 2 ns before the next edge, 500 ns after the step. A run with a 5 us hold showed a tail of 0.15 to 0.20 mV after that point, because Rlarge recharges Cbat with a time constant near 1 us after the output stage has moved. The bench now solves the operating point at both input levels before the transient and measures the band about those values. The tail that the held value had not shed (``tail_edge1_mv``) reads 0.20 mV at tt, 0.32 mV at ss_cold, 0.23 mV at ss_hot and 0.17 mV at ff_cold, and settling grew by about 1 ns (94.9 ns at tt).

Operating points
----------------

The settle, offset and noise benches reached their operating point only through ngspice's transient fallback at ss_cold and ff_cold, because gmin and source stepping both failed. A raised iteration limit (itl1 of 1000) did not help. Nodesets from the rest bench, the driver held at rest for 10 us, make Newton converge directly. Nodesets from tt alone were too far from the ss_cold and ff_cold states, so ``scripts/make_nodesets.py`` writes each node with three values (from ss_cold, tt and ff_cold) and lets the supply choose. ngspice's ``.if`` around ``.include`` broke the kit's parameters (undefined parameter rrdl), so the choice is a conditional expression in each nodeset. The operating-point table compares every node with the transient's settled state.

Drawn core
----------

The input stage, AuxN and AuxP are drawn by ``layout/draw_core.py`` into ``build/gds`` (``make layout``). Each cell is a stack of device rows, every row centred on one axis with a substrate or well tie beneath it and a channel of metal-2 tracks above. Source, drain and gate contacts rise on metal 1 to the track of their net, and nets that leave a channel run on metal-3 trunks at the cell's sides. The trunks of the two signal halves stand on opposite sides, with supply trunks between unrelated signals. All device sizes are read from one table at the top of the script, and the interleaving follows the finger counts.

The input pair is a cross-quad of two-finger units (abba over baab) on a shared tail diffusion, with one dummy gate tied to tail at each row end. The loads and their stage-2 copies are interleaved in abba order in one row each. Each R_CMIN is four res_high_po units of 0.69 by 7.6 um, two parallel pairs in series, so its resistance equals one unit. The eight units are interdigitated abba abba about the pair's axis, with a dummy unit tied to vss at each end. In AuxN and AuxP the p-side half is drawn left of the follower and the n-side half is its mirror image on the right, as are the compensation resistors and capacitors. The 35 um follower capacitor sits on top.

DRC and LVS of the drawn core
-----------------------------

- Landing pads of the same net 0.44 um apart left a 0.135 um metal-1 notch (m1.2). The notch is now filled.
- LVS merged the interdigitated units into W=1.38 L=15.2 against one 0.69 by 7.6 resistor in the schematic. The schematic now lists the four units of each R_CMIN.
- The two AuxN wells on qp and qn stood 0.8 um apart (nwell.2a). Segments with their own well get 1.5 um more space.
- The 24 um AuxN pfet fingers reached more than 15 um from a tie (LU.3 in Magic). Rows with fingers over 12 um get a second tie above the gate straps, reached from the row ends.
- Finger widths that are not a multiple of 10 nm put vertices off the 5 nm grid after a resize. Finger widths and centring offsets are now snapped to the grid.

Extraction
----------

The first drawing used the first-cut sizes of the input stage. With full-height trunks 0.4 um apart, neighbouring trunks coupled 14 fF (o1p to vin) and m_n to m_p 40 fF, and ``signoff run signoff/input_stage.toml`` read 108.5 ns of settling at ss_cold. Trunks were cut to the span of their connections, the halves moved to opposite sides and supply trunks put between them, which gave 93.3 ns. The remaining step from 67.9 to 82.3 ns at tt came from coupling between signal nets (the same run with those couplings dropped read 68.7 ns). The coupling raises the ringing after the step, from 0.47 to 1.18 mV at 180 ns, so the 0.8 mV band is entered one half-period later.

In the first AuxP drawing the input pair and follower stood in a well on p as wide as the cell, which put 172 fF on p. ``signoff run signoff/driver.toml`` then read 26.1 degrees of follower margin at ff_cold (47.2 degrees on the schematic). The well was cut to one diffusion with the shunt halves beside it in their own vdd wells (p down to 31 fF, 35.6 degrees in ``signoff sim signoff/driver.toml aux --corner ff_cold``). The nfet row was moved next to it so that gcp_p and gcp_n stay short, and the compensation capacitors were placed beside their resistors. The margin is then 37.1 degrees at ff_cold. Schematic runs with added loads show about 6 degrees lost for every 12 fF on gcp_p and gcp_n, where the drawn cell puts about 21 fF.

Gain at the fast, hot, low-supply crossing
------------------------------------------

``make crossings`` met every binding row at the five crossing corners with the drawn cells extracted, but the DC gain at ff, 1.62 V, 125 C with low passives read 107.9 dB, 2.9 dB above the limit and below the 130 dB stretch row. There the operating-point bench (``signoff sim design/design.toml op --corner ff_hot_1v62 --schematic``) puts MN only 38 mV above VDSsat, because the offset repair doubled the overdrive of the loads and their copies. A larger PTAT current out of the vref_hi tap (xmhi_ptat at 8.4 um instead of 7) lowered X by about 30 mV and raised MN's margin to 70 mV, but the gain only rose to 108.1 dB, so MN is not what limits it, and the AuxN output cascode fell from 72 to 34 mV above VDSsat at ss_cold. The tap was left as it was. The crossing stays listed in the crossings table.

Loop gain from the injected voltage alone
-----------------------------------------

The loop bench read the differential loop gain as the ratio of the voltages on either side of a source in series with each amplifier input, and put the margin at 82 to 91 degrees. The model bench, which injects a current into the summing nodes as well and combines both ratios (Middlebrook), read 49.3 degrees at tt, 53.9 at ss_cold, 54.7 at ss_hot and 44.0 at ff_cold (``signoff sim signoff/driver.toml model --corner CORNER``). Near the crossover the amplifier's input capacitance is not small against the summing node's impedance, so the voltage ratio alone reads too much gain and phase, and it also hides the summing-node pole that the lead capacitors only partly cancel. Three results agree with the lower figures. The closed-loop response divided by T/(1+T) is then a single pole, a fit to the closed-loop ac alone gives about 50 degrees at tt, and the step overshoots by 57 mV after slewing at ff_cold and rings near 30 MHz. The loop bench now reads both the differential and the common-mode loop from both injections. The common-mode margin moved by about 2 degrees (66.4 at tt, 62.6 at ff_cold).

The loop was then short of the specification's 60 degrees at every corner. The attempts below were read with the loop bench at tt and ff_cold.

1. The lead capacitors Cf at 10, 18 and 22 um instead of 14.5 um gave 39.3, 51.5 and 49.4 degrees at tt, because a larger Cf also raises the crossover. Cf was kept.
2. The Miller resistor Rc, about 0.4 kOhm (l=3) near 1/gm of the output pair, was lengthened so that its zero moves into the left half plane near the crossover. At l=6, 10, 14 and 18 the margin read 58.0, 67.8, 74.0 and 72.2 degrees at tt and 52.2, 61.6, 68.2 and 69.5 at ff_cold, with the crossover rising from 22 to 44 MHz.
3. Rc at l=8 with Cc at 48 um met 63.1 degrees at worst, but settling rose to 131 ns at ss_cold and the model's agreement missed at tt (22.6%).

A larger Rc holds a larger drop while the output slews, and the output overshoots when slewing ends (10.5 mV at ff_cold with l=14, about three times the small-signal overshoot). The model has no such term, so its agreement fell as Rc grew: 13.9, 4.5, 3.8 and 17.7% at tt, ss_cold, ss_hot and ff_cold with l=14. Rc at l=12 (about 1.5 kOhm) is the chosen value. It meets every row at the four corners, and both the settling and the margins are better than with the first Rc.

The model's slew limit was also taken as the steepest 2 ns slope of its 2 V step, which reads about 50% above the mean rate over the step. It is now the mean slope between 20% and 80% of that step. A model with a lead section for the Miller zero after the slew limit, fitted to the loop gain, agreed to 5.6, 15.2, 21.4 and 16.6% with l=14 and was not kept, because the fit moved the zero from 17 to 51 MHz across the corners.

Model fault and the agreement row
---------------------------------

The model follows slips in the output stage. With the first Rc, Cc halved read 16.6% (tt) and 15.2% (ff_cold), Rc shorted 17.8% and 6.3%, Rlarge a hundred times too small 0.6% and 6.9%, and Cc at four times its value 4.3% and 5.2%. The agreement row therefore cannot catch such a slip at every corner. The planted fault types Cc ten times too large, and the project's row ``model_settling`` holds the model's own step to the specification's 200 ns, which the fault misses at all four corners (449 to 789 ns with the first Rc).

Simulator limits
----------------

ngspice does not expand control variables inside ``@device[param]`` probes, so the operating-point bench is typed out by ``scripts/make_op_bench.py``. Its ``meas`` command does not read noise plots, so the noise bench takes the density from a one-point sweep at 100 kHz. The co-simulated sequencer cannot be reset between two transients in one ngspice session, so the wake bench runs one transient.

Trim time against its budget
----------------------------

The trim time from ``trim`` to trim_done is budgeted at 20 us and bounded at 25 us. With a window of four chop periods
(1.28 us) for every decision a search takes 963 cycles, and the sequencer bench's trim run read 19313 ns. Longer
windows for the last decisions were then tried in the same run: eight periods for the last decision read 20593 ns, and
eight periods for the last two read 21873 ns. The last two decisions set the two lowest bits of the code, and the decision noise
of 29 to 43 uV rms in a 1.28 us window is as large as half an LSB (31 uV), so the longer window on both is kept. The search meets the 25 us bound and is 1.9 us over the budget. Shorter settle or reset phases would win the time
back, but neither has been measured against the transistor sense cell yet.

With the second cut of the trim DAC the settle phase was cut from 32 to 16 cycles, which pays for the tenth decision. The settling of a trial code was not measured on its own, but the transistor search meets its rows with the shorter phase (section "Trim DAC, second cut"). A search of ten decisions takes 20.8 us in the sequencer bench (``tests/sequencer_bench.sh``) and 21.8 us in the transistor trim bench, where trim rises during the wake-up and the search waits for ready. Both meet the 25 us bound, and the search stays 0.8 us over the 20 us budget.

Constant functions in the flow's Yosys reader
---------------------------------------------

The first ``offset_trim`` returned the larger of two counts from a constant function with ``return``. Icarus took it,
and the flow stopped in its first Yosys step with a syntax error at that line. The function now assigns its result to
its own name, which both readers accept.

Wildcard instances of the model
-------------------------------

The model's hold test in ``tests/test_model_bench.py`` connects the model with ``.*``, and it stopped elaborating when
the model gained the decision output, because a wildcard connection needs a signal of the same name for every port
that has no default. The test now declares decision. The model's trim_code and latch inputs have default values (code
512 and latch low), so every named instantiation that leaves them out still elaborates and runs untrimmed.

Gain at ff and 125 C
--------------------

The fifth corner, ff_hot (ff, 1.62 V, 125 C, passives low), read 107.9 dB of DC gain while every other corner read 134.8 dB or more. The power-down pull-ups on o1 and the MON-gate pull-downs were pfets and nfets of l = 0.15 at VGS = 0, and at ff and 125 C their subthreshold leakage loaded the node that the gain boost multiplies. Every device that is off in normal operation and touches o1, the MON gates, the M nodes or the summing nodes is now drawn at l = 0.5 or more (the pull-ups and pull-downs at l = 1, the preset switches, the Rlarge short and the input and M-node shorts at l = 0.5). ``signoff sim signoff/driver.toml loop --corner ff_hot`` then read 154.4 dB, with the margins unchanged (65.9 and 75.9 degrees), and the wake bench at ss_cold kept its figures (wake-up 1231 ns, preset_hold 0.35 mV). The operating-point table lists the drain current of each of these devices at every corner.

Slow tail after a step
----------------------

The settle bench reads its final value from the DC solution, and 150 ns after a 1.6 V step the output still sat 0.20 to 0.32 mV away from it. The design bench ``tail`` (``signoff sim design/design.toml tail --corner tt``) holds one step for 10 us. With Rlarge of about 400 kOhm the output error decayed with a time constant of 2.14 us, and the MON gates' difference, 10.3 mV away from its DC value 1 us after the step, recovered with 2.33 us. The tail is therefore the MON gates returning to vbn through Rlarge after the step has moved o1 and, through Cbat, the gates with it. The loop gain at the frequency of that pole divides the tail, so the tail shrinks as the pole moves down.

Over the 30 mismatch samples of the offset row the tail reached 0.391 mV at ff_hot (sample 17), half of the 0.8 mV band. Rlarge was doubled to about 800 kOhm (l = 732). The tail bench then read a time constant of 4.24 us (gate 4.60 us) and 0.119 mV at 300 ns at tt, and the settle bench read 0.157 mV nominal and 0.210 mV at worst over the samples at ff_hot. Wake-up at ss_cold stayed at 1231 ns with a ready error of 0.046 mV, because the preset shorts Rlarge while Cbat charges. The rows ``settling_tail`` and ``settling_tail_mismatch`` hold the tail to 0.4 mV, half of the band, from 200 ns after the step on, at every corner and on every sample, and ``settling_mismatch`` holds each sample's settling to 200 ns. The tail was read from 150 ns at first. With the sense cell attached, one sample at ss_cold still slewed 40 ns longer than the nominal part and settled in 139.7 ns, so 150 ns fell inside its linear settling (0.64 mV). The tail is now read from the settling limit, and the slower samples are held by their own row.

Model agreement after slewing
-----------------------------

The model matched the transistor step within 15% at every corner, but only just at tt (13.4%, 14.6% once Rlarge was doubled) and ss_hot (14.7%), and Rc had been held at 1.5 kOhm partly for that agreement. Three further models were built and run with ``signoff sim signoff/driver.toml model`` at tt and ss_hot:

1. The Miller resistor's zero and the output pole placed after the slew limit, so that the output leads the slewing stage, with an all-pass for the excess phase of the input and M-node poles. The four sections were fitted to the loop gain from a tenth of the crossover to three times it (3.4% rms on the logarithm), then set to give the measured crossover and phase margin exactly. tt read 10.4%, ss_hot 20.3%.
2. The all-pass moved ahead of the slew limit, where the input and M-node poles act. tt read 12.1%.
3. The input pole and an all-pass on the signal path fitted to the closed-loop response over the model's own loop gain (0.8% rms). tt read 17.6%.

A harder slew limit than the tanh (a knee of order 4 and 8) moved tt by less than 2 ns. None of these reached the 5% aimed at, so the model keeps its two-pole loop. The cause was read from the runs: the transistors' step undershoots by 4.3 mV at 70 ns after slewing and recovers with a time constant near 12 ns, which sets their 0.05% time (93.9 ns at tt). A 20 mV step undershoots as well, by 0.06%, and the step computed from the closed-loop ac response alone shows the same undershoot, so the mechanism is linear and the slewing enlarges it. The loop gain's |T| f dips by 6% between 5 and 20 MHz, which is the likely source, and no fitted set of sections above reproduced it. The Miller resistor is not its cause: at 1.2, 1.5 and 1.8 kOhm the transistors settle in 91.4, 93.9 and 93.3 ns at tt, with undershoots of 9.0, 4.3 and 1.8 mV. Rc stays at 1.5 kOhm, now chosen on the transistors' own settling and margin. With the final driver (the trim DAC off, the o1 preset gates widened) the agreement reads 3.5 to 11.8% at the five corners and 4.2 to 8.4% at the five crossing corners of ``design/design.toml``.

Sense cell threshold and noise at ss_cold
-----------------------------------------

The trim_sense bench met its rows at every corner, but at ss_cold the spread of the integrator's threshold over five mismatch samples was 23.1 uV sigma at the driver's input (both chop orders averaged), against the 20 uV of the trim budget, and a single chop order reached 37.6 uV. At ff_hot one order of one sample read 43.2 uV while the mean of the orders stayed at 8 uV. Two causes were first suspected. The integrator is leaky (its time constant is a few hundred ns, set by the loads, the auto-zero sinks and the charge that the output chopper moves from c and d at each edge), so the last half period weighs more and a constant residual after the auto-zero no longer cancels. The sign of that part follows the chop order. At ss_cold the chopper switches are also close to off near 0.81 V, which slows the integrator and raises the chopper's injection. The attempts, each with ``signoff sim signoff/driver.toml trim_sense`` on five samples:

1. Loads of 17/2 without degeneration, 40/0.5 cascodes, a latch with 8 um2 inputs and a clocked tail at full current: an integrator gain of 300 at tt, and two of five samples decided +/- 2 LSB wrongly, because the latch's offset reached about 15 mV.
2. Loads at 17/1 with 7 kOhm of degeneration, 10/0.5 cascodes, a current-limited latch tail from the cell's N unit and 16 um2 latch inputs: gain 381 at tt, no wrong decision, a threshold sigma of 10.9 uV at tt and 39.4 uV at ss_cold.
3. Output chopper gates from 0.5/1 um to 2 um, because at ss_cold c stood several mV away from the integrator: gain at ss_cold from 152 to 223, threshold sigma 23.1 uV at ss_cold and 9.4 uV at tt.

A fourth attempt first split the miss by device group. In the kit's models an instance's mult scales its mismatch alone, so mult=1e12 on one group turns that group's mismatch off and leaves every draw in place. At ss_cold, with mismatch in the four input chopper switches alone, the five samples read -22.6, +26.3, -1.6, -27.1 and -17.1 uV against -27.6, +25.5, +2.3, -27.9 and -20.1 uV for the whole cell. The pair, the loads, the isolation and the auto-zero switches give the leaky-integrator residual of 3 to 4 uV, which flips sign with the chop order and cancels in the mean that the row reads. So the leaky integrator was not the cause. The switches' threshold mismatch leaves a differential charge of about 100 uV on the pair's gates at every chop edge, which decays over 10 to 15 ns at ss_cold through switches that are nearly off, and the output chopper demodulates those spikes with the same sign in both orders. Low-threshold chopper and isolation switches, a chopper drive that makes and breaks at the same moment, a short across the pair's gates, and an open output chopper without a short were tried in quick decks, and none reduced the error.

4. Blanking after every chop edge: for 19 ns (ff_cold) to 37 ns (ss_cold) the output chopper is held open and a minimum-size nfet_01v8_lvt shorts c to d, so the pair's answer to the edge charge is dropped. Two RC delays (res_high_po_0p35 of l = 52 and 400 fF), one for each edge, and an AOI gate make the pulse, which starts from the chop pin itself so that the output chopper opens before the input chopper moves. The threshold sigma is 0.73 uV at tt and 3.44 uV at ss_cold over the same five samples, the worst single chop order 6.8 and 6.4 uV, the gain at ss_cold 213 to 248, and no decision is wrong. Kept.

Blanking costs about 4.5 uA more while trimming (the delay capacitors), and the nominal threshold is no longer exactly zero (0.47 uV at ff_cold), because the blank after a falling edge starts one inverter later. The output chopper opens only 0.23 to 0.40 ns before the input chopper's gate starts to move on a rising edge. No run showed a problem with that margin, but it is thin. The leaky-integrator part still sets the single-order figures (up to 26.4 uV at ff_hot), which no row reads.

The decision noise, printed as a stretch row, is 29.5 uV at tt and 48.7 uV at ss_cold from the preamplifier alone. At ss_cold the chopper and isolation switches give 19 and 15 nV/rtHz each at the pins, more than the pair. Wider switches would lower it, but the 20 fF that each summing node may gain outside trim holds the chopper switches to 4 um and the isolation switches to 6 um.

Attaching the cell leaves every driver row within its limit, but the settle bench at ss_cold moves from 95.1 to 116.2 ns (tt 95.1 ns). The same bench with 6 fF or 16 fF of plain capacitance on each summing node in place of the cell read 111.6 and 114.5 ns, so any added capacitance moves the last entry into the 0.05% band to a later ringing lobe at that corner.

Trim DAC, first cut
-------------------

The first cut of the trim DAC was replaced by the second cut (section "Trim DAC, second cut"). Its faults are kept here, because they set the second cut's architecture. The common cause was the binary code: exact binary carries need units that match to a fraction of a percent, that area put 25 pF on the gate line and large drains on the M nodes, and the gate line then charged too slowly.

The first cut sank a current from each M node. Its unit was vref_lo over a resistor of 23 segments of the bias core's own res_high_po (w=1, l=15.75), copied by a 4:1 PMOS mirror into four diode-connected unit sinks. The pair's gm follows 1/R of the core resistor, and so did the unit, which held the mean weight between 42.97 uV (tt) and 44.32 uV (ff_hot) at the driver's input over the five corners (``signoff sim signoff/driver.toml trim_dac --corner CORNER``). A unit sink was four nfets of w=1, l=19 in series (76 um2, about 0.3% sigma) at 125 nA. t5 to t9 took 1 to 16 units, and the last unit was split by 32 equal fingers on the same gate line into t0 to t4 and a fixed half LSB on m_p, which balanced mid-scale.

Over 8 mismatch samples at tt the smallest binary carry is 0.57 LSB and the t0 step at least 0.47 LSB. The largest single step at a carry reaches 67.3 uV in one sample, above the 62.5 uV that the nominal row holds (47.2 uV at worst over the corners), because a carry step of 1.5 LSB is within the units' matching.

The first cut had three faults: start-up, the M-node load and the largest carry step over mismatch. The start-up and load testbenches run the DAC and the bias core alone, with the M nodes held by sources at their operating level (0.655 V at tt, 0.388 V at ss_cold, 0.751 V at ff_cold and 0.591 V at 1.62 V and 125 C, which is the ff_hot level and serves ss_hot too).

Start-up
^^^^^^^^

The gate line ng carries about 25 pF of unit gate area, and the diode units charge it from zero with the mirror's 0.5 uA. ``benches/trim_dac_start.sp`` powers the DAC up from power-down at full-scale code and prints the error of the differential sink current against its operating point 1.2, 2 and 3 us after power_on rises, and the last times outside the 1% and 0.1% bands. The rows ``trim_dac_start`` (1% at 1.2 us) and ``trim_dac_start_late`` (0.1% at 3 us) are missed at every corner.

.. list-table:: Start-up of the first cut (``signoff sim signoff/driver.toml trim_dac_start --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Error at 1.2 us
     - Error at 3 us
     - Last outside 1%
     - Last outside 0.1%
   * - tt
     - 100.07%
     - 100.06%
     - 36.7 us
     - beyond 44.9 us
   * - ss_cold
     - 100.05%
     - 100.06%
     - 37.3 us
     - beyond 44.9 us
   * - ss_hot
     - 100.04%
     - 100.04%
     - beyond 44.9 us
     - beyond 44.9 us
   * - ff_cold
     - 100.05%
     - 100.06%
     - 28.6 us
     - 36.6 us
   * - ff_hot
     - 100.09%
     - 100.03%
     - 37.8 us
     - beyond 44.9 us

Two drives of the gate line while preset is high were tried at tt, with preset from 100 to 1220 ns. Neither was kept.

1. The diodes' drain nd was opened from ng, and a five-transistor amplifier with an 80 uA tail off pbias, nd at its input and ng as its output and second input, drove ng. With 0.2 pF on nd the loop rang (ng up to 1.36 V at 1.0 us) and preset ended mid-swing, which gave 65.4, 83.2 and 76.0% at 1.2, 2 and 3 us. With 0.58 pF, nd rose at 0.86 V/us on the mirror's 0.5 uA, and ng had not reached its level at release (100%).
2. In preset the mirror fed one nfet of w=1, l=19, the w/l of the four diode units in parallel, and the same amplifier copied its gate onto ng. The replica sat 13 mV under the diode units' gate voltage at tt and 87 mV under at ss_cold, and the amplifier added 6 mV at tt. The errors were 29.0, 16.5 and 13.5% at tt and 8.1, 5.6 and 4.2% at ff_cold.

Two limits of the unit explain the results. A single unit sink with its gate stepped by an ideal source to its level at tt (drain at 0.655 V) is still 8.5% low 0.69 us after the step, 1.3% low after 0.89 us and 0.2% low after 1.09 us, because its 76 um channel fills slowly. The reference current is ready about 0.3 us after power_on, so even an ideal gate line leaves about 1% at 1.2 us, and a loop that senses the diode units sees the same lag, which is why the first drive rang. After release the diodes pull ng back with a time constant of about 3.3 us (25 pF over their gm at 0.5 uA), so an error at release only halves by 3 us, and 0.1% at 3 us needs ng within about 0.2 mV at release. A replica with a shorter channel is tens of mV away. A fix needs a faster unit (a shorter channel, which costs matching), a loop on the gate line that stays closed after preset, or both.

Note that ngspice integrates the long stacks poorly at large time steps. With a 5 ns maximum step the single unit read up to 20% high, while 2 ns and 0.5 ns agree within 0.4%, so the start-up testbench holds the step at 2 ns. At ss_cold the single unit did not settle to a step-independent value even at 2 ns, so no figure is given there.

M-node load
^^^^^^^^^^^

``benches/trim_dac_load.sp`` reads the DAC's capacitance on each M node from a 1 V probe at 1 MHz, at mid-scale and at code 0 (every bit on m_p). The rows ``trim_dac_m_load`` and ``trim_dac_m_load_mid`` hold both to 30 fF. With the DAC wired, settling at ss_cold rose from 95.1 to 116.8 ns and the differential margin at ff_hot fell from 65.8 to 63.6 degrees. The capacitance is the cause and not the current. To separate them, the DAC's M pins were moved to a fixed 0.388 V source inside the amplifier and ideal elements were put on the M nodes instead, for these runs alone (``signoff sim signoff/driver.toml settle --corner ss_cold --samples 0`` and ``... loop --corner ff_hot``).

.. list-table:: Settling and margin with the DAC replaced by ideal elements on each M node
   :header-rows: 1

   * - On each M node
     - Settling at ss_cold
     - Differential margin at ff_hot
   * - the DAC as drawn
     - 116.8 ns
     - 63.6 deg
   * - 1.74 uA sink alone (the DAC's mid-scale current at ss_cold)
     - 91.9 ns
     - 65.5 deg
   * - 190 fF alone
     - 113.4 ns
     - 61.3 deg
   * - 1.74 uA sink and 30 fF
     - 105.6 ns
     - 64.8 deg

Note that 30 fF beside the sink already costs 13.7 ns at ss_cold.

.. list-table:: M-node load of the first cut (``signoff sim signoff/driver.toml trim_dac_load --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Mid-scale
     - Every bit on the side
     - No bit on the side
   * - tt
     - 101.2 fF
     - 130.0 fF
     - 3.6 fF
   * - ss_cold
     - 191.6 fF
     - 271.6 fF
     - 4.2 fF
   * - ss_hot
     - 125.3 fF
     - 168.4 fF
     - 4.1 fF
   * - ff_cold
     - 91.9 fF
     - 116.2 fF
     - 3.2 fF
   * - ff_hot
     - 131.0 fF
     - 178.7 fF
     - 3.4 fF

At tt and code 0, moving one bit at a time to m_n takes 5.3, 6.1, 7.8, 10.9 and 16.7 fF off m_p for t0 to t4 (the fingers) and 5.5, 7.5, 10.7, 17.6 and 33.1 fF for t5 to t9, and 8.8 fF stay (the fixed half LSB and the off switches). A unit alone adds 1.5 fF at a drain of 0.655 V, but 8 fF at 0.4 V and 35 fF at 0.3 V. Each path through an on switch adds about 3 fF besides its sinks, from the switch and the wire estimate, so the eleven paths on one side exceed 30 fF even without sinks. Only a cascode between the switches and the M node hides them.

One cascode per side, with the switches into its source and its gate on ng, was tried.

.. list-table:: One cascode per side, every bit on m_p (the first cut sinks 3.916 uA there at tt and 3.479 uA at ss_cold)
   :header-rows: 1

   * - Cascode
     - Load at tt
     - Load at ss_cold
     - Load at ff_hot
     - Source at tt, ss_cold
     - Sink current at tt, ss_cold
   * - nfet w=2, l=0.5
     - 15.5 fF
     - 20.5 fF
     - 20.0 fF
     - 0.14 V, 0.11 V
     - -25.8%, -29.2%
   * - nfet_lvt w=4, l=0.5
     - 27.1 fF
     - 46.5 fF
     - 36.0 fF
     - 0.27 V, 0.22 V
     - -2.6%, -2.3%
   * - nfet_lvt w=16, l=0.5
     - 30.8 fF
     - 60.1 fF
     - 45.6 fF
     - 0.33 V, 0.27 V
     - -0.8%, -0.6%

A cascode small enough for the load leaves its source too low for the sinks, and one wide enough for the sinks loads the M node itself at ss_cold, where its VDS is only about 0.12 V. The fingers under the last unit hold their common source near 0.33 V (tt) and 0.27 V (ss_cold), so their drains need about 0.37 V at ss_cold, where the M nodes sit at 0.388 V. A cascode above the finger bits has no room there. The load target needs a split of the last unit that works with drains near 0.3 V, or a higher M-node level at ss_cold.

Carries over mismatch
^^^^^^^^^^^^^^^^^^^^^

No change was tried. The first cut's figures are below, the last two columns over the 8 mismatch samples.

.. list-table:: Trim rows of the first cut (``signoff sim signoff/driver.toml trim_dac --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Range
     - Largest mean step
     - Smallest carry
     - Largest step, samples
     - Smallest carry, samples
   * - tt
     - 10.96 mV
     - 47.2 uV
     - 0.50 LSB
     - 67.3 uV
     - 0.47 LSB
   * - ss_cold
     - 11.17 mV
     - 47.2 uV
     - 0.50 LSB
     - 68.9 uV
     - 0.44 LSB
   * - ff_hot
     - 11.31 mV
     - 44.7 uV
     - 0.50 LSB
     - 58.2 uV
     - 0.47 LSB

The powered-down DAC draws 0.0018 to 0.0019 uA at 125 C at these corners.

Operating point
^^^^^^^^^^^^^^^

Without nodesets ngspice finds no operating point for the DAC's reference loop, and its transient fallback leaves the gate line short of its value. The DAC's reference nodes were added to ``benches/nodesets.inc`` and ``benches/nodesets_amplifier.inc`` from settled operating points at ss_cold, tt and ff_cold, because the rest bench that types those files out starts from no nodesets and runs 10 us, less than the DAC needs. The trim bench follows every change of temperature with a second op. Even so, in 3 of the 8 samples at tt the op at -40 C ends with the gate line at 0.70 V while its mirror supplies 0.5 uA that the diode units do not carry, so those samples read a cold drift of -1.1, -0.17 and +4.6 mV, which is the untrimmed offset. At -35 C the same samples converge and drift by a few uV.

Lead capacitors with the sense cell on the summing nodes
--------------------------------------------------------

The sense cell adds about 18 fF to each summing node outside trim. With Cf still at 14.5 um square, the settle bench read 117.1 ns at ss_cold against 95.1 ns before, and plain capacitors of 6 and 16 fF in place of the cell gave 111.6 and 114.5 ns, because Rf Cf no longer matched Rin Cin. Cf was re-centred: at 15 um square ``signoff sim signoff/driver.toml settle --samples 0`` read 98.9 ns at ss_cold and 94.1 ns at tt, and at 15.5 um 107.6 and 89.9 ns. The differential margin at ff_cold is 66.0 degrees with 15 um. Cf stays at 15 um.

Offset samples of the extracted input stage
-------------------------------------------

With the input-short and M-node-short switches of the input stage drawn at l = 0.5, ``signoff sim signoff/driver.toml offset --corner tt`` read a sigma of 2.69 mV over the 30 samples, against 2.08 mV with the same switches at l = 0.15. On the schematic (``--schematic``) both lengths read 2.104 mV, sample for sample the same, because an off switch takes no part in the offset. The extracted netlist orders its devices by their place in the layout, and the longer switches moved that order, so each sample number drew a new set of threshold shifts. The two figures are two 30-sample estimates of one sigma, each with about 13% of sampling error, and the split by device (``make offset-split``) gives 2.14 mV to first order. The offset row holds with the new set, 10% under its limit.

Preset gates at l = 0.5
-----------------------

The o1 preset gates went from l = 0.15 to l = 0.5 under the hot-corner leakage rule. Their higher thresholds left o1 off vpre at release by 6.8 mV at ff_hot and 6.5 mV at ss_hot (``signoff sim signoff/driver.toml wake``), against 3 mV, with the error opposite on the two sides. Back at l = 0.15 the same bench read 0.71 mV at ff_hot. The gates were made three times wider (nfet 96 um, pfet 192 um), which read 2.28 mV at ff_hot, with the differential margin at ff_cold at 65.0 degrees.

Trim DAC off the M nodes
------------------------

With the first trim DAC connected, the transistor search of ``signoff run signoff/driver.toml`` ended 3.9 to 8.7 mV off at the five corners, because the DAC's current was still ramping from power-up (section "Trim DAC, first cut", start-up), and the model agreement at ss_hot read 15.27% against 15%, from the DAC's load on the M nodes (11.75% with the DAC removed, in ``signoff sim signoff/driver.toml model --corner ss_hot``). The DAC was taken off the M nodes, so that every row of the lock holds, and its rows stand in ``signoff/pending`` with the figures that it gave when connected. A faster unit with less gate area (thermometer-coded top bits) and a cascode with room at ss_cold, or PMOS units sourcing into the M nodes, are the two changes left to try.

Trim DAC, second cut
--------------------

The second cut sources current from vdd into the M nodes through PMOS devices, with ten search bits of redundant weight and a half element. A high pin steers its bit into m_p, a low pin into m_n. The unit current is set by vref_lo over 14 segments of the bias core's res_high_po (w=1, l=15.75, about 77 kOhm), held by a small PMOS amplifier and an nfet pass device, so the current follows 1/R as the input pair's gm does. The reference current of about 3.2 uA flows through a PMOS diode of 40.4 um (l=1), the gate line's master. The bits t9 and t8 are single devices, t7 and t6 stacks of two and t5 a stack of three, so that each holds at least 8 um2 for about 5% current sigma at -40 C. t4 to t0 and the half element share one divider source of 18 LSB and split it by identical 1.5 um fingers in the counts 16, 9, 5, 3, 2 and 1. A bleed of 8 LSB into each side keeps either cascode on at the ends of the range. The steering switches of each side join on one node, and one PMOS cascode (w=4, l=0.5) per side carries that node to its M node. Its gate comes from a long PMOS diode on a copy of the amplifier's mirror current, so the joined nodes sit about 0.3 V below vdd.

The nominal weights are 1, 1.5, 2.5, 4.5, 8, 15, 27, 49, 89 and 162 LSB for t0 to t9, and 0.5 LSB for the half element, 360.5 LSB in all. Every weight is below one LSB plus the sum of the lower weights, so a sign search ends next to its target from either side. The reset code (t9, t5, t2 and t_half high) is the level nearest zero.

Two facts of the kit shaped the sizes. Narrow pfet fingers carry more current per um of width than wide ones, so width ratios only hold between devices drawn as counts of identical fingers, which is why every device on the gate line is l = 1 with fingers of 1.5 to 3 um. Note also that ngspice integrates the stacked sources poorly at large time steps. At a 2 ns maximum step they kept a numerical tail of a few percent for microseconds, so the start-up testbench and the driver's benches hold their maximum step at 0.5 ns. The trim bench, the longest of them, runs at 1 ns, where ``signoff sim signoff/driver.toml trim --corner tt,ss_cold,ff_hot --samples 0`` read every trimmed and second-wake offset within 0.1 uV of the 0.5 ns run, and each run took about 7 minutes with three at once. ``make trim-sweep`` ran before that change, at 0.5 ns.

.. list-table:: Weights at the driver's input (``signoff sim signoff/driver.toml trim_dac --corner CORNER``)
   :header-rows: 1

   * - Corner
     - t0
     - t9
     - Range
     - Resolution
     - Smallest margin
   * - tt
     - 49.2 uV
     - 8.60 mV
     - 9.53 mV
     - 49.2 uV
     - 24.7 uV
   * - ss_cold
     - 47.3 uV
     - 8.67 mV
     - 9.52 mV
     - 47.3 uV
     - 23.2 uV
   * - ss_hot
     - 50.8 uV
     - 8.77 mV
     - 9.73 mV
     - 50.8 uV
     - 25.1 uV
   * - ff_cold
     - 47.0 uV
     - 8.57 mV
     - 9.33 mV
     - 47.0 uV
     - 23.9 uV
   * - ff_hot
     - 52.9 uV
     - 9.01 mV
     - 9.99 mV
     - 52.9 uV
     - 26.9 uV

Over 8 mismatch samples at tt (``signoff run signoff/driver.toml`` on the clean clone that the README names) the range is 8.47 mV or more, the resolution 59.9 uV at worst (sample 4) and the smallest margin 15.6 uV. Each bit's weight spreads by 6.1% (t9) to 10.7% (the half element) sigma, of which about 6% is common to every bit: relative to the sum of all weights, t9 spreads by 1.0%, t5 to t8 by 1.7 to 3.2%, t2 to t4 by 3.2 to 4.7%, and t1, t0 and the half element by 5.3, 7.2 and 8.0%. A common share, such as the reference amplifier's offset or the resistor's, scales the LSB and not the margins. t5 to t9 hold 8 um2 or more each and stay below the 5% target, but the divider's fingers of 1.5 um by 1 um give t0 and t1 only 3 and 4.5 um2, so they and the half element miss it, and the resolution over the samples is within 2.6 uV of its 62.5 uV bound. Larger divider fingers would cost gate-line charge time and were not tried. The drift of a nominal part trimmed at 27 C is +69.8 uV at -40 C and -24.3 uV at 125 C (tt), and over the samples -183 to +117 uV and -67 to +89 uV.

The reference diode carries about the current of the whole array, so the gate line charges from vdd in about 0.2 us, 10% to 99% of its swing (0.195 us at ss_cold, ``signoff sim signoff/driver.toml trim_dac_start --corner ss_cold``). With every pin high, the current is within 1% of its final value 0.37 us (ff_cold) to 0.92 us (ss_cold) after power_on rises and within 0.1% by 0.99 us, and the error 1.2 us after power_on is 0.003% at worst. Each M node sees 2.03 to 2.96 fF at the reset code and with every bit on its side (``trim_dac_load``), against 30 fF and the first cut's 92 to 272 fF, and the powered-down DAC draws 0.0011 uA or less.

With the DAC connected, every driver row that the first cut moved holds in the clean-clone run: settling reads 96.7 ns at tt, 101.6 ns at ss_cold, 100.4 ns at ss_hot and 78.6 ns at ff_hot, the differential margin is 65.3 degrees at ff_cold and 65.8 at ff_hot, and the model agreement is 12.2% at worst (ff_cold) and 10.9% at ss_hot. The first ``make trim-record`` of the second cut stopped at ss_cold sample 9, where raising t1 moved the offset up by 126 uV instead of down by about 74 uV. The op of that one code had converged with the M nodes 0.13 mV off their neighbours' level, which the default reltol of 1e-3 allows in a loop of this gain. With reltol = 1e-5 and vntol = 10 nV the same deck read 75.0 uV for t1, within 1.3 uV of a run at reltol = 1e-6, at about twice the CPU time. Both DC decks that read the weights (``benches/trim_dac.sp`` and the trim record's) now carry these tolerances.

Note that the nodesets of the driver's benches carry the DAC's inner nodes, so ``scripts/make_nodesets.py`` must run again whenever those node names change.

In the clean-clone run the transistor search of the ``trim`` bench leaves 6.1 uV (ff_cold) to 25.7 uV (ff_hot) at the five corners and 0.4 to 33.8 uV on three mismatch samples at tt. After power-down and a second wake, the offset over the first microsecond after ready is 5.7 to 25.0 uV at the corners and 3.1 to 35.6 uV on the samples. The search takes 21.8 us from trim to trim_done.

``make trim-sweep`` runs the same search on 30 mismatch samples at tt. Its first eight runs (the nominal part and samples 1 to 7) ran out of signoff's 30-minute time-out while other benches shared the eight cores, and ``signoff sim signoff/driver.toml trim --corner tt --samples 7`` ran them again alone in about 17 minutes. Over the 30 samples the trimmed offset has a sigma of 22.3 uV, a mean of -9.2 uV and a worst sample of 52.2 uV (sample 29), and after power-down and a second wake 22.5 uV and 55.4 uV. The sense cell's blanking devices (section "Sense cell threshold and noise at ss_cold") shifted the mismatch draws of the DAC, which is listed after it, so sample numbers before and after that change are different parts, and every sample figure here is from after it.

The trim record at tt in the clean-clone run reads a sigma of 15.0 uV and a worst sample of 31.9 uV over the same 30 sample numbers. Sample by sample, 19 of the 30 end within 5 uV of the transistor search (15 of them within 0.4 uV, the same final code), and 11 end one decision apart, 15 to 58 uV away: about one t0 weight, or the difference of t1 and t0. So the record reproduces the search where the last decisions are clear, and it reads about two thirds of the transistors' spread. The sense cell's own threshold cannot explain the difference, because its sigma is 0.7 uV at tt. The record also takes the sense threshold from the sense cell alone, whose mismatch draws differ from those of the same cell inside the driver, because the draws follow the order of the netlist. What moves the last decisions in the transistor search (the settling of a trial code in 16 cycles, or the chopper's charge on the summing nodes while the driver's loop runs) was not isolated, and the record's 30-sample rows should be read with the sweep's figures beside them.

The whole driver drawn
----------------------

The bias block, the output stage, the CMFB, the trim DAC and the sense cell are drawn by ``layout/draw_bias.py``, ``layout/draw_output_stage.py``, ``layout/draw_cmfb.py``, ``layout/draw_trim_dac.py`` and ``layout/draw_trim_sense.py`` in the style of the core, with the core's floorplan class. Each passes DRC, LVS and its own row at the five corners in its own configuration, and the driver's configuration simulates all eight leaves extracted. The failures met on the way follow.

Narrow fingers in the bias core
-------------------------------

The first bias drawing split the core pfets (20 um) into two 10 um fingers and the vbn leg's pfet (14 um) into 7 um fingers. LVS accepts this, because the total width is the same, but the narrower fingers fall into another bin of the kit's models. Extracted, vref_lo read 248.5 mV against 251.1 mV on the schematic, the DAC's current was 1.1% low, and ``trim_range_mismatch`` missed at tt with 7.913 mV against at least 8 mV (``signoff sim signoff/driver.toml trim_dac --corner tt --samples 8``). Giving the schematic the same narrow fingers reproduced the extracted voltages exactly, which confirmed the cause. The layout now draws the schematic's finger widths, with a second tie row for the tall fingers, and vref_lo and the DAC current agree with the schematic within 0.1%.

Resistor units in the bias block
--------------------------------

The long res_high_po resistors of the bias block are chains of series units near 15.5 um, each chain keeping the former value. The units are 0.36 um wide, because Magic extracts a 0.35 um body as res_high_po_0p35, whose model has a 14% higher sheet resistance than the generic device at that width. A chain agrees with the single resistor it replaces within 0.03% at 27 C and 125 C and within 0.55% at -40 C, where each unit's end contacts count.

Metal over the MIM capacitors
-----------------------------

Magic's sky130 extraction counts metal 4 over a MIM's capm as metal 4 over metal 3 (84 aF/um2), although the top plate shields it. With the core's MIM, whose metal-4 strap covers the whole top plate, that put 166 fF across each Cc and 103 fF across each Cbat, and the slew rate fell by about 5.5%. The model bench then missed its agreement row at ff_cold with 24.7% against 15%, because the transistor settling rose from 77.4 to 80.8 ns while the model's fell from 67.8 to 60.8 ns (``signoff sim signoff/driver.toml model --corner ff_cold``). The output stage's capacitors now take their top plate through a via-3 strip under a narrow strap. The agreement is then 12.5, 0.3, 10.3, 10.6 and 7.3% at tt, ss_cold, ss_hot, ff_cold and ff_hot. The CMFB's small bypass capacitors keep the core's full strap, which adds about 11 fF across each sense capacitor.

Output-stage fingers
--------------------

The first output-stage drawing interleaved MOP in segments of eight fingers. At l = 0.25 a finger leaves no room for a gate contact between the stripes, so MOP is drawn as two-finger units in abba order, each with its gate contact on the outer end and mirrored about the booster leg, the same granularity as MON.

Cbat and Cc have their top plate on o1 and their bottom plate on the MON gate and on the Rc node. The metal-3 bottom plate carries the capacitance to the substrate, which the Rc node behind the low-impedance output and the MON gate with its own large gate capacitance hardly notice. On o1 it would load the first stage's high-impedance node and lower the loop's second pole. The CMFB's bypass capacitors have their bottom plates on the outputs for the same reason.

Latch of the drawn sense cell
-----------------------------

With the sense cell first extracted, ``signoff sim signoff/driver.toml trim_sense --corner tt`` read four wrong decisions. The decision settled about 22 ns after latch, against about 12 ns on the schematic, because the drawn latch carries about 60 fF of wiring on its outputs and on the pair's drains, which its 10 uA tail had to discharge before regeneration. Decks that removed one group of wiring capacitance at a time showed the share of each. The latch tail is now three N units (30 uA), and the latch output tracks are kept apart.

At ss_cold the same bench then read two wrong decisions, with the decision at 1.02 to 1.11 V when it was read on the -2 LSB step. The set-reset stage raised its held output through two series 1 um pfets into about 23 fF, the decision trunk stood on the far side of the latch row beside another track (31.6 fF), and a 0.5 um nfet pulled down the 70 fF latch clock line. The decision trunk now stands on its driver's side (19 fF), the set-reset pfets are 2 um and the latch clock inverters are twice as wide. The falling decision settles about 16 ns after latch at ss_cold, and the bench reads no wrong decision at tt and ss_cold, nominal and over five samples.

The comparator pair of the latch is drawn side by side with dummies and not as a common centroid, because with two fingers each on one diffusion an interleave gives one drain twice the area of the other. Its offset is divided by the integrator's gain of about 290.

Trimmed offset with the drawn sense cell
----------------------------------------

With every leaf extracted, the transistor search ends at 16.2 to 69.5 uV at the five corners (69.5 uV at tt, two LSB from zero) and at 15.9 to 67.7 uV on the three mismatch samples at tt, in the clean-clone run of 3d095da. Before the other new leaves were joined, with only the core extracted, the search at tt ended at 20.3 uV with the sense cell on its schematic and at 69.5 uV with it extracted (``signoff sim signoff/driver.toml trim --corner tt``), so one decision of the search goes the other way with the drawn cell, although the cell's own threshold is 4.85 uV. The cause was not found. Injection of the input chopper and the summing-node wiring seen through the loop are suspected. Every figure is within the specification's 200 uV.

Placement of the leaves
-----------------------

``layout/place_driver.py`` places the eight leaves in rows and estimates each net between leaves as the half perimeter of its metal-3 trunks at 0.1 fF/um, and circuits/amplifier.spice carries those estimates (Placement of the leaves, in doc/). The sense cell lies under the input stage, turned upside down, so that sp and sn reach the summing-node trunks at the stage's sides in about 7 fF. The trim DAC lies above the input stage, across the M-node trunks, which adds 13 and 15 fF to m_p and m_n beside the DAC's own 10 to 12 fF. Because the aux amplifiers are pseudo-differential and stand beside the input stage, each of their nets crosses the stage, and xp, xn, gcn_p and gcn_n carry 20 to 22 fF. With these estimates the loop and aux benches at ff_cold read 62.7 degrees of differential margin and 72.7 degrees of common-mode margin, and 70.9 and 85.1 degrees for AuxN and AuxP (``signoff sim signoff/driver.toml aux loop --corner ff_cold``).

Lead capacitors with the drawn sense cell
-----------------------------------------

With every leaf extracted, the settle bench read 123.4 ns at ss_cold against 102.9 ns with the sense cell alone on its schematic, and the model agreement at ss_cold rose to 16.8% against the specification's 15% (``signoff sim signoff/driver.toml settle model --corner ss_cold``, with one leaf at a time put back on its schematic in a copy of the configuration: bias 122.5 ns, output stage 122.5 ns, CMFB 123.2 ns, trim DAC 122.7 ns, sense cell 102.9 ns). The extracted sense cell puts about 8.4 fF of wiring on each of sp and sn, and its placement adds 7 fF, about 12 fF more than the schematic's estimates, so Rf Cf no longer matched Rin Cin. With Cf at 15.3, 15.6 and 16 um square the bench read 104.0, 108.9 and 116.5 ns at ss_cold. Cf is now 15.3 um square, which gives 78.1 to 104.0 ns of settling at the five corners, a model agreement of 1.9 to 11.7% and 63.1 degrees of differential margin at ff_cold.

Trim cells at ss_hot with the drawn bias
----------------------------------------

In the clean-clone run of 3d095da the trim DAC's start-up bench left the DAC off at ss_hot (0.0004 uA at the end, the gate line at 1.44 V, 667651% against 1%), and the sense cell's bench read 10048 uV for one chop order with one wrong decision there. Every other corner passed. Single runs at ss_hot with one leaf at a time on its schematic (``signoff sim`` with a copy of the configuration) showed that the DAC starts (2.84 uA) with either the bias or the DAC on its schematic, and that the sense cell reads 5.2 uV with the bias on its schematic but still 1250 uV with the sense cell on its schematic and the bias extracted. The extracted bias at ss_hot is therefore the shared factor. The cause is not found yet, and the four rows stand in ``signoff/pending``.

Model defaults behind the circuit
---------------------------------

The model's defaults, the parameters that ``make model-record`` and every testbench that leaves them out run on, were the tt values of the run at commit b871ffc. The lead capacitors, the trim cells and the drawn leaves have since lowered the second pole from 79.7 to 67.8 MHz and the slow pair from 71 to 36 kHz and raised the DC gain from 163 to 166 dB, and nothing took the defaults again, because the model bench hands the model its own run's parameters. With the shipped defaults the model settled in 81.3 ns against the transistors' 98.2 ns at tt, 17.2% against the specification's 15% (``signoff sim signoff/driver.toml model --corner tt`` on the circuits of commit 03090ac, every leaf extracted). The model bench now also runs the model with its defaults alone at tt, and the project's row ``model_defaults_agreement`` holds that difference to 15%. The defaults were taken again from that run's tt parameters, rounded to four digits, and the row reads 10.7%, the same as ``model_settling_agreement`` at tt. The circuits were not changed.

Simulation time of the extracted driver
---------------------------------------

The clean-clone run of 57301f4 took 137 min 42 s on 8 cores, and CI stops at 120 minutes. Each run folder's file times showed where the time went: the eight transistor searches of the ``trim`` bench took 427 of the 869 run-minutes, 55 minutes each with the eight cores loaded, against about 17 minutes for one search alone. Magic writes every finger of a drawn transistor as a device of its own, so the extracted driver evaluated 1094 transistors at each time step, where the schematic has about 430. The output stage alone gave 402.

``scripts/merge_fingers.py`` joins the fingers that share model, width, length and nets into one instance with ``m`` and ``mult`` set to their count, and ``make merged`` writes these netlists after ``signoff extract``, apart from ``make layout``, because the leaves' planted layout faults must still build and then fail their LVS. Every leaf of ``signoff/driver.toml`` names its merged netlist as its extraction. The wiring capacitance is kept as Magic extracted it. The merge is exact for the nominal part. For mismatch samples the kit's threshold term, which scales with 1/sqrt(l w mult), draws once for the whole device with the spread of its fingers together, so sample numbers before and after the merge are different parts. At tt the settle bench took 72 s instead of 139 s alone and read the same 98.195 ns, and the search ended on the same code with -69.5355 uV against -69.5354 uV.

The search itself spent most of its time steps at the clock's edges, because every corner of a pulse is a breakpoint where ngspice cuts the step. The clock feeds only the logic's input bridge, so the bench now drives it with a sine through vdd/2 at the same instants and allows a 2 ns step. That took the search at tt from 86666 to 54523 time points, with the same code, trim time and offsets to 0.001 uV. A clock made inside the logic's co-simulation was also tried, and dropped, because the logic ran ahead of rejected analog steps and d_cosim reported 202 time reversals.

The other long benches were made cheaper without changing what they read. The trim DAC bench and the trim record's DAC deck solve their operating points at 27 C under ngspice's KLU solver, in about a third of the time there, and at a corner of 27 C the DAC bench takes the trim weights from the corner's own operating points instead of solving them twice. Their figures moved by 0.08 uV or less, and every searched code stayed the same. At ss_cold the first operating point under KLU fell through to the transient fallback, so the corners at -40 C and 125 C keep the default solver. The aux bench saves only the nodes it probes, because the crossing search in the control language slowed with every saved vector, and its doublet runs start 10 ns after their operating point instead of 50 ns. The model bench's slew run takes a 0.5 ns step ceiling, which moves the slew rates in the fifth digit, and its step starts at 10 ns. The wake bench was left as it was, because a 1 ns step ceiling moved the wake-up time by 0.2 ns. The sense bench also stays, because a 1 ns ceiling moved its threshold by 0.16 uV and KLU started its ss_hot transient from another operating point.

With all of this the clean-clone run of 2366ded took 69 min 51 s on 8 cores and 443 CPU minutes, with the rows in 3390 s and the faults in 693 s, and the same rows met and missed as in the run of 57301f4. The eight searches are still 45% of the run, so a machine of 2 cores would not finish within CI's 120 minutes.
