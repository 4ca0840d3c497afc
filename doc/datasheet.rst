SAR-ADC driver datasheet
========================

The driver buffers a bridge-sensor signal into the sampling capacitors of a successive-approximation converter on SKY130. It is a fully differential, super-gain-boosted class AB-AB Miller amplifier in a unity-gain inverting loop, with Rin = Rf = 20 kOhm in res_high_po and a feedback factor of one half. The first stage is an NMOS pair with resistive local common-mode feedback, followed by regulated-cascode branches whose cascodes are driven by the auxiliary amplifiers AuxN and AuxP. A free class-AB output stage with a floating battery capacitor and series-RC Miller compensation drives 10 pF on each output. The driver is duty-cycled. A SystemVerilog sequencer clocked at 50 MHz wakes it from power-down, presets its internal nodes for a counted number of cycles and then releases the loop. Every leaf of the driver is drawn, and every transistor figure is simulated from the extracted layouts, with wire estimates between the leaves taken from their placement.

Block diagram
-------------

::

   inp --Rin--+--------------------------------------Rf || Cf----------+
              |                                                          |
            [input_stage] --o1p/o1n--> [output_stage: MOP, MON, Cbat,    +-- outp
              NMOS pair, RLCMFB loads,   Rlarge, Rc + Cc]                +-- outn
              regulated cascodes                ^
               ^ xp/xn      ^ yp/yn    ^ cm_ctrl |
             [aux_n]      [aux_p]      [cmfb] <--+-- vocm
   inn --Rin-- (mirror image)
   [bias: beta multiplier, start-up, power-down] --> every block
   [trim_dac] --> M nodes of the input stage     [trim_sense] <-- summing nodes sp, sn
   [driver_control: wake_sequencer, offset_trim] --> power_on, preset, ready, t0..t9, sense controls

Pins
----

Logic pins are 1.8 V CMOS levels referred to vdd and vss.

.. list-table:: Driver (``driver`` in circuits/driver.spice)
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - positive supply
   * - vss
     - supply
     - 0 V
     - ground
   * - inp, inn
     - input
     - common mode vdd/2, 1.6 V differential full scale
     - signal inputs, each through Rin to a summing node
   * - outp, outn
     - output
     - common mode vocm, 1.6 V differential full scale
     - inverted copy of the input, into the converter's sampling switches and capacitors
   * - vocm
     - input
     - vdd/2
     - output common-mode reference, supplied by the converter. The output preset switches hold the outputs at it during preset.
   * - power_on
     - input
     - CMOS
     - high enables the bias generator and every stage. Low powers the driver down, with every internal node tied to the rail that turns its devices off.
   * - preset
     - input
     - CMOS
     - high shorts the battery resistor, holds o1p and o1n at the replica voltage vpre, holds the outputs at vocm and removes the first stage's differential drive
   * - t0 to t9
     - input
     - CMOS
     - trim code into the trim DAC, one pin a bit with redundant weights of radix near 1.8, a high pin steering its bit into m_p
   * - t_half
     - input
     - CMOS
     - the trim DAC's half element, worth half of t0. The reset code (t9, t5, t2 and t_half high) is the level nearest zero
   * - trim_on, chop, integrate, latch
     - input
     - CMOS
     - controls of the sense cell, all low outside a search
   * - decision
     - output
     - CMOS
     - the sense latch, high when V(sp) - V(sn) exceeds its threshold, low outside a search

.. list-table:: Wake sequencer (``wake_sequencer`` in logic/wake_sequencer.sv)
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - input
     - CMOS, 50 MHz
     - sequencer clock
   * - rst_n
     - input
     - CMOS, active low
     - asynchronous reset to power-down
   * - enable
     - input
     - CMOS, asynchronous
     - wake request, synchronised by two flip-flops
   * - power_on
     - output
     - CMOS
     - to the driver's power_on pin
   * - preset
     - output
     - CMOS
     - to the driver's preset pin, high for COUNT cycles (56 by default)
   * - ready
     - output
     - CMOS
     - high READY_DELAY cycles (12 by default) after preset falls, until power_on falls. The converter may sample while it is high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 125 C
   * - load
     - 10 pF on each output, through the converter's sampling switch (100 Ohm in the testbenches)
   * - input and output common mode
     - vdd/2
   * - input source impedance
     - 100 Ohm per side in the testbenches, in series with Rin
   * - vocm source impedance
     - 1 kOhm in the testbenches
   * - sequencer clock
     - 50 MHz, 0.5 ns edges in the testbenches

The sign-off corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.62 V, 125 C, low). Power-down current is taken at 125 C at every corner. The crossings of these ranges that the five corners leave out are in Crossing corners.

Wake-up
-------

While rst_n or enable is low, the sequencer holds power_on, preset and ready low and the driver draws only its power-down current. When enable rises, it passes the two-flop synchroniser, and on the next clock edge power_on and preset rise together, two to three clock cycles after enable. The bias generator starts, and the preset switches charge the battery capacitors and hold o1, the MON gates and the outputs at their quiescent levels. After 56 cycles (1.12 us) preset falls, and the loop closes from near its operating point and settles. ready rises 12 cycles (240 ns) later. Wake-up time is counted from the rise of enable to the output's entry into its 0.05% band, and the ``ready_accuracy`` row bounds the output error from the rise of ready on. When enable falls, the sequencer drops power_on, preset and ready within three clock cycles and the driver powers down.

Note that during power-up the MON gates dip up to 77 mV below vss for about 1 ns when preset closes, and o1 rises up to 243 mV above vdd for about 5 ns when the bias core starts (both at ff_cold, ``signoff sim design/design.toml kick --corner ff_cold``). Neither reaches a junction's forward voltage. The excursions are listed as ``preset_kick`` in ``signoff/pending``.

Offset trim
-----------

The untrimmed offset (2 mV sigma at the driver's input) is to be trimmed in the field while the driver runs and holds any static input. The summing nodes carry the amplifier's offset, because in the closed loop V(sp) - V(sn) is half the driver-input offset plus an error below 1 uV. A chopped sense cell on the summing nodes reads its sign, and the control top (``driver_control``, logic/driver_control.sv) searches the code of a current DAC into the first-stage M nodes from the top bit down. The DAC's ten bits have redundant weights, each below one LSB plus the sum of the lower weights, so a sign search cannot leave a gap, and a half element of half the smallest weight is switched on once the search ends to centre the residual. The code stays in the always-on logic, so one trim serves every later wake-up until a reset, which returns the code to the level nearest zero (t9, t5, t2 and t_half high). Offset trim logic, Offset-trim sense cell and the design notes (section "Trim DAC, second cut") describe the three parts.

A rising edge of ``trim`` while ready is high starts a search, and an edge while the driver wakes is held until ready rises. ready falls at the start of the search and rises again 12 cycles after the last decision, when trim_done is high. A request during a search is ignored. If enable falls during a search, the search stops, the last completed code returns and the driver powers down. Each of the ten decisions settles its trial code for 16 cycles, resets and auto-zeroes the sense cell for 8 cycles and integrates four chop periods (fchop = 3.125 MHz), eight for the last two decisions, before the latch takes the sign. The search takes 21.8 us from a trim request during the wake-up to trim_done (``trim_time``), of which 20.8 us is the search itself.

The DAC sources current from vdd into the M nodes. Its unit current is vref_lo over a resistor of the bias core's kind, so the LSB tracks the input pair's transconductance. The figures below are from the ``trim_dac``, ``trim_dac_start``, ``trim_dac_load``, ``trim`` and ``trim_record`` benches of the clean-clone run that the README names, and from ``make trim-sweep``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Condition
   * - range at the driver's input, from the reset code
     - +/- 9.33 mV or more nominal, 8.47 mV at worst over 8 samples at tt
     - bound +/- 8 mV
   * - weight of t0 (the LSB) at the driver's input
     - 47.0 to 52.9 uV over the five corners
     - printed
   * - resolution, the largest gap between neighbouring levels
     - 52.9 uV nominal at worst (ff_hot), 59.9 uV at worst over 8 samples at tt
     - bound 62.5 uV
   * - smallest redundancy margin
     - 23.2 uV nominal, 15.6 uV over 8 samples at tt
     - 0 or more
   * - DAC current within 0.1% after power_on
     - 0.43 to 0.99 us
     - bound 3 us, and 1% at 1.2 us
   * - load on each M node
     - 2.03 to 2.96 fF
     - bound 30 fF
   * - drift of a nominal part trimmed at 27 C
     - +69.8 uV at -40 C, -24.3 uV at 125 C (tt)
     - printed
   * - drift of a mismatch sample trimmed at 27 C
     - -183 to +117 uV at -40 C, -67 to +89 uV at 125 C, over 8 samples at tt
     - printed
   * - offset after a transistor search, nominal part
     - 6.1 to 25.7 uV over the five corners
     - bound 200 uV
   * - offset after a transistor search, 3 samples at tt
     - 0.4 to 33.8 uV
     - bound 200 uV
   * - offset from ready on after power-down and a second wake
     - 5.7 to 25.0 uV nominal, 3.1 to 35.6 uV on the 3 samples
     - bound 200 uV
   * - trimmed offset over 30 samples at tt, noiseless (trim record)
     - sigma 15.0 uV, worst 31.9 uV
     - bounds 80 uV sigma, 200 uV worst
   * - trimmed offset over 30 samples at tt, transistor search (``make trim-sweep`` at commit ec364a8)
     - sigma 22.3 uV, worst 52.2 uV, mean -9.2 uV; after a second wake sigma 22.5 uV, worst 55.4 uV
     - bounds 80 uV sigma, 200 uV worst

The trimmed offset of 30 mismatch samples comes from two runs. The trim record (``scripts/trim_record.py``, bench ``trim_record``) reads each sample's untrimmed offset and the weight of each DAC bit from DC runs of the transistor driver and the sense threshold from a transient of the sense cell, all with that sample's mismatch, and runs the search of the control top around the model. ``make trim-sweep`` runs the transistor search itself on the same 30 samples, which takes about four CPU hours and stays outside CI. At tt the record reads a sigma of 15.0 uV and a worst sample of 31.9 uV against 22.3 and 52.2 uV from the transistor search. 19 of the 30 samples end within 5 uV of the search, most on the same code, and 11 end one decision apart (15 to 58 uV), so the record reads about two thirds of the transistors' spread (design notes, Trim DAC, second cut). Both are noiseless, because ngspice's devices are silent in transient. The noise of one decision is an estimate from ``.noise``, printed apart: the summing nodes contribute 10.8 to 13.8 uV rms over an eight-period window at tt and the sense cell's preamplifier 29.5 uV at tt and 48.7 uV at ss_cold over four periods (``trim_sense_decision_noise``, 20.9 uV at tt over eight), which add to the noiseless spread in quadrature.

A part trimmed once keeps its residual within the drift above from -40 C to 125 C at the supply where it was trimmed. A change of supply moves it further: an extracted mismatch sample trimmed at 1.8 V and 27 C leaves the 0.2 mV bound at 1.62 V and -40 C. The system should therefore trim again after the supply changes as well as after every reset, because reset returns the code to the reset level, and may trim again at any ready to follow slower changes.

Figures
-------

Every row of the specification and of the project's own review is listed below, with its limit, the worst figure over its corners and the corner where it occurs. A binding row must hold at every corner, and a stretch row is printed and gates nothing. The verdict is the one that ``signoff run`` gave, and rows that stand in ``signoff/pending`` show their reason.

The source column comes from the configuration. A bench whose deck instantiates only drawn cells (those with a ``layout`` key in ``signoff/driver.toml``, which are now all eight leaves) is marked "extracted", and ``make datasheet`` stops unless the run's own netlist of each drawn cell is Magic's extraction. Figures of the model bench are marked "model", the sequencer's Icarus bench "RTL in Icarus" and the sequencer's OpenROAD flow "routed netlist". Every row with every leaf on its schematic stands beside the extracted figure in the side-by-side table of the README's Results section (``make results-table``).

.. include:: datasheet_figures.rst
   :start-after: .. figures-start
   :end-before: .. figures-end

Distortion
----------

THD is taken at tt from an 80 us run with a 100 kHz, 1.6 Vpp differential sine, by a least-squares fit of the fundamental and its harmonics up to the ninth over the last seven whole periods. To show that the figure is not the bench's own floor, the same deck is run with the driver replaced by its feedback network alone (ideal 20 kOhm resistors for Rin and Rf on each side into the same 10 pF loads, no amplifier) with the same time step, window and fit. That bench is ``thd_floor`` in ``design/design.toml``.

.. include:: datasheet_figures.rst
   :start-after: .. thd-start
   :end-before: .. thd-end

Input noise
-----------

The noise figures are an estimate from ngspice's ``.noise`` analysis at the operating point of the enabled driver. ngspice has no periodic noise analysis and its devices are silent in transient, so the duty-cycled operation, the preset switches and the sampling are not in these figures. The density is referred to the differential input at 100 kHz, and the output noise is integrated from 1 kHz to 100 MHz at the sampling capacitors. The noise bench splits both by device: the sixteen res_high_po units of Rin and Rf on both sides, the amplifier (every device inside it), and the testbench's own source, sampling and vocm resistors. At tt the feedback share agrees with four 20 kOhm resistors at unity gain each, sqrt(4 x 4kT x 20 kOhm) = 36.4 nV/rtHz, which shows that the poly resistors make their thermal noise in ``.noise``.

.. include:: datasheet_figures.rst
   :start-after: .. noise-start
   :end-before: .. noise-end

Plots
-----

``make plots`` runs each bench below through ``signoff sim`` and draws its plot. Each picture carries the command and the commit of the circuit and bench files in its lower left corner.

.. figure:: plot_settle.png

   Settling after a 1.6 V differential step and its return at ss_cold, the slowest corner, from the settle bench (``signoff sim signoff/driver.toml settle --corner ss_cold``). The lower panel shows the error about the DC solution at the new input level with the 0.05% band.

.. figure:: plot_loop.png

   Differential loop gain and phase at tt from the loop bench (``signoff sim signoff/driver.toml loop --corner tt``), with the loop broken at the amplifier's inputs and the feedback network and loads in place.

.. figure:: plot_wake.png

   Wake-up at ss_cold from the wake bench (``signoff sim signoff/driver.toml wake --corner ss_cold``), with the sequencer co-simulated in Icarus and a full-scale input held. The lowest panel shows the output error about its value at the end of the run.

Layout
------

Each leaf is drawn by its own script in ``layout/`` and passes DRC, LVS and one row on its extracted netlist in its own configuration (``signoff/CELL.toml``). The leaves are placed as below, and the wire estimates of the nets between them come from this placement (Placement of the leaves, in doc/).

.. figure:: placement.png

   Placement of the eight leaves, from ``make placement``.

.. figure:: layout_core.png

   The drawn core (input stage, AuxN and AuxP), rendered from ``build/gds`` by ``layout/render_core.py``.

.. figure:: layout_bias.png

   The bias block, with the beta multiplier's K = 4 device split about its unit device.

.. figure:: layout_output_stage.png

   The output stage, its two sides mirrored, with MOP and MON as interleaved fingers, Cbat and Cc in cap_mim_m3_1 and Rlarge as a serpentine of units.

.. figure:: layout_cmfb.png

   The common-mode feedback, with its pair as a cross-quad and its sense resistors interdigitated.

.. figure:: layout_trim_dac.png

   The trim DAC, with its bit sources split about the master diode.

.. figure:: layout_trim_sense.png

   The sense cell of the offset trim, with its choppers mirror-symmetric and its integrator pair as a common centroid.
