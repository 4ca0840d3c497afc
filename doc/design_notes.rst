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

The offset bench read a sigma of 3.9 mV at the driver's input with 40/0.35 loads. Quadrupling the input pair's area changed it by only 0.1 mV, so the loads and their copies in stage 2 dominate. They were moved to 80/0.5 (40 um2 each), which brought the sigma to 2.8 mV. A larger pair at L=1 was tried and dropped, because its gate capacitance at the summing node slowed settling to 168 ns.

AuxN output floor at ss_cold
----------------------------

The AuxN output sat at 0.185 V at ss_cold, below the 0.25 V floor of its output cascode, and its gain fell to 38 dB. MCN needed a VSG of 1.14 V at 30 uA. MCN was widened to 80/0.35, which brought the AuxN output to 0.258 V, and later shortened to 80/0.25, where the kit's pfet threshold is about 80 mV lower. The AuxN output now sits at 288 mV at ss_cold with its cascode 76 mV above VDSsat. Tying MCN's body to X as well was tried first: it added the well capacitance to node X, and the AuxN loop then rang at 118 MHz at ff_cold (settle bench 497 ns, aux bench phase margin of -3 degrees on the real leaves). The body was returned to vdd.

Aux bench fixture
-----------------

The first aux bench loaded the aux amplifiers with a copy of stage 2 at the planned sizes. It read 72 degrees at ff_cold while the real driver rang, because stage 2 had changed since. The bench now composes the driver from its leaves and breaks the aux outputs by injection, so it always sees the current stage 2.

Follower loop compensation
--------------------------

With 100 fF at the shunt gate the flipped voltage followers' own loops had 14 to 16 degrees of margin, because the aux loops move node P. A 35 um square MIM capacitor (about 2.5 pF) at each shunt gate brings that margin to 68 degrees or more at all four corners, with a crossover of 7 to 12 MHz.

Preset switches at 1.62 V
-------------------------

At ss_hot the wake bench read o1 611 mV away from vpre at the release edge, and 385 mV at ss_cold. The o1 preset switch was a single nfet. With its body effect it is off at mid-rail on a 1.62 V supply, so stage 2 pulled o1 towards vdd. A pfet beside it, forming a transmission gate, fixed ss_hot (27 mV). At ss_cold the input short gate fails for the same reason: a nfet with its body effect and a pfet with a VSG threshold near 1.15 V cannot both conduct at 0.81 V. The M nodes sit one VSG below vdd, about 0.49 V at ss_cold, where a nfet conducts well, so a switch across them now removes the first stage's differential drive during preset. The wake bench then reads o1 within 4 mV of vpre and the MON gate within 2 mV of vbn at every corner.

Ringing after release at ss_cold
--------------------------------

With the preset fixed, the wake bench still reads 2494 ns at ss_cold. After release the differential output rings at about 15 MHz with a slowly decaying envelope for about 1.2 us, while the AuxN output swings around its 0.25 V floor. The settle bench at the same corner settles in 88 ns, so the ringing belongs to the state in which the loop closes after preset. Two attempts raised the AuxN output without changing the wake figure: MCN at 160/0.35 (2490 ns), and MCN at 80/0.25, which lifts the AuxN output to 288 mV at ss_cold (2491 ns). The AuxN floor is therefore not the cause. The second size is kept for its headroom. During preset Cbat stores vpre - vbn, and after release the MON gate sits about 50 mV below vbn while o1 settles about 190 mV above vpre, so the output stage runs well below its quiescent current until Rlarge recharges Cbat. The low output transconductance in that state is the likely cause of the ringing. It is still open.

Preset with a booster on vpre
-----------------------------

While preset is high, o1p and o1n are pulled from vdd to vpre, and each battery moves from vdd to vpre - vbn, about 4 pC a side. The vpre and vbn legs alone (15 uA and 7 uA) cannot move that charge within the 56-cycle count at ss_cold, and an output hold switch at vocm barely conducts there. The preset is therefore built as follows, with the count and the order of preset and release unchanged.

The output stage holds a vpre booster, eight copies of the vpre leg at its current density: a diode-connected 160/0.25 pfet and a 120/0.5 nfet sink biased from vbn. Each drain is joined to vpre by a transmission gate that preset closes, so the booster adds 120 uA of drive in either direction during preset and draws nothing outside it. The sink of the vpre leg in the bias block is biased from vbn rather than nbias, like MON and the booster sink, so the booster settles at the leg's own voltage and vpre copies MOP at the current that MON carries. The vbn leg carries 28 uA instead of 7 uA.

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

With the real bias block the AuxP loop has 39.7 degrees of margin at ff_cold, against 61 to 75 degrees at the other corners. Two attempts changed the AuxP output compensation capacitor from 33 fF: 74 fF lowered the crossover to 24 MHz and the margin to 33.3 degrees, and 18 fF gave 35.3 degrees with a crossing near 180 MHz. The loop gain has more than one 0 dB crossing there, because the follower's own loop interacts with it. The 33 fF value is kept, and the row stays open.

Simulator limits
----------------

ngspice does not expand control variables inside ``@device[param]`` probes, so the operating-point bench is typed out by ``scripts/make_op_bench.py``. Its ``meas`` command does not read noise plots, so the noise bench takes the density from a one-point sweep at 100 kHz. The co-simulated sequencer cannot be reset between two transients in one ngspice session, so the wake bench runs one transient.
