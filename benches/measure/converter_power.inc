* converter power over six conversions

* start every measure from a value no figure can take
let missing = 1e30

* average from one period before the third DVALID to five periods after it
let tfirst = missing
meas tran tfirst when v(dvalid)=0.9 rise=3
if tfirst eq missing
  echo "Error: no third DVALID rise for the power window"
  quit 1
end
let tfrom = tfirst - 16 * tclk
let tto = tfirst + 80 * tclk

* Stop on a window cut by the end of the run, because ngspice averages what there is.
let tend = time[length(time) - 1]
if tto gt tend
  echo "Error: power window ends at $&tto, after the run at $&tend"
  quit 1
end

* take each supply at its source, so its series resistor is counted
let supply = -v(vdda_s) * i(VDDA)
let digital = -v(vddd_s) * i(VDDD)

* add the three references, in which VREFN can count negative
let reference = -v(vrefp_s) * i(VRP) - v(vrefn_s) * i(VRN) - v(vcm_s) * i(VCMS)

let pavg = missing
let pdigital = missing
let preference = missing
meas tran pavg avg supply from=$&tfrom to=$&tto
meas tran pdigital avg digital from=$&tfrom to=$&tto
meas tran preference avg reference from=$&tfrom to=$&tto
if pavg eq missing or pdigital eq missing or preference eq missing
  echo "Error: power window from $&tfrom to $&tto outside the run"
  quit 1
end
let power = pavg * 1000
let digital_power = pdigital * 1000
let reference_power = preference * 1000
echo "vdda_power_mw = $&power"
echo "vddd_power_mw = $&digital_power"
echo "reference_power_mw = $&reference_power"
