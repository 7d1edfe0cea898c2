waspfourthrow stress bench: peak terminal voltages of the arm and hv devices against input power at 5 GHz, both modes
.include ../cells/sp4t_lmatch.spice

* matching inductor and the arms as schematics, rf1 selected
xmatch rfc com sp4t_lmatch
.include arms_schematic.inc
.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=9
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

* The pump's operating point alone is false, so vneg is held at its settled -vdd/2 in the
* mode. Without uic the operating point keeps it there, and the oscillator stays idle.
.ic v(vneg)={-vdd*nbias_high/2}

* At ss_cold the operating point fails without a guess for the pump's p-wells and flying
* nodes, whose only DC paths are junction leakage; these are their settled values at tt.
.nodeset v(xpump.well1)={-vdd*nbias_high/2} v(xpump.well2)={-vdd*nbias_high/2}
+ v(xpump.n1)={-vdd*nbias_high/4} v(xpump.n2)={-vdd*nbias_high/4}

* terminals of every arm device and hv device, the arm junction currents and the pump's nodes
.save v(vs) v(com) v(vdd) v(vneg) v(nbias)
.save v(rf1) v(g_ser1) v(g_shi1) v(g_sho1) v(xarm1.gate_ser) v(xarm1.gate_shi) v(xarm1.gate_sho)
.save v(rf2) v(g_ser2) v(g_shi2) v(g_sho2) v(xarm2.gate_ser) v(xarm2.gate_shi) v(xarm2.gate_sho)
.save v(rf3) v(g_ser3) v(g_shi3) v(g_sho3) v(xarm3.gate_ser) v(xarm3.gate_shi) v(xarm3.gate_sho)
.save v(rf4) v(g_ser4) v(g_shi4) v(g_sho4) v(xarm4.gate_ser) v(xarm4.gate_shi) v(xarm4.gate_sho)
.save @n.xarm1.xmser.nsg13_lv_nmos[ijs] @n.xarm1.xmser.nsg13_lv_nmos[ijd] @n.xarm1.xmshi.nsg13_lv_nmos[ijs] @n.xarm1.xmshi.nsg13_lv_nmos[ijd] @n.xarm1.xmsho.nsg13_lv_nmos[ijs] @n.xarm1.xmsho.nsg13_lv_nmos[ijd]
.save @n.xarm2.xmser.nsg13_lv_nmos[ijs] @n.xarm2.xmser.nsg13_lv_nmos[ijd] @n.xarm2.xmshi.nsg13_lv_nmos[ijs] @n.xarm2.xmshi.nsg13_lv_nmos[ijd] @n.xarm2.xmsho.nsg13_lv_nmos[ijs] @n.xarm2.xmsho.nsg13_lv_nmos[ijd]
.save @n.xarm3.xmser.nsg13_lv_nmos[ijs] @n.xarm3.xmser.nsg13_lv_nmos[ijd] @n.xarm3.xmshi.nsg13_lv_nmos[ijs] @n.xarm3.xmshi.nsg13_lv_nmos[ijd] @n.xarm3.xmsho.nsg13_lv_nmos[ijs] @n.xarm3.xmsho.nsg13_lv_nmos[ijd]
.save @n.xarm4.xmser.nsg13_lv_nmos[ijs] @n.xarm4.xmser.nsg13_lv_nmos[ijd] @n.xarm4.xmshi.nsg13_lv_nmos[ijs] @n.xarm4.xmshi.nsg13_lv_nmos[ijd] @n.xarm4.xmsho.nsg13_lv_nmos[ijs] @n.xarm4.xmsho.nsg13_lv_nmos[ijd]
* Internal nodes of the driver and the generator, by their names in those schematics. A
* renaming inside these cells is followed in this block and in the .nodeset above, nowhere else.
.save v(xdriver.ser1_stage2) v(xdriver.ser1_stage3) v(xdriver.ser1_shifted) v(xdriver.ser1_shifted_b) v(xdriver.ser1_stack) v(xdriver.ser1_stack_b)
.save v(xdriver.ser2_stage2) v(xdriver.ser2_stage3) v(xdriver.ser2_shifted) v(xdriver.ser2_shifted_b) v(xdriver.ser2_stack) v(xdriver.ser2_stack_b)
.save v(xdriver.ser3_stage2) v(xdriver.ser3_stage3) v(xdriver.ser3_shifted) v(xdriver.ser3_shifted_b) v(xdriver.ser3_stack) v(xdriver.ser3_stack_b)
.save v(xdriver.ser4_stage2) v(xdriver.ser4_stage3) v(xdriver.ser4_shifted) v(xdriver.ser4_shifted_b) v(xdriver.ser4_stack) v(xdriver.ser4_stack_b)
.save v(xdriver.shu1_stage2) v(xdriver.shu1_stage3) v(xdriver.shu1_shifted) v(xdriver.shu1_shifted_b) v(xdriver.shu1_stack) v(xdriver.shu1_stack_b)
.save v(xdriver.shu2_stage2) v(xdriver.shu2_stage3) v(xdriver.shu2_shifted) v(xdriver.shu2_shifted_b) v(xdriver.shu2_stack) v(xdriver.shu2_stack_b)
.save v(xdriver.shu3_stage2) v(xdriver.shu3_stage3) v(xdriver.shu3_shifted) v(xdriver.shu3_shifted_b) v(xdriver.shu3_stack) v(xdriver.shu3_stack_b)
.save v(xdriver.shu4_stage2) v(xdriver.shu4_stage3) v(xdriver.shu4_shifted) v(xdriver.shu4_shifted_b) v(xdriver.shu4_stack) v(xdriver.shu4_stack_b)
.save v(xpump.nbias_b) v(xpump.tie_gate) v(xpump.tie_gate_b) v(xpump.n1) v(xpump.n2) v(xpump.well1) v(xpump.well2)
.save v(xoscillator.nbias_b) v(xoscillator.divider_top)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each mode's sweep starts near its rating (12.2 to 12.8 dBm with nbias high, 13.2 to 15.7
* with nbias low) and steps 1 dB up while every arm pair is within its limit, or down from a
* start already past it, until two neighbouring levels straddle the limit, from 9 to 17 dBm.
foreach mode 0 1
  alterparam nbias_high = $mode
  if $mode = 0
    set level = 14
  else
    set level = 12
  end
  set step = 1
  set first = 1
  set searching = 1
  set rated = 0
  let lower = vector(32) * 0
  let upper = vector(32) * 0
  while $searching = 1
    alterparam available_power = $level
    reset
    tran 2p 4n 0 2p
    wrdata stress_{$mode}_{$level}.dat all

    * The post script rates every device from the written waves. This estimate from the
    * arm devices alone, by the same interpolation of each pair's margin, only places the
    * cross-check run below, and the script checks that the two agree.
    let window = time ge 2e-9
    let peaks = vector(32) * 0
    let pair = 0
    foreach arm 1 2 3 4
      let peaks[pair] = vecmax(abs(v(com) - v(rf{$arm})) * window)
      let peaks[pair + 1] = vecmax(abs(v(xarm{$arm}.gate_ser) - v(com)) * window)
      let peaks[pair + 2] = vecmax(abs(v(xarm{$arm}.gate_ser) - v(rf{$arm})) * window)
      let peaks[pair + 3] = vecmax(abs(v(rf{$arm})) * window)
      let peaks[pair + 4] = vecmax(abs(v(xarm{$arm}.gate_shi) - v(rf{$arm})) * window)
      let peaks[pair + 5] = vecmax(abs(v(xarm{$arm}.gate_shi)) * window)
      let peaks[pair + 6] = vecmax(abs(v(xarm{$arm}.gate_sho) - v(rf{$arm})) * window)
      let peaks[pair + 7] = vecmax(abs(v(xarm{$arm}.gate_sho)) * window)
      let pair = pair + 8
    end
    let margins = 1.5 - peaks
    let past = vecmin(margins) lt 0
    let pair = 0
    while pair < 32
      let upper[pair] = past * margins[pair] + (1 - past) * upper[pair]
      let lower[pair] = (1 - past) * margins[pair] + past * lower[pair]
      let pair = pair + 1
    end

    * The first level sets the direction, and the first level on the other side of the
    * limit ends the search.
    if $first = 1
      if past
        set step = -1
      end
      set first = 0
    else
      let bracket = past * ($step gt 0) + (1 - past) * ($step lt 0)
      if bracket
        let crossed = upper lt 0
        let crossings = lower / (lower - upper + 1e-12) * crossed + (1 - crossed) * 1000
        let lowest = vecmin(crossings) + $level - ($step gt 0)
        set rated = "$&lowest"
        set searching = 0
      end
    end

    * A sweep that leaves 9 to 17 dBm runs its cross-check at the edge, and the post script
    * fails the rating there.
    if $searching = 1
      let next = $level + $step
      if next gt 17
        set rated = $level
        set searching = 0
      end
      if next lt 9
        set rated = $level
        set searching = 0
      end
      set level = "$&next"
    end
    destroy all
  end

  * The kit's overvoltage report (its SWSOA switch) at the rated input. The post script
  * counts its lines between these two echoes.
  echo "stress cross-check begins: nbias_high $mode, available_power $rated"
  alterparam available_power = $rated
  alterparam SWSOA = 1
  reset
  tran 2p 4n 0 2p
  wrdata stress_{$mode}_rated.dat all
  destroy all
  alterparam SWSOA = 0
  echo "stress cross-check ends: nbias_high $mode"
end
.endc
.end
