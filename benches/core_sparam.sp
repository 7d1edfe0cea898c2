waspfourthrow core_sparam bench: S-parameters of the core alone, gates through the drivers
.include ../build/spice/sp4t_driver.spice
.include ../build/spice/sp4t_bias_osc.spice
.include ../build/spice/sp4t_bias_pump.spice

* core under test, no matching inductor
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg 0 sp4t_driver
vdd vdd 0 {vdd}

* negative-bias generator with nbias low
vnbias nbias 0 0
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump

* The first Newton steps of the operating point, with the generator's isolated wells on their
* initial junction voltages, stop Sparse's pivoting at some corners; KLU solves them.
.option klu

* driver inputs, selected<i> = 1 selects throw i
.param selected1=0 selected2=0 selected3=0 selected4=0
vser1 ser_b1 0 {vdd*(1-selected1)}
vser2 ser_b2 0 {vdd*(1-selected2)}
vser3 ser_b3 0 {vdd*(1-selected3)}
vser4 ser_b4 0 {vdd*(1-selected4)}
vshu1 shu_b1 0 {vdd*selected1}
vshu2 shu_b2 0 {vdd*selected2}
vshu3 shu_b3 0 {vdd*selected3}
vshu4 shu_b4 0 {vdd*selected4}

* 50 ohm ports: 1 is the common node, 2 to 5 are rf1 to rf4
vp1 com 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf1 0 dc 0 ac 0 portnum 2 z0 50
vp3 rf2 0 dc 0 ac 0 portnum 3 z0 50
vp4 rf3 0 dc 0 ac 0 portnum 4 z0 50
vp5 rf4 0 dc 0 ac 0 portnum 5 z0 50

.control
set num_threads=1

foreach selection 1 2 3 4
  foreach throw 1 2 3 4
    alterparam selected{$throw} = 0
  end
  alterparam selected{$selection} = 1
  reset
  sp lin 45 1e9 12e9

  * curves of this selection
  * The isolation curve starts at 1e6 dB and takes the least over the other throws, seen
  * from both ends of the selected path.
  let port = $selection + 1
  set selected = "$&port"
  let insertion = -db(s_{$selected}_1)
  let isolation = 0 * insertion + 1e6
  foreach other 2 3 4 5
    if $other <> $selected
      let isolation = min(isolation, min(-db(s_{$other}_1), -db(s_{$other}_{$selected})))
    end
  end

  * A failed meas leaves its vector as it was, so each result is set to 1e6 first, and a
  * result still at 1e6 afterwards stops the run with no figures.
  let insertion_loss = 1e6
  let isolation_10ghz = 1e6
  let isolation_6ghz = 1e6
  meas sp insertion_loss find insertion at=10e9
  meas sp isolation_10ghz find isolation at=10e9
  meas sp isolation_6ghz find isolation at=6e9
  if insertion_loss = 1e6 | isolation_10ghz = 1e6 | isolation_6ghz = 1e6
    echo "selection $selection has a failed measure"
    quit 1
  end
  echo "selection $selection, core loss $&insertion_loss dB at 10 GHz"
  echo "selection $selection, isolation $&isolation_10ghz dB at 10 GHz, $&isolation_6ghz dB at 6 GHz"

  * worst so far
  if $selection = 1
    set worst_isolation_10ghz = "$&isolation_10ghz"
  end
  if isolation_10ghz < $worst_isolation_10ghz
    set worst_isolation_10ghz = "$&isolation_10ghz"
  end
end

echo "isolation_10ghz_db = $worst_isolation_10ghz"
.endc
.end
