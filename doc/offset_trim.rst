Offset trim logic
=================

``offset_trim`` (``logic/offset_trim.sv``) runs the successive-approximation search of the chopped offset-trim mode
and holds the trim code. ``driver_control`` (``logic/driver_control.sv``) is the control top that places it beside
``wake_sequencer``. The top is what the OpenROAD flow builds (Wake sequencer flow) and what ``benches/control.inc``
runs in d_cosim for the transistor testbenches. Both modules run on the 50 MHz clock and stay powered while the driver
is powered down, so a code survives every power-down until the next reset.

Pins
----

The pins of ``driver_control`` are listed in module port order, which is also the order in which ivlng maps them.
``benches/control.inc`` brings them out as the subcircuit ``driver_control_cosim`` with the ports vdd clk rst_n enable
trim decision power_on preset ready t0 to t9 t_half trim_on chop integrate latch trim_done, where t0 is trim_code[0]
and t_half is trim_half.

==============  =========  ===================================================================================
pin             direction  function
==============  =========  ===================================================================================
clk             input      50 MHz clock
rst_n           input      reset, asserted low at any time and released on clk
enable          input      asynchronous, wakes the driver through a two-flop synchroniser
trim            input      asynchronous trim request, two-flop synchroniser, a rising edge starts one search
decision        input      sense latch output, 1 when V(sp) - V(sn) exceeds the sense threshold
power_on        output     from the wake sequencer
preset          output     from the wake sequencer
ready           output     the sequencer's ready while no search runs or waits
trim_code[9:0]  output     search bits to trim_dac, bit k drives pin tk
trim_half       output     half element to trim_dac, pin t_half
chop            output     chopper phase of trim_sense, toggles every 8 cycles while integrating
integrate       output     high while trim_sense integrates, low for its reset and auto-zero
latch           output     latch pulse of trim_sense, 2 cycles
trim_on         output     trim_sense powered, high from the start of a search to its last decision
trim_done       output     a search has completed since reset
==============  =========  ===================================================================================

decision must hold its value from the latch pulse until one clock after latch falls, where the logic samples it.
It changes only after a rising edge of latch, so its setup time is three clock periods.

Trim code
---------

Each pin of the trim DAC steers its own current into one M node or the other, and its weights are redundant
(sub-binary). The code is therefore a set of bits and never a number, and no addition or carry acts on it. The nominal
weights at the driver's input are listed below in units of t0's weight, the LSB (about 50 uV).

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
t_half  t0      t1      t2      t3      t4      t5      t6      t7      t8      t9
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0.5     1       1.5     2.5     4.5     8       15      27      49      89      162
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Every weight is at most one LSB more than the sum of the lower weights, so the levels of the ten search bits leave no
gap wider than one LSB. The sign is fixed for the project. decision = 1 means that the summing nodes read V(sp) > V(sn),
and a high pin lowers V(sp) - V(sn). Relative to zero differential current a code sits at
sum (b_k - 1/2) w_k + (h - 1/2) w_half. Reset sets RESET_CODE and RESET_HALF, by default t9, t5, t2 and t_half high
(``10'b1000100100`` and 1), whose nominal level is exactly zero.

A search tries the bits from t9 down. Each trial raises the bit under trial with the lower bits and t_half low, keeps
it on decision = 1 and clears it on decision = 0. The trials then end on a level at most one LSB below the crossing,
and t_half rises with the final code to put the crossing within half an LSB. The offset at the driver's input is left
within half an LSB of twice the sense threshold when the untrimmed offset less twice the threshold lies between -180
and +180.5 LSB of the reset code (about +/- 9 mV). Beyond that range the code ends with every search bit low or every
search bit high.

Timing of one decision
----------------------

The cycles of one decision, counted from the clock edge that applies its trial code, are listed below. trim_on is high
throughout, and the integrator of trim_sense is held in reset whenever integrate is low.

=================  =========================  ==============  =============================  =====
phase              cycles                     integrate       chop                           latch
=================  =========================  ==============  =============================  =====
settle             16 (SETTLE_CYCLES)         low             low                            low
reset, auto-zero   8 (RESET_CYCLES)           low             low                            low
integrate          64, or 128 for the last 2  high            low first, toggles every 8     low
latch              2 (LATCH_CYCLES)           high            low                            high
decide             1                          low             low                            low
=================  =========================  ==============  =============================  =====

The integrating window holds a whole number of chop periods (4, or 8 for the last two decisions), so chop is low again
when latch rises. integrate stays high under the latch pulse, because the integrator resets as soon as integrate falls.
The latch takes its sign at its rising edge, at the end of the last whole period. decision is sampled at the edge that
ends the decide cycle, which also applies the next trial code or the final code.

A short decision takes 91 cycles (1.82 us) and each of the last two takes 155 cycles (3.10 us), so a search takes
1038 cycles from its first trial to its last decision. The settle phase covers the DAC and the driver's loop. The settling
of a trial code was not measured on its own, and the transistor search meets its rows with 16 cycles. The parameters of ``offset_trim`` change these counts, and
``driver_control`` passes them through.

=================  ===============  =========================================================
parameter          default          meaning
=================  ===============  =========================================================
SEARCH_BITS        10               bits searched, the width of trim_code
RESET_CODE         10'b1000100100   trim_code after reset, the code nearest zero
RESET_HALF         1                trim_half after reset
SETTLE_CYCLES      16               cycles from a trial code to the reset phase
RESET_CYCLES       8                integrator reset and auto-zero
CHOP_HALF_CYCLES   8                half a chop period, fchop = 50 MHz / 16
INTEGRATE_PERIODS  4                chop periods in the window of a decision
LONG_BITS          2                last decisions with the longer window
LONG_PERIODS       8                chop periods in the longer window
LATCH_CYCLES       2                width of the latch pulse
READY_DELAY        12               cycles from the last decision to ready, shared with the sequencer
=================  ===============  =========================================================

The longer window of the last two decisions halves the noise power of the decisions that set the final LSBs, at a
cost of 2.56 us of trim time (Design notes, Trim time against its budget). A search then takes 20.8 us from trim to
trim_done, within the 25 us bound and 0.8 us over the 20 us budget.

Requests and ready
------------------

A search starts on a rising edge of the synchronised trim while the sequencer's ready is high. trim_on rises on the
third clock edge after trim, 2 to 3 cycles after the request. A trim held high starts one search only. A rising edge
while the sequencer is not ready (powered down, in preset or in the ready delay after preset) is kept and starts the
search one clock after the sequencer's ready rises. A rising edge during the ready delay after a search is kept and
starts a search one clock after that delay. A rising edge during a search is dropped, because that search serves it.

ready is the sequencer's ready and not busy. busy is high from a request, waiting or started, until READY_DELAY cycles
after the last decision, so ready stays low from a request to 12 cycles after the final code has been applied and
never rises for a single cycle before a waiting search.

trim_done rises with the last decision of the first search after reset and stays high until reset. A new search does
not clear it, because the held code is still a searched one and comes back if that search is aborted. The system
learns that a repeated search has ended from ready.

Abort and reset
---------------

If power_on falls during a search (enable fell), the search is aborted at the next clock edge, so trim_on, chop,
integrate and latch fall one clock (20 ns) after power_on. trim_code and trim_half return to the last completed code,
or to the reset code if no search has completed, and trim_done keeps its value. A request that waits at that moment is kept for the next wake.

rst_n low clears everything at once. trim_code, trim_half and the held code go to the reset code, trim_done and any
waiting request are cleared, and every other output is low. A trim that is high when reset is released counts as a new rising edge.

Registers
---------

==============================  ====  ==========  ================================================================
register                        bits  reset       function
==============================  ====  ==========  ================================================================
trim_code, trim_half            11    RESET_CODE  applied code, the trial during a search
kept_code, kept_half            11    RESET_CODE  last completed code, restored on abort
trial                           10    0           one-hot, the bit under trial
state                           3     idle        idle, settle, reset, integrate, latch, decide, hold
count                           5     0           cycles in the phase, or in the half chop period
halves                          5     0           half chop periods in the window
pending                         1     0           request waiting for ready
trim_meta, trim_sync            2     0           trim synchroniser
trim_last                       1     0           synchronised trim of the previous cycle, for the rising edge
chop, integrate, latch,         6     0           registered outputs
trim_on, trim_done, busy
==============================  ====  ==========  ================================================================

The control top holds 69 flip-flops, 14 of them in the wake sequencer. With RESET_HALF = 1 kept_half never changes, so
synthesis keeps 68. Every output is a register except ready, which is the AND of two registers clocked on the same
edge.

Driver model
------------

The driver model (Driver model) takes trim_code, trim_half and latch and gives decision. Each pin moves the model's
offset at the driver's input by its own weight (TRIM_WEIGHT_T0_V to TRIM_WEIGHT_T9_V and TRIM_WEIGHT_HALF_V) when it
differs from the reset code, and an unknown code moves it by nothing. At each rising edge of latch the model sets
decision to 1 if V(sp) - V(sn) = -(inp - inn + outp - outn)/2 exceeds SENSE_THRESHOLD_V. With the inputs shorted this
difference is half the offset at the driver's input.

Verification
------------

The sequencer bench (``tests/sequencer_bench.sh``, bench ``sequencer`` in ``signoff/driver.toml``) runs two Icarus
testbenches around the driver model. ``tests/cases/wake_sequencer_tb.sv`` checks the wake sequence through the control
top with trim held low, and checks that the trim outputs hold the reset code. ``tests/cases/driver_control_tb.sv``
follows every search cycle by cycle against the schedule above, with decision taken from the model. After the search
it checks the final code against a search on the model's own weights and, inside the range, the model's
V(sp) - V(sn) against the threshold. The model's weights are the nominal ones at an LSB of 50 uV, or in the run
trim_spread the same with every weight 8% off, high and low by turns from t0 up. Its full run covers a trim held high
from ready, a request in preset followed by enable falling mid-search, a request while powered down, a request in the
ready delay, a request between preset and ready followed by reset mid-search, an abort before any search has
completed, and a request dropped by reset. The other runs make one search each. Every output of the control top is
checked for x and z after reset and for changes away from a clock or reset edge.

The figures below come from ``signoff sim signoff/driver.toml sequencer``, and the final codes (t9 to t0, then
t_half) from the logs of its runs. The residual is the offset at the driver's input after the search less twice the
sense threshold.

=================  ========  =========  ===============  ============
run                offset    threshold  final code       residual
=================  ========  =========  ===============  ============
trim_full          5.3 mV    12 uV      1101001100 1     1.0 uV
trim_negative      -2.7 mV   -8 uV      0101010010 1     16.0 uV
trim_small         0.123 mV  0          1000101000 1     23.0 uV
trim_spread        -6.1 mV   3 uV       0001100000 1     23.0 uV
trim_range_top     8.95 mV   5 uV       1111111110 1     -10.0 uV
trim_range_bottom  -8.9 mV   5 uV       0000000010 1     -10.0 uV
trim_above_range   9.5 mV    5 uV       1111111111 1     out of range
trim_below_range   -9.5 mV   5 uV       0000000000 1     out of range
=================  ========  =========  ===============  ============

================  =====================  =========
figure            limit                  value
================  =====================  =========
bench_failures    0                      0
reset_unknowns    0                      0
trim_ns           25000 (budget 20000)   20813
trim_residual_uv  half an LSB            22.98
================  =====================  =========

trim_ns runs from the trim edge to the rise of trim_done in the full run. It holds the synchroniser's 2.65 cycles and
the 1038 cycles of the search.

``tests/test_sequencer_cosim.sh`` runs ``tests/cases/control_cosim.sp``, which loads the pins of
``driver_control_cosim`` with capacitors and drives decision from a fixed waveform. It checks the code before the
request (1000100100 with t_half high), the first trial (1000000000 with t_half low), the final code of the scripted
decisions (1010010110 with t_half high), the phases of the first decision and the ready delay, and the trim time,
20806 ns from a trim edge 7 ns earlier in the clock period.

The planted fault ``trim_keep_inverted`` (``tests/faults/trim_keep_inverted.patch``) keeps the bit under trial on
decision = 0. The sequencer bench then reads 10522 failed checks, among them every residual.
