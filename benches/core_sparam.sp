waspfourthrow core_sparam bench: S-parameters of the core alone, gates through the drivers
.include ../build/spice/sp4t_driver.spice

* core under test, no matching inductor
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd 0 sp4t_driver
vdd vdd 0 {vdd}

* driver inputs: on<i> = 1 selects throw i, set in the control section
.param on1=0 on2=0 on3=0 on4=0
vser1 ser_b1 0 {vdd*(1-on1)}
vser2 ser_b2 0 {vdd*(1-on2)}
vser3 ser_b3 0 {vdd*(1-on3)}
vser4 ser_b4 0 {vdd*(1-on4)}
vshu1 shu_b1 0 {vdd*on1}
vshu2 shu_b2 0 {vdd*on2}
vshu3 shu_b3 0 {vdd*on3}
vshu4 shu_b4 0 {vdd*on4}

* 50 ohm ports: 1 is the common node, 2 to 5 are rf1 to rf4
vp1 com 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf1 0 dc 0 ac 0 portnum 2 z0 50
vp3 rf2 0 dc 0 ac 0 portnum 3 z0 50
vp4 rf3 0 dc 0 ac 0 portnum 4 z0 50
vp5 rf4 0 dc 0 ac 0 portnum 5 z0 50

.control
set num_threads=1
set iso10_worst = 1000
set failures = 0

foreach sel 1 2 3 4
  foreach t 1 2 3 4
    alterparam on{$t} = 0
  end
  alterparam on{$sel} = 1
  reset
  sp lin 45 1e9 12e9

  * the selected throw is port sel+1
  let port = $sel + 1
  set p = "$&port"
  let il = -db(s_{$p}_1)
  let rl = -db(s_1_1)

  * A failed meas keeps what the vector held, so each one starts from -1, which no
  * passive loss or isolation in dB can be.
  let il10 = -1
  let rl10 = -1
  meas sp il10 find il at=10e9
  meas sp rl10 find rl at=10e9
  if min(il10, rl10) < 0
    let count = $failures + 1
    set failures = "$&count"
  end

  * both ends of the selected path against every other throw
  set sel_iso10 = 1000
  set sel_iso6 = 1000
  foreach q 2 3 4 5
    if $q <> $p
      let from_common = -db(s_{$q}_1)
      let from_throw = -db(s_{$q}_{$p})
      let a10 = -1
      let b10 = -1
      let a6 = -1
      let b6 = -1
      meas sp a10 find from_common at=10e9
      meas sp b10 find from_throw at=10e9
      meas sp a6 find from_common at=6e9
      meas sp b6 find from_throw at=6e9
      if min(min(a10, b10), min(a6, b6)) < 0
        let count = $failures + 1
        set failures = "$&count"
      end
      let i10 = min(a10, b10)
      let i6 = min(a6, b6)
      if i10 < $sel_iso10
        set sel_iso10 = "$&i10"
      end
      if i6 < $sel_iso6
        set sel_iso6 = "$&i6"
      end
    end
  end
  if $sel_iso10 < $iso10_worst
    set iso10_worst = "$sel_iso10"
  end
  echo "selection $sel: isolation $sel_iso10 dB at 10 GHz, $sel_iso6 dB at 6 GHz, loss $&il10 dB and common port return loss $&rl10 dB at 10 GHz"
end

if $failures > 0
  echo "core_sparam: $failures failed measure groups, so no figure is printed"
  quit 1
end
echo "isolation_10ghz_db = $iso10_worst"
.endc
.end
