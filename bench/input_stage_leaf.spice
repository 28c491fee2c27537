hensd input stage leaf testbench
* ------------------------------------------------------------------------------
* input_stage_leaf.spice   input resistance flatness of the drawn stage
* ------------------------------------------------------------------------------

.option num_threads=1

* ------------------------------------------------------------------------------
* supply, test and sensor
* ------------------------------------------------------------------------------

vdd     vdd         0       {vdd}
vss     vss         0       0
vtest   test_drive  vss     0
rtest   test_drive  test    10k
vsensor sensor      vss     0.45
rsensor sensor      vin     2k
csensor vin         vss     2p

* ------------------------------------------------------------------------------
* summing node
* ------------------------------------------------------------------------------

* X is held at 0.5 V, within 70 mV of the FVF's level at every corner, by a
* source behind 500 Ohm and 50 fF, which stand for the FVF's closed-loop
* impedance at X and the devices on that node.
vx      x_drive     vss     0.5
rx      x_drive     x       500
cx      x           vss     50f

xdut    vdd vss vin test x  input_stage

.control
  save v(vin) v(x) i(vx)

  * The resistance is the incremental one, d(vin - x)/dI, taken at the
  * block's own pins, so the sensor's 2 kOhm stays out of it. The pin sits
  * within 2 mV of the sensor voltage over the sweep.
  dc vsensor 0.2 0.7 0.005
  let across  = v(vin) - v(x)
  let current = i(vx)
  let r_sweep = deriv(across) / deriv(current)

  meas dc r_low  find r_sweep at=0.2
  meas dc r_high find r_sweep at=0.7
  meas dc i_mid  find current at=0.45
  if r_low <= 0
    echo "input_stage_leaf: no resistance at vin = 0.2 V"
    quit 1
  end

  let r_flat_pct = 100 * (vecmax(r_sweep) - vecmin(r_sweep)) / mean(r_sweep)
  let r_in_kohm  = r_low / 1e3
  let r_top_kohm = r_high / 1e3
  let i_mid_na   = i_mid * 1e9

  echo "r_in_kohm = $&r_in_kohm"
  echo "r_top_kohm = $&r_top_kohm"
  echo "i_mid_na = $&i_mid_na"
  echo "r_flat_pct = $&r_flat_pct"
.endc

.end
