* Included after the deck's own control block. The deck sets pump_path to the
* pump instance (xtop.xpump) and pump_ports to the nets on its ports PH1 PH1B
* PH2 PH2B HV VDD in that order, with VSS at ground, for example
*   set pump_path = xtop.xpump
*   set pump_ports = ( xtop.ph1 xtop.ph1b xtop.ph2 xtop.ph2b hv vdd )
* and saves those six nets and the pump nodes s1 to s5, a1 to a6, b1 to b6,
* a5m, b5m, a6m, b6m, ga1 to ga5, gb1 to gb5, gpa1 to gpa6 and gpb1 to gpb6.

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
foreach net s1 s2 s3 s4 s5 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a5m b5m a6m b6m ga1 gb1 ga2 gb2 ga3 gb3 ga4 gb4 ga5 gb5 gpa1 gpb1 gpa2 gpb2 gpa3 gpb3 gpa4 gpb4 gpa5 gpb5 gpa6 gpb6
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

* ENVELOPES
* The largest MIM voltage and the largest g5v0d10v5 Vds at each time point, in
* stress_mim and stress_vds, for a deck that needs the time above a rating.
let stress_mim = 0 * v({$pump_ports[5]})
let stress_vds = 0 * v({$pump_ports[5]})
let vgs_max = 0
let vgd_max = 0
let vbs_max = 0
let stress_found = 0

foreach k 1 2 3 4 5 6

  * Each stage's NMOS sit in a p-well on the stage input.
  if $k = 1
    let input = v({$pump_ports[6]})
  else
    let input = v({$pump_path}.{$stress_input[$k]})
  end
  let well = input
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
      let across = abs(node - middle)
      let stress_mim = (stress_mim + across + abs(stress_mim - across)) / 2
      let across = abs(middle - clock)
      let stress_mim = (stress_mim + across + abs(stress_mim - across)) / 2
    else
      let across = abs(node - clock)
      let stress_mim = (stress_mim + across + abs(stress_mim - across)) / 2
    end

    * INPUT SWITCH
    if $k = 6
      let gate = partner
    else
      let gate = v({$pump_path}.g{$branch}{$k})
    end
    let across = abs(node - input)
    let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
    let t = vecmax(abs(gate - input))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(gate - node))
    let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
    let low = (node + input - abs(node - input)) / 2
    let t = vecmax(low - well)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2

    * OUTPUT SWITCH
    * Gate on its control inverter, n-well on the stage output.
    let pgate = v({$pump_path}.gp{$branch}{$k})
    let across = abs(output - node)
    let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
    let t = vecmax(abs(pgate - output))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(pgate - node))
    let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
    let high = (node + output + abs(node - output)) / 2
    let t = vecmax(output - high)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2

    * OUTPUT SWITCH INVERTER
    * Input on the node, rails on the same branch of the next stage (HV in
    * stage 6), its n-well too, and on the partner node.
    if $k < 6
      let prail = v({$pump_path}.{$branch}{$stress_next[$k]})
    else
      let prail = output
    end
    let across = abs(prail - pgate)
    let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
    let across = abs(pgate - partner)
    let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
    let t = vecmax(abs(node - prail))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(node - partner))
    let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
    let t = vecmax(abs(node - pgate))
    let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
    let high = (pgate + prail + abs(pgate - prail)) / 2
    let t = vecmax(prail - high)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2
    let low = (pgate + partner - abs(pgate - partner)) / 2
    let t = vecmax(low - well)
    let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2

    * INPUT SWITCH INVERTER
    * Input on the stage output, rails on the same branch of the next stage
    * (its n-well too) and on the partner node.
    if $k < 6
      let rail = v({$pump_path}.{$branch}{$stress_next[$k]})
      let across = abs(rail - gate)
      let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
      let across = abs(gate - partner)
      let stress_vds = (stress_vds + across + abs(stress_vds - across)) / 2
      let t = vecmax(abs(output - rail))
      let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
      let t = vecmax(abs(output - partner))
      let vgs_max = (vgs_max + t + abs(vgs_max - t)) / 2
      let t = vecmax(abs(output - gate))
      let vgd_max = (vgd_max + t + abs(vgd_max - t)) / 2
      let high = (gate + rail + abs(gate - rail)) / 2
      let t = vecmax(rail - high)
      let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2
      let low = (gate + partner - abs(gate - partner)) / 2
      let t = vecmax(low - well)
      let vbs_max = (vbs_max + t + abs(vbs_max - t)) / 2
    end
    let stress_found = stress_found + 1
  end

  * LADDER CAPACITOR
  * Between the stage's input and output
  let across = abs(output - input)
  let stress_mim = (stress_mim + across + abs(stress_mim - across)) / 2
end

* FIGURES
* Twelve branches must have been read, else a net was missing.
if stress_found = 12
  let mim_max = vecmax(stress_mim)
  let vds_max = vecmax(stress_vds)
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
