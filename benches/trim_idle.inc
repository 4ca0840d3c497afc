* trim pins idle: the reset code (t9, t5, t2 and t_half high), sense off
* logic levels through the output resistance of a standard cell
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim_t0 trim_low trim_t0 1k
rtrim_t1 trim_low trim_t1 1k
rtrim_t2 trim_high trim_t2 1k
rtrim_t3 trim_low trim_t3 1k
rtrim_t4 trim_low trim_t4 1k
rtrim_t5 trim_high trim_t5 1k
rtrim_t6 trim_low trim_t6 1k
rtrim_t7 trim_low trim_t7 1k
rtrim_t8 trim_low trim_t8 1k
rtrim_t9 trim_high trim_t9 1k
rtrim_t_half trim_high trim_t_half 1k
rtrim_on trim_low trim_on 1k
rtrim_chop trim_low chop 1k
rtrim_integrate trim_low integrate 1k
rtrim_latch trim_low latch 1k

* decision into a logic input
cdecision decision 0 5f
rdecision decision 0 10meg
