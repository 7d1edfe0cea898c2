waspfourthrow p1db_floating_bodies bench: p1db_schematic with every arm body floated through 20 kOhm
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms with floated bodies, rf1 selected
xmatch rfc com sp4t_lmatch
.include ../build/benches/arms_floating_bodies.inc
.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -10 -8 -6 -4 -2 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam available_power = $level
  reset
  tran 2p 4n 0 2p
  wrdata p1db_{$level}.dat v(vs) v(rf1)
  destroy all
end
.endc
.end
