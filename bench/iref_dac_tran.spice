iref_dac transient testbench
* ------------------------------------------------------------------------------
* iref_dac_tran.spice   DAC into the FVF summing node
* ------------------------------------------------------------------------------

* The integrator current is a few tenths of a microamp integrated over 7 us,
* and the default reltol would leave about 1 fC of error in it, so the
* tolerance is tightened. gmin is lowered so that the leakage reads the
* devices, not the 1 pA of gmin.
.option num_threads=1 reltol=1e-5 gmin=1e-15
.param  period = 390.625n

* ------------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------------

vsupply vdd     0       pwl(0 0 5u {vdd})
vss     vss     0       0
ibias   ibias   vss     pwl(0 0 5u 0.5u)

* ------------------------------------------------------------------------------
* summing node
* ------------------------------------------------------------------------------

xbias   vdd vss ibias vpc vgg vnb vcm vref            bias_gen
csensor vcm     vss     4.7p
xinput  vdd vss vin test x                            input_stage
xfvf    vdd vss x a a vgg ibias y                     fvf_integrator
xdac    vdd vss ibias vpc bit bit_b x_dac a iref_dac
vdacx   x_dac   x       0

* sensor at vcm through its own impedance, tap off
evcm    vin_src vss     vcm vss 1
rsource vin_src vin     2k
csource vin     vss     2p
vtest   test_src vss    0
rtest   test_src test   1k

* Y is held at vref so that the integrator current can be read in vy.
ey      y_src   vss     vref vss 1
vy      y_src   y_hold  0
ry      y_hold  y       1k

* estimated wire loads as at the top level, where the core's own wiring
* comes from its extracted layout
cw_x     x      vss  25f
cw_vgg   vgg    vss  15f
cw_vref  vref   vss  20f
cw_vpb   ibias  vss  30f
cw_vpc   vpc    vss  20f
cw_bitq  bit    vss  10f
cw_bitqb bit_b  vss  10f

* ------------------------------------------------------------------------------
* clock and bit pattern through kit cells
* ------------------------------------------------------------------------------

* The flop samples on the falling edge of clock_src, at 8 us plus whole
* periods. data_src is the inverse of the wanted bit and moves half a period
* early. After 48 clocks with the DAC in the dump, runs of 1, 4 and 16 clocks
* into X follow, each after 16 clocks in the dump. After 16 clocks into X,
* runs of 1, 4 and 16 clocks into the dump follow, each after 16 clocks into X.
vclock  clock_src vss   pulse({vdd} 0 8u 1n 1n {period/2 - 1n} {period})
rclock  clock_src clock_in 500
vdata   data_src vss    pwl(0 0
+ 26554.688n 0     26555.688n {vdd}  26945.312n {vdd}  26946.312n 0
+ 33195.312n 0     33196.312n {vdd}  34757.813n {vdd}  34758.813n 0
+ 41007.812n 0     41008.813n {vdd}  47257.813n {vdd}  47258.813n 0
+ 53507.812n 0     53508.812n {vdd}  59757.812n {vdd}  59758.813n 0
+ 60148.438n 0     60149.438n {vdd}  66398.438n {vdd}  66399.438n 0
+ 67960.938n 0     67961.938n {vdd}  74210.938n {vdd}  74211.938n 0
+ 80460.938n 0     80461.938n {vdd})
rdata   data_src data_in 1k
xclock  clock_in vss vss vdd vdd clock sky130_fd_sc_hd__clkinv_1
xdata   data_in  vss vss vdd vdd data  sky130_fd_sc_hd__inv_1
xflop   clock data vss vss vdd vdd bit bit_b sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------------------------
* static DACs on their own bias, summing node stepped over its range
* ------------------------------------------------------------------------------

ibias_s  ibias_s vss    pwl(0 0 5u 0.5u)
xbias_s  vdd vss ibias_s vpc_s vgg_s vnb_s vcm_s vref_s bias_gen
csensor_s vcm_s vss    4.7p
vxstep   xstep   vss    pwl(0 0.25 30u 0.25 30.01u 0.4 55u 0.4 55.01u 0.55)

* the static copies have no FVF, so their feedforward pins go to vss
xon      vdd vss ibias_s vpc_s bit_on bit_b_on x_on vss iref_dac
ron1     bit_on   vss   10k
ron2     bit_b_on vdd   10k
vxon     x_on     xstep 0
xoff     vdd vss ibias_s vpc_s bit_off bit_b_off x_off vss iref_dac
roff1    bit_off   vdd  10k
roff2    bit_b_off vss  10k
vxoff    x_off    xstep 0

.control
set noaskquit
save i(vy) i(vdacx) i(vxon) i(vxoff) v(bit) v(x) v(xdac.dump) v(xdac.tail) v(xdac.source) v(vdd)
tran 0.2n 87.6u 0 4n

* ---- static current and leakage at x = 0.25, 0.40, 0.55 V ------------------
meas tran on_low   avg i(vxon)  from=29u to=30u
meas tran on_mid   avg i(vxon)  from=54u to=55u
meas tran on_high  avg i(vxon)  from=86u to=87u
meas tran off_low  avg i(vxoff) from=29u to=30u
meas tran off_mid  avg i(vxoff) from=54u to=55u
meas tran off_high avg i(vxoff) from=86u to=87u
meas tran supply   find v(vdd) at=87u

let i_on_ua = on_mid*1e6
let spread = abs(on_low - on_mid)
if abs(on_high - on_mid) > spread
  let spread = abs(on_high - on_mid)
end
let i_on_span_pct = 100*spread/on_mid
let i_leak_na = off_low*1e9
if off_mid*1e9 > i_leak_na
  let i_leak_na = off_mid*1e9
end
if off_high*1e9 > i_leak_na
  let i_leak_na = off_high*1e9
end

* ---- steady states of the switched DAC -------------------------------------
* clock k falls at t0 + k T
let period = 390.625n
let t0 = 8u + 0.5n
let half = supply/2

* DAC into X at the end of the 16-clock run, clocks 97 to 100
let t_from = t0 + 97*period
let t_to = t0 + 101*period
meas tran y_feed avg i(vy) from=$&t_from to=$&t_to
meas tran dac_feed avg i(vdacx) from=$&t_from to=$&t_to
meas tran x_feed avg v(x) from=$&t_from to=$&t_to
meas tran tail_feed avg v(xdac.tail) from=$&t_from to=$&t_to
meas tran source_feed avg v(xdac.source) from=$&t_from to=$&t_to

* DAC in the dump after 16 clocks there, clocks 113 to 116
let t_from = t0 + 113*period
let t_to = t0 + 117*period
meas tran y_dump avg i(vy) from=$&t_from to=$&t_to
meas tran dac_dump avg i(vdacx) from=$&t_from to=$&t_to
meas tran x_dump avg v(x) from=$&t_from to=$&t_to
meas tran dump_level avg v(xdac.dump) from=$&t_from to=$&t_to
meas tran tail_dump avg v(xdac.tail) from=$&t_from to=$&t_to
meas tran source_dump avg v(xdac.source) from=$&t_from to=$&t_to

* dump after 16 clocks with the DAC into X, clock 132
let t_from = t0 + 132*period
let t_to = t0 + 133*period
meas tran dump_idle avg v(xdac.dump) from=$&t_from to=$&t_to

* The charge at Y is referred to X by the measured ratio of the two steps,
* which is 3 for an ideal mirror.
let x_per_y = (dac_feed - dac_dump)/(y_feed - y_dump)

* ---- same-sign charge by run length ----------------------------------------
* A run of n clocks leaves the idle state at clock k and returns at k + n.
* The charge at Y over a window from just before k to 15 clocks after k + n is
* compared with the idle current over the window plus n whole periods of the
* step. The idle current is the mean of the clocks just before and just after
* the window, so that a slow drift of the bias cancels. The difference,
* referred to X, is the sum of the charges beyond the ideal step of one
* entering and one leaving transition. The same-sign charge is the mean of
* the two, half that sum, positive for extra charge into X. A charge that
* changes sign with the direction of the transition is a delay and cancels in
* the sum.
let failed = 0
compose run_start values 48  65  85  133 150 170
compose run_length values 1  4   16  1   4   16
let same_sign = vector(6)
let step = 0
repeat 6
  let k = run_start[step]
  let n = run_length[step]
  let t_base = t0 + (k - 1)*period
  let t_from = t0 + k*period - period/4
  let t_to = t0 + (k + n + 15)*period
  let t_after = t_to + period
  let before = 1
  let after = 1
  let charge = 1
  meas tran before avg i(vy) from=$&t_base to=$&t_from
  meas tran after avg i(vy) from=$&t_to to=$&t_after
  meas tran charge integ i(vy) from=$&t_from to=$&t_to
  if before = 1 or after = 1 or charge = 1
    let failed = 1
  end
  let idle = (before + after)/2
  if step < 3
    let run_step = y_feed - idle
  else
    let run_step = y_dump - idle
  end
  let ideal = idle*(t_to - t_from) + run_step*n*period
  let same_sign[step] = 1e15*x_per_y*(charge - ideal)/2
  let step = step + 1
end

let run1_from_dump = same_sign[0]
let run4_from_dump = same_sign[1]
let run16_from_dump = same_sign[2]
let run1_from_x = same_sign[3]
let run4_from_x = same_sign[4]
let run16_from_x = same_sign[5]

let same_sign_fc_run1 = same_sign[0]
if abs(same_sign[3]) > abs(same_sign[0])
  let same_sign_fc_run1 = same_sign[3]
end
let same_sign_fc_run4 = same_sign[1]
if abs(same_sign[4]) > abs(same_sign[1])
  let same_sign_fc_run4 = same_sign[4]
end
let same_sign_fc_run16 = same_sign[2]
if abs(same_sign[5]) > abs(same_sign[2])
  let same_sign_fc_run16 = same_sign[5]
end
let same_sign_fc = vecmax(abs(same_sign))

* ---- glitch charge of the DAC output at each of the 12 transitions ----------
* The ideal charge over one period centred on the edge of bit is half a
* period of each steady DAC current.
let ideal = (dac_feed + dac_dump)*period/2
let glitch_max = 0
let rise_sum = 0
let fall_sum = 0
let rises = 0
let count = 0
let step = 0
repeat 6
  let k = run_start[step]
  let n = run_length[step]
  let t_edge = t0 + k*period - period/4
  repeat 2
    let edge = 0
    let level = -1
    let charge = 1
    meas tran edge when v(bit)=$&half cross=1 td=$&t_edge
    let t_before = edge - period/4
    let t_from = edge - period/2
    let t_to = edge + period/2
    meas tran level find v(bit) at=$&t_before
    meas tran charge integ i(vdacx) from=$&t_from to=$&t_to
    if edge < t_edge or edge > t_edge + period/2 or level < -0.5 or charge = 1
      let failed = 1
    end
    let glitch = (charge - ideal)*1e15
    if abs(glitch) > glitch_max
      let glitch_max = abs(glitch)
    end
    if level < half
      let rise_sum = rise_sum + glitch
      let rises = rises + 1
    end
    if level >= half
      let fall_sum = fall_sum + glitch
    end
    let count = count + 1
    let t_edge = t0 + (k + n)*period - period/4
  end
  let step = step + 1
end
let glitch_rise_fc = rise_sum/rises
let glitch_fall_fc = fall_sum/(count - rises)

* ---- figures ---------------------------------------------------------------
* A failed measure keeps its old value, so no figure is printed after one.
if failed > 0
  echo "a measure of the switched DAC failed"
  quit 1
end

let i_feed_ua = dac_feed*1e6
let dump_v = dump_level
let dump_idle_v = dump_idle
let dump_below_x_mv = 1e3*(x_dump - dump_level)
let x_step_mv = 1e3*(x_feed - x_dump)
let tail_step_mv = 1e3*(tail_dump - tail_feed)
let cascode_vsd_v = source_dump - tail_dump
if source_feed - tail_feed < cascode_vsd_v
  let cascode_vsd_v = source_feed - tail_feed
end
echo "i_on_ua = $&i_on_ua"
echo "i_on_span_pct = $&i_on_span_pct"
echo "i_leak_na = $&i_leak_na"
echo "i_feed_ua = $&i_feed_ua"
echo "x_per_y = $&x_per_y"
echo "x_step_mv = $&x_step_mv"
echo "tail_step_mv = $&tail_step_mv"
echo "cascode_vsd_v = $&cascode_vsd_v"
echo "dump_v = $&dump_v"
echo "dump_idle_v = $&dump_idle_v"
echo "dump_below_x_mv = $&dump_below_x_mv"
echo "glitch_fc = $&glitch_max"
echo "glitch_rise_fc = $&glitch_rise_fc"
echo "glitch_fall_fc = $&glitch_fall_fc"
echo "transitions = $&count"
echo "same_sign_fc_run1_from_dump = $&run1_from_dump"
echo "same_sign_fc_run4_from_dump = $&run4_from_dump"
echo "same_sign_fc_run16_from_dump = $&run16_from_dump"
echo "same_sign_fc_run1_from_x = $&run1_from_x"
echo "same_sign_fc_run4_from_x = $&run4_from_x"
echo "same_sign_fc_run16_from_x = $&run16_from_x"
echo "same_sign_fc_run1 = $&same_sign_fc_run1"
echo "same_sign_fc_run4 = $&same_sign_fc_run4"
echo "same_sign_fc_run16 = $&same_sign_fc_run16"
echo "same_sign_fc = $&same_sign_fc"
.endc

.end
