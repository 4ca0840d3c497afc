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
trim decision power_on preset ready t0 to t9 trim_on chop integrate latch trim_done, where t0 is trim_code[0].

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
trim_code[9:0]  output     offset-binary code to trim_dac, bit 0 worth half an LSB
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

Code 512 (``10'b1000000000``) is zero trim and is set by reset. Bits 9 to 1 carry the binary trim code and bit 0 adds
half an LSB. The sign is fixed for the project: decision = 1 means that the summing nodes read V(sp) > V(sn), and a
higher code lowers V(sp) - V(sn). At the driver's input a code moves the offset by -(trim_code - 512)/2 LSB. The codes
that a search can end on (2 to 1023) span +255 to -255.5 LSB, about +/- 11 mV with the trim DAC's LSB of about 43 uV.

The search sets the bits from the MSB down, each as a trial with bit 0 at 1, so that every trial sits half an LSB above
its binary code. A bit is kept on decision = 1 and cleared on decision = 0. After the last decision the code becomes
the searched binary code plus one LSB with bit 0 cleared, which saturates at 1023. The offset at the driver's input is
then within half an LSB of twice the sense threshold, instead of anywhere within one LSB below it.

Timing of one decision
----------------------

The cycles of one decision, counted from the clock edge that applies its trial code, are listed below. trim_on is high
throughout, and the integrator of trim_sense is held in reset whenever integrate is low.

=================  =========================  ==============  =============================  =====
phase              cycles                     integrate       chop                           latch
=================  =========================  ==============  =============================  =====
settle             32 (SETTLE_CYCLES)         low             low                            low
reset, auto-zero   8 (RESET_CYCLES)           low             low                            low
integrate          64, or 128 for the last 2  high            low first, toggles every 8     low
latch              2 (LATCH_CYCLES)           high            low                            high
decide             1                          low             low                            low
=================  =========================  ==============  =============================  =====

The integrating window holds a whole number of chop periods (4, or 8 for the last two decisions), so chop is low again
when latch rises. integrate stays high under the latch pulse, because the integrator resets as soon as integrate falls.
The latch takes its sign at its rising edge, at the end of the last whole period. decision is sampled at the edge that
ends the decide cycle, which also applies the next trial code or the final code.

A short decision takes 107 cycles (2.14 us) and each of the last two takes 171 cycles (3.42 us), so a search takes
1091 cycles from its first trial to its last decision. The parameters of ``offset_trim`` change these counts, and
``driver_control`` passes them through.

=================  =======  =========================================================
parameter          default  meaning
=================  =======  =========================================================
SEARCH_BITS        9        bits searched, trim_code has one more
SETTLE_CYCLES      32       cycles from a trial code to the reset phase
RESET_CYCLES       8        integrator reset and auto-zero
CHOP_HALF_CYCLES   8        half a chop period, fchop = 50 MHz / 16
INTEGRATE_PERIODS  4        chop periods in the window of a decision
LONG_BITS          2        last decisions with the longer window
LONG_PERIODS       8        chop periods in the longer window
LATCH_CYCLES       2        width of the latch pulse
READY_DELAY        12       cycles from the last decision to ready, shared with the sequencer
=================  =======  =========================================================

The longer window of the last two decisions halves the noise power of the decisions that set the final LSBs, at a
cost of 2.56 us of trim time (Design notes, Trim time against its budget).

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
integrate and latch fall one clock (20 ns) after power_on. trim_code returns to the last completed code, or to 512 if
no search has completed, and trim_done keeps its value. A request that waits at that moment is kept for the next wake.

rst_n low clears everything at once. trim_code and the held code go to 512, trim_done and any waiting request are
cleared, and every output is low. A trim that is high when reset is released counts as a new rising edge.

Registers
---------

==============================  ====  ==========  ================================================================
register                        bits  reset       function
==============================  ====  ==========  ================================================================
trim_code                       10    512         applied code, the trial during a search
kept_code                       10    512         last completed code, restored on abort
trial                           9     0           one-hot, the bit under trial
state                           3     idle        idle, settle, reset, integrate, latch, decide, hold
count                           6     0           cycles in the phase, or in the half chop period
halves                          5     0           half chop periods in the window
pending                         1     0           request waiting for ready
trim_meta, trim_sync            2     0           trim synchroniser
trim_last                       1     0           synchronised trim of the previous cycle, for the rising edge
chop, integrate, latch,         6     0           registered outputs
trim_on, trim_done, busy
==============================  ====  ==========  ================================================================

The control top holds 67 flip-flops, 14 of them in the wake sequencer. Every output is a register except ready, which
is the AND of two registers clocked on the same edge.

Driver model
------------

The driver model (Driver model) takes trim_code and latch and gives decision. The code moves the model's offset at the
driver's input by -(trim_code - 512)/2 times DAC_WEIGHT_V (62.5 uV by default), and an unknown code moves it by
nothing. At each rising edge of latch the model sets decision to 1 if V(sp) - V(sn) = -(inp - inn + outp - outn)/2
exceeds SENSE_THRESHOLD_V (0 by default). With the inputs shorted this difference is half the offset at the driver's
input. Both parameters stand for figures of the DAC and sense benches, which are not yet in the project.

Verification
------------

The sequencer bench (``tests/sequencer_bench.sh``, bench ``sequencer`` in ``signoff/driver.toml``) runs two Icarus
testbenches around the driver model. ``tests/cases/wake_sequencer_tb.sv`` checks the wake sequence through the control
top with trim held low, and checks that the trim outputs stay idle. ``tests/cases/driver_control_tb.sv`` follows every
search cycle by cycle against the schedule above, with decision taken from the model, and after the search checks the
final code against the model's offset and the model's V(sp) - V(sn) against the threshold. Its full run covers a trim
held high from ready, a request in preset followed by enable falling mid-search, a request while powered down, a request
in the ready delay, a request between preset and ready followed by reset mid-search, an abort before any search has
completed, and a request dropped by reset. The other runs make one search each. Every output of the control top is
checked for x and z after reset and for changes away from a clock or reset edge.

The figures below come from ``signoff sim signoff/driver.toml sequencer`` at commit fbf4877, and the final codes
from the logs of its runs. The residual is the offset at the driver's input after the search less twice the sense
threshold.

================  ========  =========  ==========  ============
run               offset    threshold  final code  residual
================  ========  =========  ==========  ============
trim_full         5.3 mV    12 uV      680         26.0 uV
trim_negative     -2.7 mV   -8 uV      426         3.5 uV
trim_small        0.1 mV    0          516         -25.0 uV
trim_range_end    15.9 mV   5 uV       1020        15.0 uV
trim_above_range  17 mV     5 uV       1023        out of range
trim_below_range  -17 mV    5 uV       2           out of range
================  ========  =========  ==========  ============

================  =====================  =========
figure            limit                  value
================  =====================  =========
bench_failures    0                      0
reset_unknowns    0                      0
trim_ns           25000 (budget 20000)   21873
trim_residual_uv  31.25 (half an LSB)    25.99
================  =====================  =========

trim_ns runs from the trim edge to the rise of trim_done in the full run. It holds the synchroniser's 2.65 cycles and
the 1091 cycles of the search.

``tests/test_sequencer_cosim.sh`` runs ``tests/cases/control_cosim.sp``, which loads the pins of
``driver_control_cosim`` with capacitors and drives decision from a fixed waveform. It checks the code before the
request (512), the first trial (513), the final code of the scripted decisions (664), the phases of the first decision
and the ready delay, and the trim time, 21866 ns from a trim edge 7 ns earlier in the clock period.

The planted fault ``trim_keep_inverted`` (``tests/faults/trim_keep_inverted.patch``) keeps the bit under trial on
decision = 0. The sequencer bench then reads 8753 failed checks, among them every residual.
