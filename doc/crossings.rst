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

