waspfourthrow p1db_currents bench: channel and junction currents of the off devices at 5 GHz
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms as schematics, rf1 selected
xmatch rfc com sp4t_lmatch
.include arms_schematic.inc
.include rf1_selected.inc

* 50 ohm source at the compression point and 5 dB past it
.param available_power=9
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

* The PSP instance reports its channel current (ids) and both junction currents (ijs, ijd)
* with its terminals swapped when the drain is the lower node, so we print the sum of both
* junctions at the instant of the negative peak at com.
.control
set num_threads=1
foreach level 9 14
  alterparam available_power = $level
  reset
  save v(com) v(rf1)
  foreach device xarm2.xmser xarm3.xmser xarm4.xmser xarm1.xmshi xarm1.xmsho xarm1.xmser
    save @n.{$device}.nsg13_lv_nmos[ids] @n.{$device}.nsg13_lv_nmos[ijs] @n.{$device}.nsg13_lv_nmos[ijd]
  end
  tran 2p 4n 0 2p
  meas tran com_peak_v min v(com) from=2n to=4n
  meas tran peak_time min_at v(com) from=2n to=4n
  meas tran rf1_at_peak_v find v(rf1) at=$&peak_time
  echo "level $level dBm: com $&com_peak_v V, rf1 $&rf1_at_peak_v V at $&peak_time s"
  foreach device xarm2.xmser xarm3.xmser xarm4.xmser xarm1.xmshi xarm1.xmsho xarm1.xmser
    let channel = @n.{$device}.nsg13_lv_nmos[ids]
    let junction = @n.{$device}.nsg13_lv_nmos[ijs] + @n.{$device}.nsg13_lv_nmos[ijd]
    meas tran channel_a find channel at=$&peak_time
    meas tran junction_a find junction at=$&peak_time
    echo "  $device channel $&channel_a A, junction $&junction_a A"
  end
  destroy all
end
.endc
.end
