waspfourthrow gate_body bench: the selected series device's gate-body peak against input power at 5 GHz, nbias low
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms as schematics, rf1 selected, nbias low
xmatch rfc com sp4t_lmatch
.include arms_schematic.inc
.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=0
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

.save v(xarm1.gate_ser) v(com)

.control
set num_threads=1

* The body sits at vss, so the gate node is the gate-body voltage. The first level past 1.6 V
* is interpolated against the one before it.
set found = 0
set previous_level = 0
let previous = 0
set crossing_dbm = 0
foreach level -6 -4 -2 0 2 4 6 8
  alterparam available_power = $level
  reset
  tran 2p 4n 0 2p
  meas tran peak max v(xarm1.gate_ser) from=2n to=4n
  meas tran low min v(xarm1.gate_ser) from=2n to=4n
  echo "level $level dBm: gate-body from $&low to $&peak V"
  if $found = 0
    if peak > 1.6
      if $level = -6
        echo "gate-body past 1.6 V at the lowest level"
        quit 1
      end
      let crossing = $previous_level + (1.6 - previous) / (peak - previous) * ($level - $previous_level)
      set crossing_dbm = "$&crossing"
      set found = 1
    end
  end
  set previous_peak = "$&peak"
  set previous_level = $level
  destroy all
  let previous = $previous_peak
end
if $found = 0
  echo "gate-body stays below 1.6 V up to 8 dBm"
  quit 1
end
echo "gate_body_crossing_dbm = $crossing_dbm"
.endc
.end
