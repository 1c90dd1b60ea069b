* level shifter across corners

* make smoke fills in the project's and the PDK's paths

* Placeholder circuit. The corner circuits are built below with circbyline,
* because a process corner is a .lib section and cannot be changed by alter.
vplaceholder placeholder 0 0

.control
* Quote the paths so that their case survives circbyline.
setcs quote = '"'
setcs hv_library = '"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"'
setcs lv_library = '"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"'
setcs circuit = $quote$ROOT/circuits/lvlshift.spice$quote

* load the compact models
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi

* corner table: four sign-off corners, then two crossings
set names = ( tt slow_cold slow_hot fast_hot slow_cold_high_vdd sf_cold_high_vdd )
set processes = ( tt ss ss ff ss sf )
set temperatures = ( 27 -40 85 85 -40 -40 )
set logic_supplies = ( 1.2 1.08 1.08 1.32 1.08 1.08 )
set supplies = ( 3.3 3.0 3.0 3.6 3.6 3.6 )

let failures = 0
foreach name $names
  set process = $processes[1]
  set temperature = $temperatures[1]
  set logic_supply = $logic_supplies[1]
  set supply = $supplies[1]
  shift processes
  shift temperatures
  shift logic_supplies
  shift supplies
  echo "running $name: $process, $temperature C, VDDD $logic_supply V, VDD $supply V"

  * build the corner circuit
  circbyline * lvlshift $name
  circbyline .lib $hv_library mos_$process
  circbyline .lib $lv_library mos_$process
  circbyline .include $circuit
  circbyline .temp $temperature
  circbyline .options method=gear reltol=1e-4 num_threads=1
  circbyline vsupply vdd 0 $supply
  circbyline vlogic vddd 0 $logic_supply
  circbyline vdrive drive 0 pulse(0 $logic_supply 1u 5n 5n 3u 8u)
  circbyline rdrive drive in 1k
  circbyline xshift in out outb vddd vdd 0 lvlshift
  circbyline cout out 0 5p
  circbyline coutb outb 0 5p
  circbyline .end

  * switch once each way with 5 pF on both outputs
  save v(in) v(out) v(outb) i(vsupply) i(vlogic)
  tran 0.1n 8u 0 20n

  * check final levels
  let logic_half = $logic_supply / 2
  let half = $supply / 2
  let low = 0.1 * $supply
  let high = 0.9 * $supply
  meas tran out_when_high find v(out) at=3.9u
  meas tran outb_when_high find v(outb) at=3.9u
  meas tran out_when_low find v(out) at=7.9u
  meas tran outb_when_low find v(outb) at=7.9u
  let switched = (out_when_high gt high) * (outb_when_high lt low) * (out_when_low lt low) * (outb_when_low gt high)
  if switched = 0
    echo "$name failed to switch"
    setplot const
    let failures = failures + 1
  else
    * delays from IN at half VDDD to the outputs at half VDD
    meas tran out_rise trig v(in) val=$&logic_half rise=1 targ v(out) val=$&half rise=1
    meas tran out_fall trig v(in) val=$&logic_half fall=1 targ v(out) val=$&half fall=1
    meas tran outb_fall trig v(in) val=$&logic_half rise=1 targ v(outb) val=$&half fall=1
    meas tran outb_rise trig v(in) val=$&logic_half fall=1 targ v(outb) val=$&half rise=1

    * 10 to 90 % edges on 5 pF
    meas tran out_rise_edge trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
    meas tran out_fall_edge trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1

    * static current in both states
    meas tran supply_high avg i(vsupply) from=3u to=3.9u
    meas tran logic_high avg i(vlogic) from=3u to=3.9u
    meas tran supply_low avg i(vsupply) from=7u to=7.9u
    meas tran logic_low avg i(vlogic) from=7u to=7.9u

    let delay_worst = max(max(out_rise, out_fall), max(outb_rise, outb_fall)) * 1e9
    let static_worst = max(abs(supply_high) + abs(logic_high), abs(supply_low) + abs(logic_low)) * 1e9
    let out_rise_ns = out_rise * 1e9
    let out_fall_ns = out_fall * 1e9
    let outb_rise_ns = outb_rise * 1e9
    let outb_fall_ns = outb_fall * 1e9
    let rise_edge_ns = out_rise_edge * 1e9
    let fall_edge_ns = out_fall_edge * 1e9
    let supply_static_na = max(abs(supply_high), abs(supply_low)) * 1e9
    let logic_static_na = max(abs(logic_high), abs(logic_low)) * 1e9
    echo "out_rise_delay_ns = $&out_rise_ns"
    echo "out_fall_delay_ns = $&out_fall_ns"
    echo "outb_rise_delay_ns = $&outb_rise_ns"
    echo "outb_fall_delay_ns = $&outb_fall_ns"
    echo "out_rise_edge_ns = $&rise_edge_ns"
    echo "out_fall_edge_ns = $&fall_edge_ns"
    echo "vdd_static_na = $&supply_static_na"
    echo "vddd_static_na = $&logic_static_na"
    echo "static_na = $&static_worst"
  end

  destroy all
end

echo "failures = $&failures"
.endc

.end
