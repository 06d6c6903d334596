power_on: VDD at which en is released, VDD swept up slowly at DC with pd low, and en's delay as VDD rises in 1 us
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
* DC value for the sweep; the transient raises VDD from 0 V to the corner's supply in 1 us from 1 us
vsupply vdd 0 dc 0 pwl(0 0 1u 0 2u {vdd})
* pd is held low throughout, so the impedance of its driver does not enter; VDD is ideal, as in the rig
vpd pd 0 0
xdut vdd 0 pd en awake_late power_on
* en's loads in the macro: its wire (100 fF, as in the row netlist), about 100 fF of thick-oxide gates (34 um2 in
* bias_gen, rail_reg and ready_det) and the VL clamp's replica feed, with VL at VSS as it is without VPP
cen en 0 200f
xclamp 0 0 en vl_clamp
* awake_late's wire and the footer enable's two inputs
clate awake_late 0 20f

.control
set num_threads=1
save vdd en awake_late xdut.det
* VDD from 0 V to the highest supply of the specification in 1 mV steps
dc vsupply 0 1.98 1m
* release: the last crossing of VDD / 2, so that the undefined logic at a few hundred mV cannot stand for it;
* 99 V when en is still low at the top of the sweep
let last = length(vdd) - 1
set release_en = 99
foreach pin en awake_late
  let over = 0
  let over = v($pin) - 0.5 * v(vdd)
  if length(over) < 2
    echo "power_on bench: $pin was not swept, no release printed"
  else
    if over[last] > 0
      meas dc v_release_$pin when over=0 cross=last
      let found = v_release_$pin
      set release_$pin = "$&found"
    else
      echo "v_release_$pin = 99"
    end
  end
end
* det at the lowest supply of the specification, against the VDD / 2 that the next inverter needs
meas dc det_at_vmin find v(xdut.det) at=1.62

* delay: from VDD passing en's release voltage to en passing VDD / 2, VDD rising in 1 us; 99 us when never released
tran 2n 8u
if $release_en < 99
  meas tran t_vdd when v(vdd)=$release_en rise=1
  let en_over = v(en) - 0.5 * v(vdd)
  meas tran t_en when en_over=0 rise=last
  let en_delay_us = 1e6 * (t_en - t_vdd)
else
  let en_delay_us = 99
end
echo "en_delay_us = $&en_delay_us"
.endc
.end
