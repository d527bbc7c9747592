* power-down supply current

* start every measure from a value no figure can take
let missing = 1e30

* average from 200 ns to 400 ns after PD rises
let tpd = missing
meas tran tpd when v(pd)=0.9 rise=1
if tpd eq missing
  echo "Error: no PD rise"
  quit 1
end
let tfrom = tpd + 200n
let tto = tpd + 400n

* Stop on a window cut by the end of the run, because ngspice averages what there is.
* The bench ends the run on the very edge of the window, so 1 ps is allowed.
let tend = time[length(time) - 1]
if tto gt tend + 1p
  echo "Error: current window ends at $&tto, after the run at $&tend"
  quit 1
end

let idda = missing
meas tran idda avg i(VDDA) from=$&tfrom to=$&tto
if idda eq missing
  echo "Error: no VDDA current from $&tfrom to $&tto"
  quit 1
end
let idd = -idda * 1e6
echo "idd_ua = $&idd"
