* Included after the deck's own control block. The deck sets pump_path to the
* pump instance (xtop.xpump) and pump_ports to the nets on its ports PH1 PH1B
* PH2 PH2B HV VDD in that order, with VSS at ground, for example
*   set pump_path = xtop.xpump
*   set pump_ports = ( xtop.ph1 xtop.ph1b xtop.ph2 xtop.ph2b hv vdd )
* and saves those six nets and the pump nodes s1 to s5, a1 to a6, b1 to b6,
* a5m, b5m, a6m, b6m, ga1 to ga5 and gb1 to gb5.

.control

* PUMP NETS
* Clocks of the stages' a and b nodes, as positions in pump_ports.
set stress_clock_a = ( 1 3 1 4 2 4 )
set stress_clock_b = ( 3 1 3 2 4 2 )
set stress_input = ( none s1 s2 s3 s4 s5 )
set stress_output = ( s1 s2 s3 s4 s5 none )
set stress_next = ( 2 3 4 5 6 none )
set stress_branch = ( a b )
set stress_partner = ( b a )

* A missing net would leave a figure at zero, so every net is checked first.
foreach net s1 s2 s3 s4 s5 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a5m b5m a6m b6m ga1 gb1 ga2 gb2 ga3 gb3 ga4 gb4 ga5 gb5
  let found = 0
  let found = length(v({$pump_path}.{$net}))
  if found = 0
    echo "pump_stress: pump net {$pump_path}.{$net} not saved"
    quit 1
  end
end
foreach net $pump_ports
  let found = 0
  let found = length(v({$net}))
  if found = 0
    echo "pump_stress: port net {$net} not saved"
    quit 1
  end
end

let mim_max = 0
let vds_max = 0
let vgs_max = 0
let vgd_max = 0
let vbs_max = 0
let stress_found = 0

foreach k 1 2 3 4 5 6

  * Stage 1 sits on the substrate.
  if $k = 1
    let input = v({$pump_ports[6]})
    let well = 0 * input
  else
    let input = v({$pump_path}.{$stress_input[$k]})
    let well = input
  end
  if $k = 6
    let output = v({$pump_ports[5]})
  else
    let output = v({$pump_path}.{$stress_output[$k]})
  end

  foreach side 1 2
    set branch = {$stress_branch[$side]}
    set partner_name = {$stress_partner[$side]}
    if $side = 1
      set position = {$stress_clock_a[$k]}
    else
      set position = {$stress_clock_b[$k]}
    end
    set clock_net = {$pump_ports[$position]}
    let node = v({$pump_path}.{$branch}{$k})
    let partner = v({$pump_path}.{$partner_name}{$k})
    let clock = v({$clock_net})

    * PUMP CAPACITORS
    if $k > 4
      let middle = v({$pump_path}.{$branch}{$k}m)
      let t = vecmax(abs(node - middle))
      let mim_max = (mim_max + t + abs(mim_max - t)) / 2
      let t = vecmax(abs(middle - clock))
      let mim_max = (mim_max + t + abs(mim_max - t)) / 2
    else
      let t = vecmax(abs(node - clock))
      let mim_max = (mim_max + t + abs(mim_max - t)) / 2
    end

    * INPUT SWITCH
    if $k = 6
      let gate = partner
    else
      let gate = v({$pump_path}.g{$branch}{$k})
    end
    let t = vecmax(abs(node - input))
    let vds_max = (vds_max + t + abs(vds_max - t)) / 2
    let t = vecmax(abs(gate - input))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(gate - node))
    let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
    let low = (node + input - abs(node - input)) / 2
    let t = vecmax(low - well)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2

    * OUTPUT SWITCH
    * Gate on the partner node, n-well on the stage output.
    let t = vecmax(abs(output - node))
    let vds_max = (vds_max + t + abs(vds_max - t)) / 2
    let t = vecmax(abs(partner - output))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(partner - node))
    let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
    let high = (node + output + abs(node - output)) / 2
    let t = vecmax(output - high)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2

    * GATE DRIVE INVERTER
    * Its rail is the same branch of the next stage, its n-well on the rail.
    if $k < 6
      let rail = v({$pump_path}.{$branch}{$stress_next[$k]})
      let t = vecmax(abs(rail - gate))
      let vds_max = (vds_max + t + abs(vds_max - t)) / 2
      let t = vecmax(abs(gate - input))
      let vds_max = (vds_max + t + abs(vds_max - t)) / 2
      let t = vecmax(abs(node - rail))
      let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
      let t = vecmax(abs(node - input))
      let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
      let t = vecmax(abs(node - gate))
      let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
      let high = (gate + rail + abs(gate - rail)) / 2
      let t = vecmax(rail - high)
      let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2
      let low = (gate + input - abs(gate - input)) / 2
      let t = vecmax(low - well)
      let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2
    end
    let stress_found = stress_found + 1
  end
end

* FIGURES
* Twelve branches must have been read, else a net was missing.
if stress_found = 12
  echo "mim_max_v = $&mim_max"
  echo "g5_vds_max_v = $&vds_max"
  echo "g5_vgs_max_v = $&vgs_max"
  echo "g5_vgd_max_v = $&vgd_max"
  echo "vbs_reverse_max_v = $&vbs_max"
else
  echo "pump_stress: pump nets not found"
  quit 1
end
.endc
