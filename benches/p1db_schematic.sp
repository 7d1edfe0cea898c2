waspfourthrow p1db_schematic bench: input 1 dB compression at 5 GHz, arms joined here
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms as schematics, rf1 selected
xmatch rfc com sp4t_lmatch
.include arms_schematic.inc
.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

.save v(vs) v(rf1)

* P1dB search from 10 dBm, shared with the other p1db decks
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set levels = ( -10 10 11 12 13 14 15 16 17 18 19 20 9 8 7 6 5 4 3 2 1 0 )
set start_level = 10
.include p1db_sweep.inc
.endc
.end
