* bias start-up to a 2% band, over whole CMFB periods

* start every measure from a value no figure can take
let missing = 1e30

* time the start-up from the PD edge to the end of the last CMFB period whose
* average current lies outside a 2% band around the final value
* The drawn amplifier couples every CMFB edge into PD, and the start-up
* device's long gate turns that into supply current spikes of 1.6 times the
* bias current, which cancel over a period, so whole periods are averaged.
* The average is the integral over the period, because meas avg leaves out the
* part of its window before its first and after its last time point.
let half = vsup/2
let trel = missing
meas tran trel when v(pd)=half fall=1
if trel eq missing
  echo "Error: no PD release"
  quit 1
end
let period = 6.25n
let tstart = 300n
let tend = tstart + period
let tlast = tstart
while tend le 1300n
  let charge = missing
  meas tran charge integ i(vbia) from=$&tstart to=$&tend
  if charge eq missing
    echo "Error: no bias current from $&tstart to $&tend"
    quit 1
  end
  let iper = charge / period
  if abs(iper/ifin - 1) gt 0.02
    let tlast = tend
  end
  let tstart = tend
  let tend = tstart + period
end
let startup_ns = (tlast - trel)*1e9

* read the whole run for a bias that settles outside 30% of the nominal current
if abs(nominal_ratio - 1) gt 0.3
  echo "bias current outside 30% of nominal"
  let startup_ns = (1300n - trel)*1e9
end
echo "startup_ns = $&startup_ns"
