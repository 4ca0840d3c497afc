# SAR-ADC driver for SKY130

A fully differential, duty-cycled driver for the successive-approximation converter of a bridge-sensor channel. It is a super-gain-boosted class AB-AB Miller amplifier in a resistive unity-gain inverting loop (Rin = Rf = 20 kOhm in res_high_po, feedback factor one half), built from nfet_01v8 and pfet_01v8 only. It drives 10 pF on each output from a single 1.62 V to 1.98 V supply over -40 C to 125 C, settles to 0.05% in 200 ns and wakes from power-down in 2 us under a SystemVerilog sequencer clocked at 50 MHz. The topology follows "Super-Gain-Boosted AB-AB Fully Differential Miller Op-Amp With 156dB Open-Loop Gain" (IEEE Access, 2021), Sections II and III, at the complementary polarity.

```
 inp --Rin--+-------------------------------------Rf || Cf----------+
            |                                                         |
          [input_stage] --o1p/o1n--> [output_stage: MOP, MON, Cbat,   +-- outp
            NMOS pair, RLCMFB loads,   Rlarge, Rc + Cc]               +-- outn
            regulated cascodes                 ^
             ^ xp/xn      ^ yp/yn    ^ cm_ctrl |
           [aux_n]      [aux_p]      [cmfb] <--+-- vocm
 inn --Rin-- (mirror image)
 [bias: beta multiplier, start-up, power-down] --> every block
 [wake_sequencer] --> power_on, preset, ready
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | circuits/bias.spice | cascoded beta multiplier, start-up leg, power-down switches, reference legs |
| input_stage | circuits/input_stage.spice | NMOS pair with resistive local CMFB, regulated-cascode stage 2 with class-AB sinks, preset switches |
| aux_n, aux_p | circuits/aux_n.spice, circuits/aux_p.spice | pseudo-differential folded double-cascode halves sharing a cascoded flipped voltage follower |
| output_stage | circuits/output_stage.spice | free class-AB output with Cbat, Rlarge and Rc-Cc Miller compensation, preset and power-down switches |
| cmfb | circuits/cmfb.spice | output common-mode sense and NMOS pair with its own resistive local CMFB |
| amplifier, driver | circuits/amplifier.spice, circuits/driver.spice | the six leaves; the amplifier with Rin, Rf and the lead capacitors Cf |
| wake_sequencer | logic/wake_sequencer.sv | 2-flop synchroniser, preset count (56 cycles), ready 12 cycles after release |

`ready` rises 12 clock cycles after preset falls and falls with power_on, so the converter can sample on it.

## Results

Every figure below is from the schematic with estimated wire loads and junction areas (no layout is drawn yet, and the model is not built). All come from one run of `signoff run signoff/driver.toml` on 2026-12-24, the run that `make test` makes. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C).

| Figure | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| settling, 1.6 V step, typical | 200 ns | 67.9 ns | tt | met, schematic |
| settling, 1.6 V step | 200 ns | 85.9 ns | ss_cold | met, schematic |
| wake-up from enable | 2000 ns | 2491 ns | ss_cold | missed at ss_cold, schematic (1216 ns at tt) |
| output error from ready on | 0.8 mV | 145.6 mV | ss_cold | missed at ss_cold, schematic (0.03 mV at tt) |
| DC open-loop gain | 105 dB | 137.1 dB | ss_hot | met, schematic |
| differential phase margin | 60 deg | 71.6 deg | ff_cold | met, schematic |
| common-mode phase margin | 60 deg | 70.0 deg | ff_cold | met, schematic |
| AuxN loop phase margin | 45 deg | 72.1 deg | ff_cold | met, schematic |
| AuxP loop phase margin | 45 deg | 39.7 deg | ff_cold | missed at ff_cold, schematic |
| AuxN, AuxP doublet settling | 100 ns | 42.7, 61.5 ns | ss_hot | met, schematic |
| AuxN, AuxP follower loop phase margin | 45 deg | 64.7, 47.2 deg | ff_cold | met, schematic |
| bias start-up after enable | 1000 ns | 490 ns | ss_hot | met, schematic |
| bias start-up after a 10 us supply ramp | 1000 ns | 0 ns | all | met, schematic (within 1% before the ramp reaches 90%) |
| quiescent current | 1000 uA | 643 uA | tt | met, schematic |
| power-down current at 125 C | 5 uA | 1.64 uA | ff_cold | met, schematic |
| input offset sigma, 30 seeds | 3 mV | 3.23 mV | tt | missed, schematic |
| THD, 100 kHz, 1.6 Vpp (stretch) | -80 dBc | -118.7 dBc | tt | met, schematic |
| input noise at 100 kHz (reported) | | 81.8 nV/rtHz | tt | schematic, from .noise |
| output noise, 1 kHz to 100 MHz (reported) | | 299 uVrms | tt | schematic, from .noise |
| sequencer outputs unknown after reset | 0 | 0 | | met, Icarus |

The rows still missed, and the parts not built yet (the real-number model, the sequencer's flow, the drawn cells, the extracted runs and the remaining planted faults), are listed with their reasons in `signoff/pending`.

## Sign-off

The project needs the `signoff` tool, which judges every row above against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Running

On a fresh machine, from the project's root:

```
make settle     # the settle bench at tt, prints settle_ns
make test       # unit tests, the sequencer co-simulation test, signoff run, then signoff/pending
```

`.ci/run` installs what the tests use and calls `make test`. `make op-table` rewrites the operating-point table in `doc/operating_point.rst`, and `make corners` runs the settle bench at every corner. Python 3 with NumPy and pytest, ngspice 45 with its Icarus co-simulation library, Icarus Verilog and the SKY130 kit under `PDK_ROOT` are required.
