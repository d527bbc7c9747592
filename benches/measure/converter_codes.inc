* converter code readout

* Start every measure from this value, so one that finds nothing stops the run.
* ngspice would otherwise keep the last value and compute on.
let missing = 1e30

* read the code at each DVALID; the first two are test-mode stage-2 codes
let codes = vector(8)
let ideal = vector(8)
let vins = vector(8)
let n = 0
repeat 8
  let k = n + 1
  let tvalid = missing
  meas tran tvalid when v(dvalid)=0.9 rise=$&k
  if tvalid eq missing
    echo "Error: no DVALID rise $&k"
    quit 1
  end

  * read the ten bits 2 ns after DVALID
  let tcode = tvalid + 2n
  let code = 0
  let weight = 1
  let bit = 0
  repeat 10
    let level = missing
    meas tran level find v(dout$&bit) at=$&tcode
    if level eq missing
      echo "Error: no level of DOUT$&bit at DVALID rise $&k"
      quit 1
    end
    let code = code + (level gt 0.9) * weight
    let weight = weight * 2
    let bit = bit + 1
  end
  let codes[n] = code

  * take the input at the sampling instant, the first S1_TOP fall of the conversion
  let tstart = tvalid - 17.6 * tclk
  let tsample = missing
  meas tran tsample when v(s1_top)=0.9 fall=1 td=$&tstart
  if tsample eq missing
    echo "Error: no S1_TOP fall before DVALID rise $&k"
    quit 1
  end
  let vindiff = v(vinp) - v(vinn)
  let vin = missing
  let vinearly = missing
  meas tran vin find vindiff at=$&tsample
  let tearly = tsample - 5n
  meas tran vinearly find vindiff at=$&tearly
  if vin eq missing or vinearly eq missing
    echo "Error: no input level at sampling instant $&n"
    quit 1
  end
  let vins[n] = vin
  let ideal[n] = floor(512 + 1024 * vin / 1.6)

  * Give an input still moving when it is sampled an ideal code of -100, so that
  * its level fails max_error_lsb.
  if abs(vin - vinearly) gt 1e-4
    echo "input moved within 5 ns before sampling instant $&n"
    let ideal[n] = -100
  end
  let n = n + 1
end

* take the calibration step; TEST 01 sets the DAC below mid-scale, so its residue is the positive one
let plus = codes[0]
let minus = codes[1]
let step = plus - minus
echo "code_minus = $&minus"
echo "code_plus = $&plus"
echo "code_step = $&step"

* find the worst code error over the six levels
let errors = abs(codes - ideal)
let worst = 0
let n = 2
repeat 6
  if errors[n] gt worst
    let worst = errors[n]
  end
  let n = n + 1
end
echo "max_error_lsb = $&worst"
