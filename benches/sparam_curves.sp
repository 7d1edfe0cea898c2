waspfourthrow sparam_curves bench: loss, return loss and isolation from 0.1 to 20 GHz for the datasheet
.include ../cells/sp4t_lmatch.spice

* switch and drivers
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd 0 sp4t_driver
vdd vdd 0 {vdd}

* driver inputs
.param selected1=0 selected2=0 selected3=0 selected4=0
vser1 ser_b1 0 {vdd*(1-selected1)}
vser2 ser_b2 0 {vdd*(1-selected2)}
vser3 ser_b3 0 {vdd*(1-selected3)}
vser4 ser_b4 0 {vdd*(1-selected4)}
vshu1 shu_b1 0 {vdd*selected1}
vshu2 shu_b2 0 {vdd*selected2}
vshu3 shu_b3 0 {vdd*selected3}
vshu4 shu_b4 0 {vdd*selected4}

* 50 ohm ports, rfc first
vp1 rfc 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf1 0 dc 0 ac 0 portnum 2 z0 50
vp3 rf2 0 dc 0 ac 0 portnum 3 z0 50
vp4 rf3 0 dc 0 ac 0 portnum 4 z0 50
vp5 rf4 0 dc 0 ac 0 portnum 5 z0 50

* One file for each selection. The isolation column is the least over the other throws, seen
* from both ends of the selected path, as in sparam.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach selection 1 2 3 4
  foreach throw 1 2 3 4
    alterparam selected{$throw} = 0
  end
  alterparam selected{$selection} = 1
  reset
  sp lin 200 0.1e9 20e9

  let port = $selection + 1
  set selected = "$&port"
  let insertion_loss = -db(s_{$selected}_1)
  let return_loss = -db(s_1_1)
  let isolation = 0 * insertion_loss + 1e6
  foreach other 2 3 4 5
    if $other <> $selected
      let isolation = min(isolation, min(-db(s_{$other}_1), -db(s_{$other}_{$selected})))
    end
  end
  wrdata sparam_curves_{$selection}.dat insertion_loss return_loss isolation
  destroy all
end
echo "selections = 4"
.endc
.end
