Offset-trim sense cell
======================

``trim_sense`` reads the sign of the voltage between the summing nodes while the driver runs in its loop, for the successive-approximation search of the offset-trim mode (Driver architecture, Chopped offset-trim mode). An input chopper swaps sp and sn into a cascoded NMOS pair. The pair's output currents pass an output chopper, driven by the same phases, into two 400 fF integrating capacitors, and a clocked latch compares the capacitors at the end of the window. The pair, its cascodes, its degenerated PMOS loads and two auto-zero sinks lie between the choppers, so their offsets and flicker noise are modulated. While integrate is low the sinks are diode-connected and store whatever current the stage carries, input included, on 400 fF hold capacitors. That stored current is constant between the choppers and cancels over the whole chop periods of the window, so it only keeps the integrator near its reset level. The latch has a current-limited tail and 16 um2 input devices, and its offset of about 1.4 mV is divided by the integrator's gain of 200 to 470 (pin input to integrator).

Every edge of chop starts a blank of 19 to 37 ns (ff_cold to ss_cold), made by two RC delays and an AOI gate, during which the output chopper is open and a small low-threshold nfet shorts the two sides of the integrator's input. The input chopper switches differ in threshold, so each edge leaves a differential charge on the pair's gates that drains for tens of ns at the slow corners, and the output chopper would otherwise demodulate it into an offset of the same sign in both chop orders (Design notes, Sense cell threshold and noise at ss_cold).

Outside trim all four chopper switches are open, minimum-width keepers hold the chopper's inner nodes at sp and sn, and isolation switches keep the pair's gates off those nodes. Every switch on sp and sn then holds 0 V or the driver's offset, and the summing nodes see only open l = 0.5 switches and the keepers.

Ports
-----

========== ======== ============================================================
port       kind     use
========== ======== ============================================================
sp, sn     analog   summing nodes, the amplifier's vip and vin
chop       logic    low: sp to the pair's positive side; high: crossed
integrate  logic    low: reset and auto-zero; high: integrate
latch      logic    rising edge: decide
trim_on    logic    low: no current, chopper open, decision low
decision   logic    1 when V(sp) > V(sn), valid from 20 ns after latch rises to the next rising edge
nbias      bias     not used; the cell's own mirror runs from pbias
pbias      bias     one P unit (10 uA), switched by trim_on
========== ======== ============================================================

The logic inputs are 1.8 V CMOS levels with the timing of the offset-trim logic at 50 MHz. Each decision settles 16 cycles, holds integrate low for 8, integrates for 64 (four chop periods, chop toggling every 8 cycles) and raises latch for 2. Latch must rise with the fall of integrate or while integrate is still high, because the integrator is cleared once integrate and latch are both low. The chop state during the reset is the state the window starts in.

Figures
-------

From ``signoff sim signoff/driver.toml trim_sense --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 5`` on the schematic, five fixed-seed mismatch samples at every corner. Thresholds and noise are given at the driver's input (twice the pins' value). The threshold is the integrator's zero crossing, interpolated between decisions at +62.5 uV and -62.5 uV at the pins, and does not contain the latch's offset. The latch's share was read once, with a bisection of the latch alone at tt over ten samples (1.4 mV sigma, about 8 uV at the driver's input at a gain of 360), and is not part of the bench.

================================= ====== ======= ======= ======= =======
figure                            tt     ss_cold ss_hot  ff_cold ff_hot
================================= ====== ======= ======= ======= =======
wrong decisions, nominal and 5    0      0       0       0       0
threshold, nominal, uV            0.017  0.011   0.013   0.472   0.252
threshold sigma (both orders), uV 0.73   3.44    0.88    0.78    0.68
worst single-order threshold, uV  6.8    6.4     8.6     10.0    26.4
integrator gain                   364    236     265     421     338
current in trim, uA               66.8   48.4    68.8    69.5    88.0
current outside trim, nA          0.17   0.14    2.0     0.22    2.4
attach offset, worst of 5, uV     5e-5   1e-5    0.026   1e-5    0.026
preamplifier noise, nV/rtHz       23.7   38.4    34.3    17.6    29.6
decision noise, uVrms             29.5   48.7    42.9    21.7    36.8
================================= ====== ======= ======= ======= =======

The off-state current is the same powered and powered down. The offset bench at ff_hot reads a sigma of 2.097 mV over 30 samples without the cell and 2.091 mV with it. Single samples move by up to 45 uV, because the cell's devices shift the mismatch draws of the devices listed after them. With the cell in place but its sp and sn pins left on nets of their own, two samples read the same offset as with the cell attached to within 0.02 uV, in line with the attach offset above. The capacitance that the cell adds to each summing node outside trim is 16.2 fF at tt (15.4 fF at ff_hot, 16.1 fF at ss_cold, read at 10 MHz), and the amplifier adds 2 fF of stub, 18 fF in all. During trim each summing node carries the pair's gate through the closed switches, 133 fF at tt.

Noise
-----

The decision noise is an estimate from ``.noise`` in the reset state with chop low, where the input chopper is direct and the auto-zero sinks are diodes, so that the density referred to the pins is the one that the integrator sees. The output chopper brings the preamplifier's noise at the odd harmonics n of the 3.125 MHz chop frequency to the integrator with weights 8/(pi n)^2. The bench reads the density at n = 1 to 9 and takes the remaining 4% of the weight at the ninth harmonic, so flicker noise is counted where the demodulator takes it and not at its baseband value. The rms of one decision is that effective density over a noise bandwidth of 1/(2T) with T = 1.28 us, doubled to the driver's input. The bench's two 10 kOhm source resistors are removed from the figure, because they stand for the driver's own Rin and Rf. The chopper and isolation switches set most of the noise at the slow corners (Design notes, Sense cell threshold and noise at ss_cold).
