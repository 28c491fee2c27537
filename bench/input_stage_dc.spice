input_stage DC testbench
* ------------------------------------------------------------------------------
* input_stage_dc.spice   input resistance, flatness, tap, idle current, noise
* ------------------------------------------------------------------------------

.option num_threads=1
.csparam supply = {vdd}

* gmin is lowered so that the idle current reads the devices, not gmin
.option gmin=1e-15

* supply and drive
vdd   vdd 0 {vdd}
vss   vss 0 0
vtest test_drive vss 0
rtest test_drive test 10k
vin   vin vss dc 0.5 ac 1

* summing node held at 0.4 V, current sensed as a voltage for .noise
vx    x vss 0.4
hsense sense vss vx 1

xdut  vdd vss vin test x input_stage

.control

* Results are kept as shell variables, because each analysis opens a new
* plot and the vectors of the previous one go out of reach.

* idle supply current, test low
op
let value = -i(vdd)*1e9
set idle_na = $&value

* normal mode sweep
* The effective resistance is the incremental one, dV(vin)/dI(x), because the
* chord (vin - x)/I has no value at vin = x.
dc vin 0.2 0.7 0.005
let r_sweep = 1/deriv(i(vx))
let r_mean = mean(r_sweep)
let value = 100*vecmax(abs(r_sweep - r_mean))/r_mean
set r_flat_pct = $&value
meas dc i_point find i(vx) at=0.5
let value = 0.1/i_point/1e3
set r_in_kohm = $&value

* test mode, two summing node levels for the Thevenin equivalent
alter vtest dc = supply
op
set tap_first = $&i(vx)
let value = -i(vdd)*1e6
set tap_supply_ua = $&value
alter vx dc = 0.45
op
set tap_second = $&i(vx)
let value = ($tap_first)*1e6
set tap_current_ua = $&value
let resistance = 0.05/(($tap_first) - ($tap_second))
let value = resistance/1e3
set tap_thevenin_kohm = $&value
let value = 0.4 + ($tap_first)*resistance
set tap_open_v = $&value

* input-referred noise, 20 Hz to 10 kHz, normal mode
* A linear grid is used because a decade grid from 20 Hz stops short of 10 kHz.
alter vx dc = 0.4
alter vtest dc = 0
noise v(sense) vin lin 1000 20 10k
let noise_uv = inoise_total*1e6

* figures
echo "r_in_kohm = $r_in_kohm"
echo "r_flat_pct = $r_flat_pct"
echo "tap_current_ua = $tap_current_ua"
echo "tap_thevenin_kohm = $tap_thevenin_kohm"
echo "tap_open_v = $tap_open_v"
echo "tap_supply_ua = $tap_supply_ua"
echo "idle_na = $idle_na"
echo "noise_uv = $&noise_uv"
.endc

.end
