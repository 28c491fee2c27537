hensd transfer testbench
* ----------------------------------------------------------------------------
* transfer.spice   transfer current into X2 against y1
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* supply, bias, mode
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vdd2    vdd2    0       {vdd}
ibias   ibias   0       0.5u
vorder  order   0       {vdd}
eorderb order_b 0       vdd order 1

* y1 = vref + delta through the impedance of the first integrator
evref   vbase   0       vref 0 1
vdelta  vsrc    vbase   dc 0
rsource vsrc    y1      10k
csource y1      0       2p

* ----------------------------------------------------------------------------
* transfer and stage 2 with y2 held at vref, one copy for each DAC2 state
* ----------------------------------------------------------------------------
.subckt order2_fixture vdd2 vnb vref y1 order order_b bit bit_b
xbias2  vdd2 0 vnb order order_b vpb2 vgg2 vnb2       stage2_bias
xtrans  vdd2 0 vnb2 y1 vref xt                        transfer
vprobe  xt      x2      0
xfvf2   vdd2 0 x2 a2 a2 vgg2 vpb2 y2                  fvf_integrator
xdac2   vdd2 0 vpb2 vnb2 order bit bit_b y2           dac2
xhold   vdd2 0 order order_b y2 vref a2 x2            order_switches
cw_x2   x2      0       10f

* y2 servo, open above a fraction of a hertz
eyset   yset    0       vref 0 1
lservo  y2      yset    1g
.ends order2_fixture

xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xlow    vdd2 vnb vref y1 order order_b 0 vdd          order2_fixture
xhigh   vdd3 vnb vref y1 order order_b vdd 0          order2_fixture
vdd3    vdd3    0       {vdd}

.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames

  * The balance point is the level of y1 at which the current into y2,
  * averaged over the two DAC2 states, is zero, as it is at a density of 0.5.
  * The current into X2 there is the transfer's balance current.
  dc vdelta -0.3 0.3 0.005
  let delta = v(y1) - v(vref)
  let into_x2 = i(v.xlow.vprobe)
  let servo_mean = 1e6 * (i(l.xlow.lservo) + i(l.xhigh.lservo)) / 2
  let n = length(delta)
  let low = 0
  let index = 0
  while index < n - 1
    if servo_mean[index] * servo_mean[index + 1] le 0
      let low = index
    end
    let index = index + 1
  end
  if servo_mean[low] * servo_mean[low + 1] > 0
    echo "error: the mean current into y2 does not cross zero"
  end
  let share = servo_mean[low] / (servo_mean[low] - servo_mean[low + 1])
  let zero_v = delta[low] + share * (delta[low + 1] - delta[low])
  let zero_mv = 1e3 * zero_v
  let balance_ua = 1e6 * (into_x2[low] + share * (into_x2[low + 1] - into_x2[low]))

  * slope at vref, over +/- 10 mV
  let middle = floor(n / 2)
  let gm_t_us = -1e6 * (into_x2[middle + 2] - into_x2[middle - 2]) / (delta[middle + 2] - delta[middle - 2])
  let edge = floor(0.16 / 0.005 + 0.5)
  let x2_low_ua  = 1e6 * into_x2[middle - edge]
  let x2_high_ua = 1e6 * into_x2[middle + edge]
  let swing_low_mv  = 1e3 * delta[middle - edge]
  let swing_high_mv = 1e3 * delta[middle + edge]
  echo "gm_t_us = $&gm_t_us"
  echo "zero_mv = $&zero_mv"
  echo "balance_ua = $&balance_ua"
  echo "x2_low_ua = $&x2_low_ua"
  echo "x2_high_ua = $&x2_high_ua"
  echo "swing_low_mv = $&swing_low_mv"
  echo "swing_high_mv = $&swing_high_mv"
  wrdata transfer_curve delta into_x2

  * first-order mode: transfer and stage 2 off
  alter vorder dc = 0
  alter vdelta dc = 0
  op
  let off_na = -1e9 * i(vdd2)
  echo "off_na = $&off_na"
.endc

.end
