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
| amplifier, driver, feedback | circuits/amplifier.spice, circuits/driver.spice | the six leaves with three pairs of break-point ports (cm_out and cm_ctrl, gcn_n and gcn_n_gate, gcp_n and gcp_n_gate) that the driver joins; the feedback network of Rin, Rf and the lead capacitors Cf |
| wake_sequencer | logic/wake_sequencer.sv | 2-flop synchroniser, preset count (56 cycles), ready 12 cycles after release |

`ready` rises 12 clock cycles after preset falls and falls with power_on, so the converter can sample on it.

## Results

The input stage, AuxN and AuxP are drawn (`layout/draw_core.py`, picture in `doc/layout_core.png`) and clean in DRC, LVS and their own configurations. The bias block, the output stage and the CMFB are not drawn and are simulated from their schematics with estimated wire loads. The figures below come from one run of `signoff run signoff/driver.toml` on 2026-12-25, with the drawn cells extracted (capacitance only). signoff labels every figure of that run "schematic" in `spec/values.csv`, because the undrawn cells stay schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C). The real-number model is not built yet.

| Figure | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| settling, 1.6 V step, typical | 200 ns | 99.3 ns | tt | met, extracted core |
| settling, 1.6 V step | 200 ns | 121.8 ns | ss_cold | met, extracted core |
| wake-up from enable | 2000 ns | 1251 ns | ss_cold | met, extracted core |
| output error from ready on | 0.8 mV | 0.116 mV | ss_hot | met, extracted core |
| DC open-loop gain | 105 dB | 134.8 dB | ss_hot | met, extracted core |
| differential phase margin | 60 deg | 81.7 deg | ff_cold | met, extracted core |
| common-mode phase margin | 60 deg | 64.9 deg | ff_cold | met, extracted core |
| AuxN loop phase margin | 45 deg | 68.3 deg | ff_cold | met, extracted core |
| AuxP loop phase margin | 45 deg | 50.6 deg | ff_cold | met, extracted core |
| AuxN, AuxP doublet settling | 100 ns | 72.6, 68.6 ns | tt, ss_hot | met, extracted core |
| AuxN, AuxP follower loop phase margin | 45 deg | 61.2, 55.0 deg | ff_cold | met, extracted core |
| preset state at release (o1, MON gates) | 3 mV | 0.54 mV | ss_hot | met, extracted core |
| preset state at release (outputs) | 10 mV | 5.42 mV | ss_cold | met, extracted core |
| preset state at release (vpre, vbn, cm_ctrl) | 10 mV | 3.98 mV | tt | met, extracted core |
| bias start-up after enable | 1000 ns | 497 ns | ss_hot | met, schematic |
| bias start-up after a 10 us supply ramp | 1000 ns | 0 ns | all | met, schematic (within 1% before the ramp reaches 90%) |
| quiescent current | 1000 uA | 673 uA | tt | met, extracted core |
| power-down current at 125 C | 5 uA | 1.66 uA | ff_cold | met, extracted core |
| input offset sigma, 30 seeds | 3 mV | 2.08 mV | tt | met, extracted core |
| THD, 100 kHz, 1.6 Vpp (stretch) | -80 dBc | -117.2 dBc | tt | met, extracted core |
| input noise at 100 kHz (reported) | | 78.3 nV/rtHz | ss_hot | extracted core, from .noise |
| output noise, 1 kHz to 100 MHz (reported) | | 286 uVrms | ss_hot | extracted core, from .noise |
| sequencer outputs unknown after reset | 0 | 0 | | met, Icarus |

`make results-table` runs the settle, loop and aux benches at the four corners with and without `--schematic` and writes the side-by-side table below to `doc/results_table.md` (the schematic of a drawn cell carries no wire estimates, because LVS compares it with the layout).

| Figure | Limit | Schematic, worst (corner) | Extracted core, worst (corner) |
|---|---|---|---|
| settling, 1.6 V step | 200 ns | 115.8 ns (ss_cold) | 121.8 ns (ss_cold) |
| DC open-loop gain | 105 dB | 134.9 dB (ss_hot) | 134.8 dB (ss_hot) |
| differential phase margin | 60 deg | 83.1 deg (ff_cold) | 81.7 deg (ff_cold) |
| common-mode phase margin | 60 deg | 65.3 deg (ff_cold) | 64.9 deg (ff_cold) |
| AuxN loop phase margin | 45 deg | 71.6 deg (ff_cold) | 68.3 deg (ff_cold) |
| AuxP loop phase margin | 45 deg | 49.7 deg (ff_cold) | 50.6 deg (ff_cold) |
| AuxN doublet settling | 100 ns | 64.9 ns (ss_hot) | 72.6 ns (tt) |
| AuxP doublet settling | 100 ns | 52.9 ns (tt) | 68.6 ns (ss_hot) |

The three drawn cells have their own configurations (`signoff/input_stage.toml`, `signoff/aux_n.toml`, `signoff/aux_p.toml`), each with one row on the extracted cell: input-stage settling, the AuxN margin and the AuxP margin. `doc/crossings.rst` holds the shortest bench of each block at the crossing corners that the four corners leave out, `doc/offset_split.rst` the offset split by device, and `doc/operating_point.rst` the headroom of every stacked device. The parts not built yet (the real-number model, the sequencer's bench around it and its flow, and two planted faults) are listed with their reasons in `signoff/pending`.

## Sign-off

The project needs the `signoff` tool, which judges every row above against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Running

On a fresh machine, from the project's root:

```
make settle     # the settle bench at tt, prints settle_ns
make test       # unit tests, the sequencer co-simulation test, signoff run, then signoff/pending
```

`.ci/run` installs what the tests use and calls `make test`, which draws the core into `build/gds` first. `make op-table` rewrites the operating-point table in `doc/operating_point.rst`, `make offset-split` the offset split, `make crossings` the crossing corners, `make results-table` the side-by-side table, and `make corners` runs the settle bench at every corner. `scripts/make_nodesets.py` rewrites the nodesets of the benches after a circuit change. The design-only benches and the crossing corners sit in `design/design.toml`, outside `signoff/`. Python 3 with NumPy and pytest, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`) and the SKY130 kit under `PDK_ROOT` are required.
