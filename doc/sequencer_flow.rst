Wake sequencer flow
===================

The control top ``driver_control`` (``logic/driver_control.sv``, with ``logic/wake_sequencer.sv`` and
``logic/offset_trim.sv``, Offset trim logic) is taken from RTL to GDS by the stock OpenROAD-flow-scripts on the
sky130hd platform (sky130_fd_sc_hd) at 50 MHz. ``scripts/sequencer_flow.sh`` runs the flow with the files in
``flow/sequencer/``, times the routed block and prints the five figures below. It is the command bench
``sequencer_flow`` of ``signoff/driver.toml`` and works in the folder that signoff gives it. ``make flow`` runs it by
hand into ``build/flow``. The flow takes about 150 s on two cores.

.. image:: sequencer_layout.png
   :width: 400

The routed block, drawn from ``6_final.gds`` by ``scripts/render_sequencer.py`` (diffusion, poly, li1 and met1 to
met5).

Flow settings
-------------

Yosys reads the SystemVerilog with its own reader and maps it with the flow's default script. The floorplan aims at
30% core utilization, which gives a die 109.7 um square, and placement runs at a density of 0.6. Every timing repair
sees two Liberty corners at once, ss_100C_1v60 as the slow corner and ff_n40C_1v95 as the fast one, which are the
slow and fast corners that signoff takes for sky130hd. The repair after clock tree synthesis is moved into a step of
its own (``flow/sequencer/post_cts.tcl``). It reads the constraints again once the tree exists, so that the port
delays count from the mean clock arrival at the registers, and it repairs hold with a margin of 0.1 ns. Everything else
is the platform's default.

The constraints (``flow/sequencer/constraint.sdc``) are those of a block on a 50 MHz bench clock.

======================  ==========================================================================
item                    constraint
======================  ==========================================================================
clk                     20 ns period, uncertainty 0.25 ns for setup and 0.05 ns for hold
inputs                  driven by sky130_fd_sc_hd__buf_4
outputs                 10 fF load, output delay 0 ns (hold) to 4 ns (setup)
rst_n                   asynchronous reset, released on clk, input delay 0.2 ns to 4 ns
decision                input delay 0.2 ns to 4 ns
enable, trim            asynchronous, into two-flop synchronisers, at most 20 ns, no hold check
derate                  0.95 early and 1.05 late on cells and nets
======================  ==========================================================================

Input and output delays use ``at_mean_arrival`` from signoff's ``sdc.tcl``. Once the tree is built it refers each
budget to the register whose clock arrives nearest the mean. The release of rst_n is therefore held to the recovery and removal checks of every
register.

Results
-------

``flow/slack.tcl`` times the routed block in OpenROAD with one Liberty corner loaded per session. It reads
``6_final.odb`` and the flow's own extraction ``6_final.spef`` (OpenRCX with the platform's nominal rules), sources
the committed constraints with the derate, and fails when ``check_setup`` finds an unconstrained endpoint or when no
path is timed. The violation count is taken from the detailed router's report ``5_route_drc.rpt`` and must agree with
the router's last count in its log.

The figures come from the ``sequencer_flow`` bench of ``signoff run signoff/driver.toml`` in the clean-clone run
that the README names, which met all five rows.

======================  =========  ========
figure                  limit      value
======================  =========  ========
setup_slack_slow_ns     0 or more  13.186
hold_slack_slow_ns      0 or more  0.628 
setup_slack_fast_ns     0 or more  14.773
hold_slack_fast_ns      0 or more  0.158 
route_violations        0          0
======================  =========  ========

The worst setup path at the slow corner runs from decision through the keep logic of the search into trim_code[8]
(13.186 ns). At the fast corner the worst setup-type check is the recovery of a search counter after the release of
rst_n (14.773 ns), and the decision path follows at 14.951 ns. The worst hold path at both corners is the second stage
of the enable synchroniser. The release of rst_n leaves 13.25 ns of recovery slack at the slow corner, and 0.80 ns
(slow) and 0.45 ns (fast) of removal slack.

Synthesis gives 368 cells of 3478 um2. The routed block holds 399 logic cells of 3976 um2 (4151 um2 with the tap
cells, 37% of the core), along with 1085 fill cells. The areas are the cells' LEF sizes.

==============================  =====  ===========
cells                           count  area (um2)
==============================  =====  ===========
sequential                      68     1711.6
combinational                   263    1611.6
inverters                       23     127.6
clock buffers                   9      225.2
timing repair buffers           36     300.3
tap cells                       140    175.2
==============================  =====  ===========

What the flow does not cover
----------------------------

No LVS was run. The flow's ``make lvs`` fails on sky130hd as installed, because its KLayout deck cannot read a
resistor of the cells' CDL. No DRC deck was run on the GDS either. The violation count is the detailed router's own
check, and the router skips the LEF58_ENCLOSURE rules of the via layers (warning DRT-0349). The parasitics are the
flow's nominal extraction, not minimum and maximum RC. The routed netlist is not simulated, and no equivalence check
against the RTL was run.
