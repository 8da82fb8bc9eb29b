bank_paths: capacitance of each path through its own switch at 433.92 MHz, less the all-open reading

vdd vdd 0 {vdd}

* a last-stage input held high keeps its switch open
xbank vx rx gin0 gin1 gin2 gin3 gin4 gin5 gin6 gin7 gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 vdd 0 bank
vgin0 gin0 0 {vdd}
vgin1 gin1 0 {vdd}
vgin2 gin2 0 {vdd}
vgin3 gin3 0 {vdd}
vgin4 gin4 0 {vdd}
vgin5 gin5 0 {vdd}
vgin6 gin6 0 {vdd}
vgin7 gin7 0 {vdd}
vgout0 gout0 0 {vdd}
vgout1 gout1 0 {vdd}
vgout2 gout2 0 {vdd}
vgout3 gout3 0 {vdd}
vgout4 gout4 0 {vdd}
vgout5 gout5 0 {vdd}
vgout6 gout6 0 {vdd}
vgout7 gout7 0 {vdd}
vrx rx 0 dc 0 ac 1
vvx vx 0 dc 0 ac 1

.control
set num_threads=1
op
let supply = v(vdd)
set supply_volts = "$&supply"
set spread = 0

* SWEEP
* Each set is read at its own pin with the other pin's source at zero AC. Values
* are carried in variables because every ac run opens a plot of its own.
foreach side rx vx
  if $side eq rx
    set gate = gin
    alter vvx acmag=0
    alter vrx acmag=1
  else
    set gate = gout
    alter vrx acmag=0
    alter vvx acmag=1
  end
  ac lin 1 433.92meg 433.92meg
  let farads = -imag(i(v$side))/2.72639268e9
  set open = "$&farads"
  set paths = ( )
  foreach k 0 1 2 3 4 5 6 7
    alter v$gate$k dc=0
    ac lin 1 433.92meg 433.92meg
    let farads = -imag(i(v$side))/2.72639268e9 - $open
    set paths = ( $paths "$&farads" )
    alter v$gate$k dc=$supply_volts
  end
  let path = vector(8)
  let index = 0
  foreach value $paths
    let path[index] = $value
    let index = index + 1
  end
  let mean_pf = 1e12*mean(path)
  let open_pf = 1e12*$open
  let side_spread = 100*(vecmax(path) - vecmin(path))/mean(path)
  echo "{$side}_path_mean_pf = $&mean_pf"
  echo "{$side}_open_pf = $&open_pf"
  echo "{$side}_spread_pct = $&side_spread"
  let worst = max(side_spread, $spread)
  set spread = "$&worst"
end
echo "spread_pct = $spread"
.endc
.end
