Crossing corners
================

Made by ``make crossings``, which runs ``signoff sim design/design.toml BENCH --corner CORNER``
with the drawn cells extracted, for the shortest bench of each block. These runs are outside CI.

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
ss_cold_1v98  loop     open_loop_gain               met      179.263 dB (at least 105)
ss_cold_1v98  loop     open_loop_gain_stretch       met      179.263 dB (at least 130)
ss_cold_1v98  loop     phase_margin_diff            met      91.5406 deg (at least 60)
ss_cold_1v98  loop     phase_margin_cm              met      70.6576 deg (at least 60)
ss_cold_1v98  aux      aux_p_phase_margin           met      60.5804 deg (at least 45)
ss_cold_1v98  aux      aux_n_phase_margin           met      73.7988 deg (at least 45)
ss_cold_1v98  aux      aux_p_doublet                met      57.7541 ns (at most 100)
ss_cold_1v98  aux      aux_n_doublet                met      60.533 ns (at most 100)
ss_cold_1v98  aux      aux_n_follower_phase_margin  met      65.4948 deg (at least 45)
ss_cold_1v98  aux      aux_p_follower_phase_margin  met      62.8095 deg (at least 45)
ss_cold_1v98  settle   settling_typical             met      111.026 ns (at most 200)
ss_cold_1v98  settle   settling                     met      111.026 ns (at most 200)
ss_cold_1v98  settle   aux_n_follower_quiet         met      0.00154183 mV (at most 1)
ss_cold_1v98  settle   aux_p_follower_quiet         met      0.0296201 mV (at most 1)
ss_cold_1v98  wake     wakeup                       met      1243.496 ns (at most 2000)
ss_cold_1v98  wake     ready_accuracy               met      0.0845 mV (at most 0.8)
ss_cold_1v98  wake     preset_hold                  met      0.1024 mV (at most 3)
ss_cold_1v98  wake     preset_outputs               met      0.2023 mV (at most 10)
ss_cold_1v98  wake     preset_references            met      3.9745 mV (at most 10)
ff_hot_1v62   startup  bias_startup_enable          met      370.167 ns (at most 1000)
ff_hot_1v62   startup  bias_startup_ramp            met      0 ns (at most 1000)
ff_hot_1v62   loop     open_loop_gain               met      107.945 dB (at least 105)
ff_hot_1v62   loop     open_loop_gain_stretch       missed   107.945 dB (at least 130)
ff_hot_1v62   loop     phase_margin_diff            met      80.2499 deg (at least 60)
ff_hot_1v62   loop     phase_margin_cm              met      65.9011 deg (at least 60)
ff_hot_1v62   aux      aux_p_phase_margin           met      59.9637 deg (at least 45)
ff_hot_1v62   aux      aux_n_phase_margin           met      70.0478 deg (at least 45)
ff_hot_1v62   aux      aux_p_doublet                met      70.6196 ns (at most 100)
ff_hot_1v62   aux      aux_n_doublet                met      75.5507 ns (at most 100)
ff_hot_1v62   aux      aux_n_follower_phase_margin  met      61.2787 deg (at least 45)
ff_hot_1v62   aux      aux_p_follower_phase_margin  met      60.7511 deg (at least 45)
ff_hot_1v62   settle   settling_typical             met      100.398 ns (at most 200)
ff_hot_1v62   settle   settling                     met      100.398 ns (at most 200)
ff_hot_1v62   settle   aux_n_follower_quiet         met      0.000484088 mV (at most 1)
ff_hot_1v62   settle   aux_p_follower_quiet         met      0.0123327 mV (at most 1)
ff_hot_1v62   wake     wakeup                       met      1245.039 ns (at most 2000)
ff_hot_1v62   wake     ready_accuracy               met      0.1337 mV (at most 0.8)
ff_hot_1v62   wake     preset_hold                  met      0.1824 mV (at most 3)
ff_hot_1v62   wake     preset_outputs               met      0.3932 mV (at most 10)
ff_hot_1v62   wake     preset_references            met      3.1202 mV (at most 10)
ff_rc_high    startup  bias_startup_enable          met      311.27 ns (at most 1000)
ff_rc_high    startup  bias_startup_ramp            met      0 ns (at most 1000)
ff_rc_high    loop     open_loop_gain               met      174.573 dB (at least 105)
ff_rc_high    loop     open_loop_gain_stretch       met      174.573 dB (at least 130)
ff_rc_high    loop     phase_margin_diff            met      91.7662 deg (at least 60)
ff_rc_high    loop     phase_margin_cm              met      70.9622 deg (at least 60)
ff_rc_high    aux      aux_p_phase_margin           met      61.8189 deg (at least 45)
ff_rc_high    aux      aux_n_phase_margin           met      72.732 deg (at least 45)
ff_rc_high    aux      aux_p_doublet                met      59.8107 ns (at most 100)
ff_rc_high    aux      aux_n_doublet                met      62.1873 ns (at most 100)
ff_rc_high    aux      aux_n_follower_phase_margin  met      65.4356 deg (at least 45)
ff_rc_high    aux      aux_p_follower_phase_margin  met      63.761 deg (at least 45)
ff_rc_high    settle   settling_typical             met      114.439 ns (at most 200)
ff_rc_high    settle   settling                     met      114.439 ns (at most 200)
ff_rc_high    settle   aux_n_follower_quiet         met      0.00147638 mV (at most 1)
ff_rc_high    settle   aux_p_follower_quiet         met      0.0412729 mV (at most 1)
ff_rc_high    wake     wakeup                       met      1245.518 ns (at most 2000)
ff_rc_high    wake     ready_accuracy               met      0.095 mV (at most 0.8)
ff_rc_high    wake     preset_hold                  met      0.0645 mV (at most 3)
ff_rc_high    wake     preset_outputs               met      0.0397 mV (at most 10)
ff_rc_high    wake     preset_references            met      3.7955 mV (at most 10)
ss_rc_low     startup  bias_startup_enable          met      459.172 ns (at most 1000)
ss_rc_low     startup  bias_startup_ramp            met      0 ns (at most 1000)
ss_rc_low     loop     open_loop_gain               met      135.678 dB (at least 105)
ss_rc_low     loop     open_loop_gain_stretch       met      135.678 dB (at least 130)
ss_rc_low     loop     phase_margin_diff            met      79.8227 deg (at least 60)
ss_rc_low     loop     phase_margin_cm              met      65.7433 deg (at least 60)
ss_rc_low     aux      aux_p_phase_margin           met      58.9345 deg (at least 45)
ss_rc_low     aux      aux_n_phase_margin           met      70.3712 deg (at least 45)
ss_rc_low     aux      aux_p_doublet                met      68.5859 ns (at most 100)
ss_rc_low     aux      aux_n_doublet                met      73.5085 ns (at most 100)
ss_rc_low     aux      aux_n_follower_phase_margin  met      61.2653 deg (at least 45)
ss_rc_low     aux      aux_p_follower_phase_margin  met      59.9467 deg (at least 45)
ss_rc_low     settle   settling_typical             met      98.365 ns (at most 200)
ss_rc_low     settle   settling                     met      98.365 ns (at most 200)
ss_rc_low     settle   aux_n_follower_quiet         met      0.000595397 mV (at most 1)
ss_rc_low     settle   aux_p_follower_quiet         met      0.00986029 mV (at most 1)
ss_rc_low     wake     wakeup                       met      1243.388 ns (at most 2000)
ss_rc_low     wake     ready_accuracy               met      0.1171 mV (at most 0.8)
ss_rc_low     wake     preset_hold                  met      0.7277 mV (at most 3)
ss_rc_low     wake     preset_outputs               met      0.0131 mV (at most 10)
ss_rc_low     wake     preset_references            met      2.8052 mV (at most 10)
tt_mid        startup  bias_startup_enable          met      402.576 ns (at most 1000)
tt_mid        startup  bias_startup_ramp            met      0 ns (at most 1000)
tt_mid        loop     open_loop_gain               met      141.258 dB (at least 105)
tt_mid        loop     open_loop_gain_stretch       met      141.258 dB (at least 130)
tt_mid        loop     phase_margin_diff            met      85.6477 deg (at least 60)
tt_mid        loop     phase_margin_cm              met      68.6163 deg (at least 60)
tt_mid        aux      aux_p_phase_margin           met      64.2277 deg (at least 45)
tt_mid        aux      aux_n_phase_margin           met      71.4443 deg (at least 45)
tt_mid        aux      aux_p_doublet                met      62.9877 ns (at most 100)
tt_mid        aux      aux_n_doublet                met      75.0505 ns (at most 100)
tt_mid        aux      aux_n_follower_phase_margin  met      63.5449 deg (at least 45)
tt_mid        aux      aux_p_follower_phase_margin  met      64.0911 deg (at least 45)
tt_mid        settle   settling_typical             met      100.28 ns (at most 200)
tt_mid        settle   settling                     met      100.28 ns (at most 200)
tt_mid        settle   aux_n_follower_quiet         met      0.00131041 mV (at most 1)
tt_mid        settle   aux_p_follower_quiet         met      0.016302 mV (at most 1)
tt_mid        wake     wakeup                       met      1239.571 ns (at most 2000)
tt_mid        wake     ready_accuracy               met      0.1155 mV (at most 0.8)
tt_mid        wake     preset_hold                  met      0.3255 mV (at most 3)
tt_mid        wake     preset_outputs               met      0.0856 mV (at most 10)
tt_mid        wake     preset_references            met      3.841 mV (at most 10)
============  =======  ===========================  =======  ==========================

Rows missed or not run: 1.
