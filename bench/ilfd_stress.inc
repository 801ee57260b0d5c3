* ILFD device voltages

  * largest gate-drain, gate-source and drain-source voltage of each group over the locked run
  * Each device is five words in ilfd_stress_devices: group, n or p, drain, gate and source nets.
  * The drain is taken as the higher channel terminal of an nfet and the lower one of a pfet, as the
  * model takes it, so a finger drawn either way round reads as its schematic device.
  let stress_count = $#ilfd_stress_groups
  let found_gd = vector(stress_count) * 0 - 1
  let found_gs = vector(stress_count) * 0 - 1
  let found_ds = vector(stress_count) * 0 - 1
  let device_words = $#ilfd_stress_devices
  let device_count = floor(device_words / 5)
  let readable = 1
  if device_count * 5 ne device_words
    echo stress: the device list holds $&device_words words where each device needs five
    let readable = 0
  end
  if device_count lt 1
    echo stress: the device list is empty
    let readable = 0
  end
  let device = 0
  while device lt device_count
    if readable eq 0
      break
    end
    let word = 5 * device + 1
    set stress_group = $ilfd_stress_devices[$&word]
    let word = word + 1
    set stress_type = $ilfd_stress_devices[$&word]
    let word = word + 1
    set stress_drain = $ilfd_stress_devices[$&word]
    let word = word + 1
    set stress_gate = $ilfd_stress_devices[$&word]
    let word = word + 1
    set stress_source = $ilfd_stress_devices[$&word]

    * find the group
    let group = -1
    let group_index = 0
    foreach name $ilfd_stress_groups
      strcmp differs "$name" "$stress_group"
      if $differs eq 0
        let group = group_index
      end
      let group_index = group_index + 1
    end
    strcmp not_n "$stress_type" "n"
    strcmp not_p "$stress_type" "p"
    if group lt 0
      echo stress: device $&device names the unknown group $stress_group
      let readable = 0
      break
    end
    if $not_n ne 0
      if $not_p ne 0
        echo stress: device $&device has the type $stress_type where n or p is needed
        let readable = 0
        break
      end
    end

    * terminal voltages, with the ground net as zero
    * A let that fails keeps the old value, so a net that cannot be read stays at a failing 1000 V.
    let vd = time * 0
    strcmp grounded "$stress_drain" "0"
    if $grounded ne 0
      let vd = time * 0 + 1000
      let vd = v($stress_drain)
    end
    let vg = time * 0
    strcmp grounded "$stress_gate" "0"
    if $grounded ne 0
      let vg = time * 0 + 1000
      let vg = v($stress_gate)
    end
    let vs = time * 0
    strcmp grounded "$stress_source" "0"
    if $grounded ne 0
      let vs = time * 0 + 1000
      let vs = v($stress_source)
    end

    * order the channel terminals
    let upper = vd * (vd ge vs) + vs * (vd lt vs)
    let lower = vd + vs - upper
    let gd = vecmax(abs(vg - upper))
    let gs = vecmax(abs(vg - lower))
    if $not_n ne 0
      let gd = vecmax(abs(vg - lower))
      let gs = vecmax(abs(vg - upper))
    end
    let ds = vecmax(abs(vd - vs))
    let drain_low = vecmin(vd)
    let drain_high = vecmax(vd)
    let gate_low = vecmin(vg)
    let gate_high = vecmax(vg)
    let source_low = vecmin(vs)
    let source_high = vecmax(vs)
    echo stress: $stress_group $stress_type d $stress_drain g $stress_gate s $stress_source gd $&gd gs $&gs ds $&ds V
    echo stress:   drain $&drain_low to $&drain_high V gate $&gate_low to $&gate_high V source $&source_low to $&source_high V

    * keep the group's worst
    let group_pick = vector(stress_count) eq group
    let found_gd = found_gd * (1 - group_pick) + group_pick * (gd * (gd gt found_gd) + found_gd * (gd le found_gd))
    let found_gs = found_gs * (1 - group_pick) + group_pick * (gs * (gs gt found_gs) + found_gs * (gs le found_gs))
    let found_ds = found_ds * (1 - group_pick) + group_pick * (ds * (ds gt found_ds) + found_ds * (ds le found_ds))
    let device = device + 1
  end

  * fail a group with no device, and every group of an unreadable list or a failed pin
  let failing = ((1 - readable) + (1 - pin_ok) * (1 - rerun)) gt 0
  let empty = found_gd lt 0
  let found_gd = found_gd * (1 - empty) * (1 - failing) + 1000 * ((empty + failing) gt 0)
  let found_gs = found_gs * (1 - empty) * (1 - failing) + 1000 * ((empty + failing) gt 0)
  let found_ds = found_ds * (1 - empty) * (1 - failing) + 1000 * ((empty + failing) gt 0)

  * carry the figures past the destroy of this run's vectors
  set ilfd_stress_gd = ( )
  set ilfd_stress_gs = ( )
  set ilfd_stress_ds = ( )
  * A vector of one element is a scalar that cannot be indexed, so each figure is picked by a mask.
  let group = 0
  while group lt stress_count
    let group_pick = vector(stress_count) eq group
    let figure = vecmax(found_gd * group_pick)
    set ilfd_stress_gd = ( $ilfd_stress_gd $&figure )
    let figure = vecmax(found_gs * group_pick)
    set ilfd_stress_gs = ( $ilfd_stress_gs $&figure )
    let figure = vecmax(found_ds * group_pick)
    set ilfd_stress_ds = ( $ilfd_stress_ds $&figure )
    let group = group + 1
  end
