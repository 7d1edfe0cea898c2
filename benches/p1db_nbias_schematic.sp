waspfourthrow p1db_nbias_schematic bench: input 1 dB compression at 5 GHz in the negative-bias mode, arms joined here
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms as schematics, rf1 selected
xmatch rfc com sp4t_lmatch
.include arms_schematic.inc
.include rf1_selected.inc

* The pump starts from its settled state. The operating point holds vneg at -vdd/2, which a
* run of 4 ns could not reach from vss.
.ic v(vneg)={-vdd/2}

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

* At ss_cold the operating point with nbias high fails in every stepping method, on the
* isolated wells' junctions, which carry almost no current there. 1 TOhm from every node to
* ground lets dynamic gmin stepping find it and leaks 1 pA per volt.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam nbias_high = 1
foreach level -10 -6 -2 2 6 8 10 11 12 13 14 15 16 17 18 19 20
  alterparam available_power = $level
  reset
  tran 2p 4n 0 2p
  wrdata p1db_{$level}.dat v(vs) v(rf1)
  meas tran vneg_low min v(vneg) from=2n to=4n
  meas tran vneg_high max v(vneg) from=2n to=4n
  echo "level $level dBm: vneg from $&vneg_low to $&vneg_high V"
  destroy all
end
.endc
.end
