Crossing corners
================

Made by ``make crossings``, which runs ``signoff sim design/design.toml BENCH --corner CORNER``
with the drawn cells extracted, for the shortest bench of each block. These runs are outside CI.
This table was made from the tree of commit b871ffc.

=============  ==================================================
corner         process, supply, temperature, passives
=============  ==================================================
ss_cold_1v98   ss, 1.98 V, -40 C, resistors and capacitors high
ff_hot_1v62    ff, 1.62 V, 125 C, resistors and capacitors low
ff_rc_high     ff, 1.98 V, -40 C, resistors and capacitors high
ss_rc_low      ss, 1.62 V, 125 C, resistors and capacitors low
tt_mid         tt, 1.70 V, 70 C, typical passives
=============  ==================================================

============  =======  ===========================  =======  ==========================
corner        bench    row                          verdict  figure                    
============  =======  ===========================  =======  ==========================
ss_cold_1v98  startup  bias_startup_enable          met      354.607 ns (at most 1000)
ss_cold_1v98  startup  bias_startup_ramp            met      0 ns (at most 1000)
ss_cold_1v98  loop     open_loop_gain               met      179.266 dB (at least 105)
ss_cold_1v98  loop     open_loop_gain_stretch       met      179.266 dB (at least 130)
ss_cold_1v98  loop     phase_margin_diff            met      75.6758 deg (at least 60)
ss_cold_1v98  loop     phase_margin_cm              met      83.8436 deg (at least 60)
ss_cold_1v98  aux      aux_p_phase_margin           met      61.2304 deg (at least 45)
ss_cold_1v98  aux      aux_n_phase_margin           met      73.7419 deg (at least 45)
ss_cold_1v98  aux      aux_p_doublet                met      37.5518 ns (at most 100)
ss_cold_1v98  aux      aux_n_doublet                met      56.5151 ns (at most 100)
ss_cold_1v98  aux      aux_n_follower_phase_margin  met      65.4952 deg (at least 45)
ss_cold_1v98  aux      aux_p_follower_phase_margin  met      62.8078 deg (at least 45)
ss_cold_1v98  settle   settling_typical             met      91.181 ns (at most 200)
ss_cold_1v98  settle   settling                     met      91.181 ns (at most 200)
ss_cold_1v98  settle   aux_n_follower_quiet         met      0.00138596 mV (at most 1)
ss_cold_1v98  settle   aux_p_follower_quiet         met      0.0203333 mV (at most 1)
ss_cold_1v98  wake     wakeup                       met      1233.754 ns (at most 2000)
ss_cold_1v98  wake     ready_accuracy               met      0.0848 mV (at most 0.8)
ss_cold_1v98  wake     preset_hold                  met      0.1024 mV (at most 3)
ss_cold_1v98  wake     preset_outputs               met      0.2023 mV (at most 10)
ss_cold_1v98  wake     preset_references            met      3.9747 mV (at most 10)
ss_cold_1v98  model    model_settling_agreement     met      5.307 % (at most 15)
ss_cold_1v98  model    model_settling               met      96.02 ns (at most 200)
ff_hot_1v62   startup  bias_startup_enable          met      370.167 ns (at most 1000)
ff_hot_1v62   startup  bias_startup_ramp            met      0 ns (at most 1000)
ff_hot_1v62   loop     open_loop_gain               met      107.945 dB (at least 105)
ff_hot_1v62   loop     open_loop_gain_stretch       missed   107.945 dB (at least 130)
ff_hot_1v62   loop     phase_margin_diff            met      65.8436 deg (at least 60)
ff_hot_1v62   loop     phase_margin_cm              met      75.9349 deg (at least 60)
ff_hot_1v62   aux      aux_p_phase_margin           met      60.5253 deg (at least 45)
ff_hot_1v62   aux      aux_n_phase_margin           met      70.2147 deg (at least 45)
ff_hot_1v62   aux      aux_p_doublet                met      43.1758 ns (at most 100)
ff_hot_1v62   aux      aux_n_doublet                met      45.87 ns (at most 100)
ff_hot_1v62   aux      aux_n_follower_phase_margin  met      61.2846 deg (at least 45)
ff_hot_1v62   aux      aux_p_follower_phase_margin  met      60.7542 deg (at least 45)
ff_hot_1v62   settle   settling_typical             met      75.95 ns (at most 200)
ff_hot_1v62   settle   settling                     met      75.95 ns (at most 200)
ff_hot_1v62   settle   aux_n_follower_quiet         met      0.000381022 mV (at most 1)
ff_hot_1v62   settle   aux_p_follower_quiet         met      0.00917089 mV (at most 1)
ff_hot_1v62   wake     wakeup                       met      1222.569 ns (at most 2000)
ff_hot_1v62   wake     ready_accuracy               met      0.134 mV (at most 0.8)
ff_hot_1v62   wake     preset_hold                  met      0.1824 mV (at most 3)
ff_hot_1v62   wake     preset_outputs               met      0.3932 mV (at most 10)
ff_hot_1v62   wake     preset_references            met      3.1203 mV (at most 10)
ff_hot_1v62   model    model_settling_agreement     met      8.014 % (at most 15)
ff_hot_1v62   model    model_settling               met      69.864 ns (at most 200)
ff_rc_high    startup  bias_startup_enable          met      311.27 ns (at most 1000)
ff_rc_high    startup  bias_startup_ramp            met      0 ns (at most 1000)
ff_rc_high    loop     open_loop_gain               met      174.573 dB (at least 105)
ff_rc_high    loop     open_loop_gain_stretch       met      174.573 dB (at least 130)
ff_rc_high    loop     phase_margin_diff            met      75.7063 deg (at least 60)
ff_rc_high    loop     phase_margin_cm              met      83.5726 deg (at least 60)
ff_rc_high    aux      aux_p_phase_margin           met      62.3606 deg (at least 45)
ff_rc_high    aux      aux_n_phase_margin           met      72.7018 deg (at least 45)
ff_rc_high    aux      aux_p_doublet                met      37.9941 ns (at most 100)
ff_rc_high    aux      aux_n_doublet                met      55.0766 ns (at most 100)
ff_rc_high    aux      aux_n_follower_phase_margin  met      65.4367 deg (at least 45)
ff_rc_high    aux      aux_p_follower_phase_margin  met      63.7597 deg (at least 45)
ff_rc_high    settle   settling_typical             met      91.912 ns (at most 200)
ff_rc_high    settle   settling                     met      91.912 ns (at most 200)
ff_rc_high    settle   aux_n_follower_quiet         met      0.00132647 mV (at most 1)
ff_rc_high    settle   aux_p_follower_quiet         met      0.0368223 mV (at most 1)
ff_rc_high    wake     wakeup                       met      1234.941 ns (at most 2000)
ff_rc_high    wake     ready_accuracy               met      0.0953 mV (at most 0.8)
ff_rc_high    wake     preset_hold                  met      0.0645 mV (at most 3)
ff_rc_high    wake     preset_outputs               met      0.0397 mV (at most 10)
ff_rc_high    wake     preset_references            met      3.7958 mV (at most 10)
ff_rc_high    model    model_settling_agreement     met      8.08 % (at most 15)
ff_rc_high    model    model_settling               met      99.338 ns (at most 200)
ss_rc_low     startup  bias_startup_enable          met      459.172 ns (at most 1000)
ss_rc_low     startup  bias_startup_ramp            met      0 ns (at most 1000)
ss_rc_low     loop     open_loop_gain               met      135.678 dB (at least 105)
ss_rc_low     loop     open_loop_gain_stretch       met      135.678 dB (at least 130)
ss_rc_low     loop     phase_margin_diff            met      66.0737 deg (at least 60)
ss_rc_low     loop     phase_margin_cm              met      76.0066 deg (at least 60)
ss_rc_low     aux      aux_p_phase_margin           met      59.5412 deg (at least 45)
ss_rc_low     aux      aux_n_phase_margin           met      70.56 deg (at least 45)
ss_rc_low     aux      aux_p_doublet                met      41.9322 ns (at most 100)
ss_rc_low     aux      aux_n_doublet                met      43.3411 ns (at most 100)
ss_rc_low     aux      aux_n_follower_phase_margin  met      61.2693 deg (at least 45)
ss_rc_low     aux      aux_p_follower_phase_margin  met      59.9493 deg (at least 45)
ss_rc_low     settle   settling_typical             met      74.486 ns (at most 200)
ss_rc_low     settle   settling                     met      74.486 ns (at most 200)
ss_rc_low     settle   aux_n_follower_quiet         met      0.000461134 mV (at most 1)
ss_rc_low     settle   aux_p_follower_quiet         met      0.00620707 mV (at most 1)
ss_rc_low     wake     wakeup                       met      1220.957 ns (at most 2000)
ss_rc_low     wake     ready_accuracy               met      0.1173 mV (at most 0.8)
ss_rc_low     wake     preset_hold                  met      0.7277 mV (at most 3)
ss_rc_low     wake     preset_outputs               met      0.0132 mV (at most 10)
ss_rc_low     wake     preset_references            met      2.8053 mV (at most 10)
ss_rc_low     model    model_settling_agreement     met      8.259 % (at most 15)
ss_rc_low     model    model_settling               met      68.334 ns (at most 200)
tt_mid        startup  bias_startup_enable          met      402.576 ns (at most 1000)
tt_mid        startup  bias_startup_ramp            met      0 ns (at most 1000)
tt_mid        loop     open_loop_gain               met      141.258 dB (at least 105)
tt_mid        loop     open_loop_gain_stretch       met      141.258 dB (at least 130)
tt_mid        loop     phase_margin_diff            met      71.8674 deg (at least 60)
tt_mid        loop     phase_margin_cm              met      79.6368 deg (at least 60)
tt_mid        aux      aux_p_phase_margin           met      64.7713 deg (at least 45)
tt_mid        aux      aux_n_phase_margin           met      71.4972 deg (at least 45)
tt_mid        aux      aux_p_doublet                met      44.6598 ns (at most 100)
tt_mid        aux      aux_n_doublet                met      58.0941 ns (at most 100)
tt_mid        aux      aux_n_follower_phase_margin  met      63.5472 deg (at least 45)
tt_mid        aux      aux_p_follower_phase_margin  met      64.0875 deg (at least 45)
tt_mid        settle   settling_typical             met      94.734 ns (at most 200)
tt_mid        settle   settling                     met      94.734 ns (at most 200)
tt_mid        settle   aux_n_follower_quiet         met      0.00100409 mV (at most 1)
tt_mid        settle   aux_p_follower_quiet         met      0.0102649 mV (at most 1)
tt_mid        wake     wakeup                       met      1232.2 ns (at most 2000)
tt_mid        wake     ready_accuracy               met      0.1158 mV (at most 0.8)
tt_mid        wake     preset_hold                  met      0.3249 mV (at most 3)
tt_mid        wake     preset_outputs               met      0.0851 mV (at most 10)
tt_mid        wake     preset_references            met      3.8437 mV (at most 10)
tt_mid        model    model_settling_agreement     met      11.822 % (at most 15)
tt_mid        model    model_settling               met      83.535 ns (at most 200)
============  =======  ===========================  =======  ==========================

Rows missed or not run: 1.
