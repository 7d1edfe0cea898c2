waspfourthrow sparam bench: S-parameters of the matching inductor, core and gate drivers
.include ../cells/sp4t_lmatch.spice

* switch, drivers and ports
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 chip_ground sp4t_core
.include sparam_drive.inc

* Ground shared by the chip and the five ports. It is a short here, and make ground sweeps it
* to show what a package or pad ground costs in isolation.
.param ground_inductance=0
lground chip_ground 0 {ground_inductance}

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
  let reflection = -db(s_1_1)
  let isolation = 0 * insertion + 1e6
  foreach other 2 3 4 5
    if $other <> $selected
      let isolation = min(isolation, min(-db(s_{$other}_1), -db(s_{$other}_{$selected})))
    end
  end

  * A failed meas leaves its vector as it was, so each result is set to 1e6 first, and a
  * result still at 1e6 afterwards stops the run with no figures.
  let insertion_loss = 1e6
  let return_loss = 1e6
  let isolation_10ghz = 1e6
  let isolation_6ghz = 1e6
  meas sp insertion_loss find insertion at=10e9
  meas sp return_loss min reflection from=2e9 to=10e9
  meas sp isolation_10ghz find isolation at=10e9
  meas sp isolation_6ghz find isolation at=6e9
  if insertion_loss = 1e6 | return_loss = 1e6 | isolation_10ghz = 1e6 | isolation_6ghz = 1e6
    echo "selection $selection has a failed measure"
    quit 1
  end
  echo "selection $selection, insertion loss $&insertion_loss dB, return loss $&return_loss dB"
  echo "selection $selection, isolation $&isolation_10ghz dB at 10 GHz, $&isolation_6ghz dB at 6 GHz"

  * worst so far
  if $selection = 1
    set worst_insertion_loss = "$&insertion_loss"
    set worst_return_loss = "$&return_loss"
    set worst_isolation_10ghz = "$&isolation_10ghz"
    set worst_isolation_6ghz = "$&isolation_6ghz"
  end
  if insertion_loss > $worst_insertion_loss
    set worst_insertion_loss = "$&insertion_loss"
  end
  if return_loss < $worst_return_loss
    set worst_return_loss = "$&return_loss"
  end
  if isolation_10ghz < $worst_isolation_10ghz
    set worst_isolation_10ghz = "$&isolation_10ghz"
  end
  if isolation_6ghz < $worst_isolation_6ghz
    set worst_isolation_6ghz = "$&isolation_6ghz"
  end
end

echo "insertion_loss_10ghz_db = $worst_insertion_loss"
echo "isolation_10ghz_db = $worst_isolation_10ghz"
echo "isolation_6ghz_db = $worst_isolation_6ghz"
echo "return_loss_2_10ghz_db = $worst_return_loss"
.endc
.end
