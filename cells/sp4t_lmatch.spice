* sp4t_lmatch: series matching inductor at the common port, L = 0.4 nH, Q = 12 at 10 GHz
.subckt sp4t_lmatch rfc com

* The inductor sits outside the core and the kit has no inductor model, so we carry it as
* L with a series loss R = 2 pi f L / Q at 10 GHz (2.09 ohm).
lmatch rfc mid 0.4n
rloss mid com 2.09
.ends
