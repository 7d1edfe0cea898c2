waspfourthrow sparam_curves bench: loss, return loss and isolation from 0.1 to 20 GHz for the datasheet
.include ../cells/sp4t_lmatch.spice

* switch, drivers and ports, with the chip ground tied to the ports' ground
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 chip_ground sp4t_core
lground chip_ground 0 0
.include sparam_drive.inc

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
