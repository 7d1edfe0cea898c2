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

.save v(vs) v(rf1) v(vneg)

* The sweep takes the small-signal gain at -10 dBm, then steps 1 dB up from 15 dBm until
* the gain has dropped by 1 dB, or down while it has already, so that two neighbouring levels
* straddle the drop for p1db.tcl to interpolate. The deck reads the drop as the script does,
* and the 0.05 dB margin covers the difference between the two readings.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam nbias_high = 1
set small = 0
set rising = 1
set falling = 0
foreach level -10 15 16 17 18 19 20 14 13 12 11 10 9 8 7 6 5 4 3 2
  let go = $rising
  if $level lt 15
    let go = $falling
  end
  if $level = -10
    let go = 1
  end
  if go gt 0
    alterparam available_power = $level
    reset
    tran 2p 4n 0 2p
    wrdata p1db_{$level}.dat v(vs) v(rf1)
    meas tran vneg_low min v(vneg) from=2n to=4n
    meas tran vneg_high max v(vneg) from=2n to=4n
    echo "level $level dBm: vneg from $&vneg_low to $&vneg_high V"

    * gain at the carrier from 2 ns on
    linearize v(vs) v(rf1)
    let window = time ge 2e-9
    let phase = 2 * pi * 5e9 * time
    let gain = sqrt(mean(v(rf1) * window * cos(phase)) ^ 2 + mean(v(rf1) * window * sin(phase)) ^ 2)
    + / sqrt(mean(v(vs) * window * cos(phase)) ^ 2 + mean(v(vs) * window * sin(phase)) ^ 2)
    if $level = -10
      set small = "$&gain"
    else
      let drop = db($small / gain)
      echo "level $level dBm: gain $&drop dB below small-signal"
      if $level = 15
        if drop ge 0.95
          set falling = 1
        end
      end
      if drop ge 1.05
        set rising = 0
      end
      if $level lt 15
        if drop lt 0.95
          set falling = 0
        end
      end
    end
    destroy all
  end
end
.endc
.end
