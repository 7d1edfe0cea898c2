waspfourthrow p1db bench: input 1 dB compression at 5 GHz on sp4t_core
.include ../cells/sp4t_lmatch.spice

* core as drawn once its layout exists
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core

.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

.save v(vs) v(rf1)

* The sweep takes the small-signal gain at -10 dBm, then steps 1 dB up from 10 dBm until
* the gain has dropped by 1 dB, or down while it has already, so that two neighbouring levels
* straddle the drop for p1db.tcl to interpolate. The deck reads the drop as the script does,
* and the 0.05 dB margin covers the difference between the two readings.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set small = 0
set rising = 1
set falling = 0
foreach level -10 10 11 12 13 14 15 16 17 18 19 20 9 8 7 6 5 4 3 2 1 0
  let go = $rising
  if $level lt 10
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
      if $level = 10
        if drop ge 0.95
          set falling = 1
        end
      end
      if drop ge 1.05
        set rising = 0
      end
      if $level lt 10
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
