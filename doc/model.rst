Driver model
============

``model/driver_model.sv`` is a real-number SystemVerilog model of the driver for long converter records and for the sequencer's testbench. It solves the differential loop of the amplifier in its resistive inverting loop (Rin = Rf, feedback factor one half) at a fixed time step, with a finite DC gain, a gain-bandwidth product, a second pole, a slow pole-zero pair, a soft slew limit and an input offset. The output common mode is vocm. It runs in Icarus (``iverilog -g2012``), and every parameter takes its value from transistor runs at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - power_on
     - input
     - logic
     - powers the driver; the bias is up BIAS_START_NS after it rises
   * - preset
     - input
     - logic
     - while asserted, holds the differential output at zero and the common mode at vocm
   * - inp, inn
     - input
     - real, V
     - driver inputs
   * - vocm
     - input
     - real, V
     - output common mode
   * - trim_code
     - input
     - logic [9:0]
     - search bits of the trim code, bit k for pin tk (Offset trim logic), TRIM_RESET_CODE when left out
   * - trim_half
     - input
     - logic
     - half element of the trim code, pin t_half, TRIM_RESET_HALF when left out
   * - latch
     - input
     - logic
     - the sense latch takes its decision at each rising edge, low when left out
   * - outp, outn
     - output
     - real, V
     - driver outputs, clamped to 0 V and VDD_V
   * - decision
     - output
     - logic
     - 1 when V(sp) - V(sn) exceeded SENSE_THRESHOLD_V at the last rising edge of latch, 0 before the first

Equations
---------

The amplifier input u is the difference of the two summing nodes. With Rin = Rf it is

    u = -(v_in + OFFSET_V + v_od) / 2

where v_od = outp - outn and v_in is the input difference inp - inn after a single pole at INPUT_POLE_HZ. The lead capacitors Cf across Rf keep the feedback factor flat at one half, but they also put a pole, at 1/(2 pi Rf Cf), on the path from the input to the summing node alone, so the model applies that pole to the input and not inside the loop. A trim code adds

    -sum_k (b_k - r_k) w_k - (h - r_h) w_half

to OFFSET_V, where b_k are the bits of trim_code, h is trim_half, r_k and r_h are the same bits of the reset code, and w_k and w_half are the weights TRIM_WEIGHT_T0_V to TRIM_WEIGHT_T9_V and TRIM_WEIGHT_HALF_V. OFFSET_V is therefore the offset at the reset code, and a code with an unknown bit adds nothing. The sense latch compares -(inp - inn + outp - outn)/2, the difference of the summing nodes that the equal resistors give, with SENSE_THRESHOLD_V.

The amplifier's gain from u to v_od is

    A(s) = A0 / ((1 + s/w1) (1 + s/w2)) * (1 + s/wz) / (1 + s/wp)

with A0 = 10^(GAIN_DB/20), w1 = 2 pi GBW_HZ / A0, w2 = 2 pi POLE2_HZ, and the pair wz = 2 pi DOUBLET_ZERO_HZ and wp = 2 pi DOUBLET_POLE_HZ. The slew limit acts on the dominant stage. Its rate of change is SLEW_V_PER_US tanh(r / SLEW_V_PER_US), where r is the rate that the linear equations ask for, so the limit is soft and the model is linear for small signals. At DC the output is

    v_od = -(v_in + OFFSET_V) * (A0/2) / (1 + A0/2)

Each first-order section is stepped with its exact response to an input held over one step. The loop is solved implicitly in each step: the output is an affine function of u over the step, so the loop equation is solved for u before the states are updated, and the loop has no step of delay. The slew limit is applied to that solution. An input that is not a finite number is read as 0 V, and power_on or preset at x or z is read as power-down or preset, so the outputs are never x or NaN.

Parameters
----------

Every parameter is a module parameter with its unit in its name. The figures on this page come from one model bench run, ``signoff sim signoff/driver.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the circuits of commit 03090ac with every leaf extracted (the model bench run). The defaults of the gain, frequency, slew, offset, power-down and start-up parameters are its tt values, rounded to four digits. The model bench writes the values of its own corner to ``model_parameters.txt`` in its run folder. At tt it also runs the model with its defaults alone on the same transistor step, and the project's row ``model_defaults_agreement`` holds that difference to 15%, as ``model_settling_agreement`` holds the model with the run's own parameters at each corner (10.7% for both at tt in the model bench run).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - How it is obtained
     - tt
   * - VDD_V
     - V
     - the corner's supply
     - 1.8
   * - GAIN_DB
     - dB
     - loop gain at 1 mHz over the feedback factor of one half, ac run (``benches/model/loop.sp``)
     - 166.0
   * - GBW_HZ
     - Hz
     - from the loop gain's 0 dB crossover fc and the second pole, fc sqrt(1 + (fc/f2)^2) / (0.5 k), where k is the gain step of the pole-zero pair, ac run
     - 52.92e6
   * - POLE2_HZ
     - Hz
     - fc / tan(90 deg - phase margin), ac run
     - 67.85e6
   * - INPUT_POLE_HZ
     - Hz
     - phase of the closed-loop response over the loop gain's T/(1+T), median of f/tan(-phase) from 0.5 to 5 MHz, ac run
     - 15.00e6
   * - DOUBLET_ZERO_HZ, DOUBLET_POLE_HZ
     - Hz
     - the step k of |T| f between 60 dB under the DC gain and a tenth of the crossover, centred where |T| f is halfway on a log scale, ac run
     - 35.68e3, 37.06e3
   * - SLEW_V_PER_US
     - V/us
     - mean output slope between 20% and 80% of the swing, mean of both edges of a 2 V differential step, transient run (``benches/model/slew.sp``)
     - 31.64
   * - OFFSET_V
     - V
     - minus the differential output with the inputs at vdd/2, DC run (``benches/model/loop.sp``)
     - 28.81e-6
   * - POWERDOWN_GAIN_V_PER_V
     - V/V
     - differential output over differential input with power_on low, DC run (``benches/model/loop.sp``)
     - 0.5942
   * - BIAS_START_NS
     - ns
     - bias core within 1% of its final current after its enable rises, transient run of the bias block (``benches/model/bias.sp``)
     - 447.9
   * - STEP_NS
     - ns
     - fixed time step; 0.05 in the model bench, 1 in the long record
     - 0.05
   * - TRIM_WEIGHT_T0_V to TRIM_WEIGHT_T9_V
     - V
     - offset at the driver's input with the pin low less the offset with it high, the other pins at the reset code, DC runs of the trim record (``benches/trim_record/dac.sp``); the defaults are the nominal weights at an LSB of 50 uV
     - 50e-6, 75e-6, 125e-6, 225e-6, 400e-6, 750e-6, 1.35e-3, 2.45e-3, 4.45e-3, 8.1e-3
   * - TRIM_WEIGHT_HALF_V
     - V
     - the same for t_half
     - 25e-6
   * - TRIM_RESET_CODE, TRIM_RESET_HALF
     -
     - the reset code of the trim logic, against which the weights act
     - 10'b1000100100, 1
   * - SENSE_THRESHOLD_V
     - V
     - input-referred threshold of the sense latch at the summing nodes, 0 until a sense bench gives it
     - 0.0

The loop gain is measured by Middlebrook's method, with a voltage injected in series between each summing node and its amplifier pin and then a current injected into the summing node. Near the crossover the amplifier's input capacitance is not small against the impedance of the summing node, so the voltage ratio alone reads too much gain and phase there (with the first Miller resistor, 85.9 degrees of margin at tt against 49.3 degrees from both injections, in the same run). With both injections the closed-loop response divided by T/(1+T) is a single pole, the lead network's pole that INPUT_POLE_HZ carries (15.0 MHz at tt in the model bench run). On an earlier cut of the circuit a fit of a pole and a zero from 0.3 MHz to the crossover put the zero beyond any frequency of interest.

No parameter is taken from the transistor step that the agreement is judged on. The model bench runs without mismatch, so the nominal circuit's offset is that of the trim DAC at its reset code (28.8 uV at tt in the model bench run, the default of OFFSET_V). A sample of the offset can be given to OFFSET_V by hand.

Power-down, preset and wake-up
------------------------------

The wake sequencer raises power_on and preset together, holds preset for 56 cycles (1.12 us) and then releases it. In the model the bias is up BIAS_START_NS after power_on rises (448 ns at tt and 617 ns at ss_cold and ss_hot in the model bench run), inside the preset window. While preset is asserted the differential output is zero and the common mode is vocm, as the transistor preset holds them. When preset falls, the loop starts from that state and settles to -(v_in + OFFSET_V) times the closed-loop gain. The model bench reads this settling from the model's own step run (``model_release_ns``, with the input held at -0.8 V): 39.2 to 51.9 ns at the five corners, well inside the 12 cycles (240 ns) before ready.

While power_on is low, the transistor driver's output stage is off and the feedback and common-mode sense resistors tie the outputs to the inputs. The model then sets the output common mode to the input common mode and the differential output to POWERDOWN_GAIN_V_PER_V times the input difference (0.590 to 0.599 at the five corners). This is the DC value. The transistors reach it through the 10 pF loads with a time constant of several hundred nanoseconds, which the model leaves out.

If preset falls before the bias is up, or power_on rises while preset is already low, the outputs keep their last value until BIAS_START_NS has passed, and the loop then starts from that state with no preset. In the transistor circuit such a wake-up starts with Cbat uncharged and the compensation nodes away from their operating points, which no bench covers, so the model's settling in that case is optimistic.

Agreement with the transistors
------------------------------

The model bench (``scripts/model_bench.py``, bench ``model`` in ``signoff/driver.toml``) runs four decks under ``benches/model/`` at each corner with the netlist that signoff gives, extracted where the cells are drawn: the loop (DC and ac), the bias start-up, the 2 V slew step and the 1.6 V transistor step. It writes the parameters, runs the model's own 1.6 V step in Icarus (``tests/cases/model_step_tb.sv``) with the transistor step's exact size at the driver pins, and compares the 0.05% settling times, the worse edge of each. Both are read with the settle bench's measurement, from the DC final values. The row ``model_settling_agreement`` bounds the difference at 15%, and the project's row ``model_settling`` holds the model's own settling to the specification's 200 ns. With every leaf extracted the bench takes about 2 to 3 minutes of one core a corner.

The figures below come from the model bench run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, ns
     - Model, ns
     - Difference, %
     - Phase margin, deg
     - Slew, V/us
   * - tt
     - 98.20
     - 87.70
     - 10.7
     - 69.3
     - 31.6
   * - ss_cold
     - 104.03
     - 105.98
     - 1.9
     - 75.0
     - 23.4
   * - ss_hot
     - 102.60
     - 114.65
     - 11.7
     - 75.3
     - 28.8
   * - ff_cold
     - 78.10
     - 70.22
     - 10.1
     - 63.1
     - 38.0
   * - ff_hot
     - 79.23
     - 74.23
     - 6.3
     - 63.9
     - 44.9

The model is faster than the transistors at tt, ff_cold and ff_hot and slower at ss_cold and ss_hot, so the margin to the 15% limit is thin at tt, ss_hot and ff_cold. The transistors overshoot after slewing by a few mV (2.4 mV at tt, 10.5 mV at ff_cold with a 1.8 kOhm Miller resistor), because the Miller resistor holds a drop while the output slews, and the model has no such term. At ss_hot the transistors' last millivolts settle faster than the model's input pole allows. The model bench at the crossing corners is in Crossing corners.

The first cut read the loop gain from the injected voltage alone and put the second pole where that reading's phase margin (82 to 91 degrees) placed it. It met the row at tt (6.4%), ss_cold (5.9%) and ss_hot (5.0%) but read 25.2% at ff_cold, where the transistors overshoot by 57 mV after slewing and ring at about 30 MHz while the model did not ring. The loop gain from both injections then gave margins of 44.0 to 54.7 degrees, below the specification's 60, and the Miller resistor was lengthened to about 1.5 kOhm (design notes, Loop gain from the injected voltage alone).

The planted fault ``miller_capacitor_tenfold`` types both Miller capacitors ten times too large. The model follows the slower circuit (19% to 63% from the transistors' 569 to 635 ns), and its own settling of 678 to 1025 ns fails ``model_settling`` at all four corners (``signoff run signoff/driver.toml`` at commit b871ffc).

Long record
-----------

``make model-record`` runs the model with its tt defaults into an ideal sampler, with a full-scale 100 kHz sine over 16384 coherent samples at 1 MS/s, and writes the spectrum and the settling error at the sample instants to the model record page.

What the model leaves out
-------------------------

- Transistor noise. The model makes no noise, and the noise bench gives the transistors' noise from ``.noise``.
- Distortion other than the soft slew limit. The thd bench measures the transistors' distortion.
- The common-mode loop. The output common mode equals vocm at once after release.
- The auxiliary loops' own pole-zero pairs. They lie near the auxiliary crossovers, above the main crossover, and the ac run does not separate them from the second pole, which carries them.
- Higher poles and the notch in the loop gain above the crossover, and the onset delay of a few nanoseconds before the transistor output starts to slew.
- Any dependence of the slew rate on the size of the step, because class-AB drive grows with the error at the amplifier input. The slew rate comes from a 2 V step.
- The overshoot after slewing that the drop across the Miller resistor causes.
- Mismatch, supply and temperature drift within a run, and the output swing limit other than the supply rails.
- The time constant of the power-down state, and wake-up from a state other than preset.
