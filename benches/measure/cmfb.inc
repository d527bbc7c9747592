* common-mode loop gain, crossing and phase margin

* start every measure from a value no figure can take
let missing = 1e30

* divide the dead-loop impedance here by the closed-loop one in ac1
let loop = zdead/ac1.zcl - 1
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)

* read the low-frequency gain, the unity crossing and the phase there
let dc_gain = missing
let unity_hz = missing
meas ac dc_gain find loop_mag at=1e6
meas ac unity_hz when loop_mag=1 fall=1
if dc_gain eq missing or unity_hz eq missing
  echo "Error: loop gain has no unity crossing"
  quit 1
end
let phase_deg = missing
meas ac phase_deg find loop_deg at=unity_hz
if phase_deg eq missing
  echo "Error: no loop phase at the crossing"
  quit 1
end
let phase_margin_deg = 180 + phase_deg
let unity_mhz = unity_hz/1e6
echo "loop_gain_low = $&dc_gain"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
