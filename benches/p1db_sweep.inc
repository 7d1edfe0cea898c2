* P1dB sweep of the p1db decks, included in their control sections. The deck sets the levels
* (the small-signal level -10 first, then the start level and up, then down from below it),
* start_level, and vneg_measures where the deck has a vneg to report.

* The sweep takes the small-signal gain at -10 dBm, then steps 1 dB up from the start level
* until the gain has dropped by 1 dB, or down while it has already, so that two neighbouring
* levels straddle the drop for p1db.tcl to interpolate. The deck reads the drop as the script
* does, and the 0.05 dB margin covers the difference between the two readings.
set small = 0
set rising = 1
set falling = 0
foreach level $levels
  let go = $rising
  if $level lt $start_level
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
    if $?vneg_measures
      meas tran vneg_low min v(vneg) from=2n to=4n
      meas tran vneg_high max v(vneg) from=2n to=4n
      echo "level $level dBm: vneg from $&vneg_low to $&vneg_high V"
    end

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
      if $level = $start_level
        if drop ge 0.95
          set falling = 1
        end
      end
      if drop ge 1.05
        set rising = 0
      end
      if $level lt $start_level
        if drop lt 0.95
          set falling = 0
        end
      end
    end
    destroy all
  end
end
