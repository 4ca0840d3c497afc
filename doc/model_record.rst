Model record
============

This page is written by ``scripts/model_record.py`` (``make model-record``) at commit 925d3ac. Do not edit it by hand.

The real-number model of the driver, with its default parameters (the tt values of the model bench run that the Driver model page names), drives an ideal sampler. The input is a full-scale sine of 1.6 Vpp differential at 99.9146 kHz (1637 cycles in 16384 samples, so the record is coherent and needs no window). The converter runs at 1 MS/s, and each sample is taken at the end of a 200 ns acquisition window, that is 200 ns after the start of each conversion period. The sampler is ideal, so it neither loads the driver nor kicks charge back into it, and the 10 pF load of the model stays connected. The record starts 30 us after power_on and preset rise together, with preset held for 1.12 us. Icarus runs the model with a fixed step of 1 ns, which ``tests/test_model_bench.py`` compares with a step of 0.25 ns on a short record.

==============================================  ==========
Figure                                          Value
==============================================  ==========
SNDR                                            142.4 dB
THD, harmonics 2 to 9                           -142.4 dB
settling error at the sample instants, largest  8.505 mV
settling error at the sample instants, rms      6.014 mV
delay that fits the error best                  16.93 ns
gain error that fits it best                    -130.0 ppm
error left after both, largest                  0.06 uV
Icarus run time                                 205 s
==============================================  ==========

The settling error of a sample is its difference from the model's static transfer of the input at the same instant. It is almost all the delay of the closed loop at the tone frequency, which the converter sees as a fixed delay of the sampled signal. The small gain error at the tone comes from the slow pole-zero pair.

Transistor noise is not in the model, so the SNDR is set by the model's own distortion and the arithmetic. The model's only nonlinearity is its soft slew limit, so the THD above is a property of that limit and not a prediction of the transistors' distortion, which the thd bench measures.
