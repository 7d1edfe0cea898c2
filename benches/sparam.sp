waspfourthrow sparam bench: S-parameters of the matching inductor, core and gate drivers
.include ../cells/sp4t_lmatch.spice

* switch under test, drivers on the kit transistors
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 chip_ground sp4t_core
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd chip_ground sp4t_driver
vdd vdd chip_ground {vdd}

* Ground shared by the chip and the five ports. It is a short here, and make ground sweeps it
* to show what a package or pad ground costs in isolation.
.param ground_inductance=0
lground chip_ground 0 {ground_inductance}

* driver inputs: on<i> = 1 selects throw i, set in the control section
.param on1=0 on2=0 on3=0 on4=0
vser1 ser_b1 chip_ground {vdd*(1-on1)}
vser2 ser_b2 chip_ground {vdd*(1-on2)}
vser3 ser_b3 chip_ground {vdd*(1-on3)}
vser4 ser_b4 chip_ground {vdd*(1-on4)}
vshu1 shu_b1 chip_ground {vdd*on1}
vshu2 shu_b2 chip_ground {vdd*on2}
vshu3 shu_b3 chip_ground {vdd*on3}
vshu4 shu_b4 chip_ground {vdd*on4}

* 50 ohm ports: 1 is the common port, 2 to 5 are rf1 to rf4
vp1 rfc 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf1 0 dc 0 ac 0 portnum 2 z0 50
vp3 rf2 0 dc 0 ac 0 portnum 3 z0 50
vp4 rf3 0 dc 0 ac 0 portnum 4 z0 50
vp5 rf4 0 dc 0 ac 0 portnum 5 z0 50

.control
set num_threads=1
set il_worst = -1000
set iso10_worst = 1000
set iso6_worst = 1000
set rl_worst = 1000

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
  meas sp il10 find il at=10e9
  meas sp rlmin min rl from=2e9 to=10e9
  if il10 > $il_worst
    set il_worst = "$&il10"
  end
  if rlmin < $rl_worst
    set rl_worst = "$&rlmin"
  end

  * both ends of the selected path against every other throw
  foreach q 2 3 4 5
    if $q <> $p
      let from_common = -db(s_{$q}_1)
      let from_throw = -db(s_{$q}_{$p})
      meas sp a10 find from_common at=10e9
      meas sp b10 find from_throw at=10e9
      meas sp a6 find from_common at=6e9
      meas sp b6 find from_throw at=6e9
      let i10 = min(a10, b10)
      let i6 = min(a6, b6)
      if i10 < $iso10_worst
        set iso10_worst = "$&i10"
      end
      if i6 < $iso6_worst
        set iso6_worst = "$&i6"
      end
    end
  end
  echo "selection $sel: insertion loss $&il10 dB, return loss $&rlmin dB"
end

echo "insertion_loss_10ghz_db = $il_worst"
echo "isolation_10ghz_db = $iso10_worst"
echo "isolation_6ghz_db = $iso6_worst"
echo "return_loss_2_10ghz_db = $rl_worst"
.endc
.end
