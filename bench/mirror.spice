hensd mirror testbench
* ----------------------------------------------------------------------------
* mirror.spice   integrator current against input current
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* supply, bias, input
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   ibias   0       0.5u
vtest   test    0       0
ebit    bit     0       vdd 0 1
ebitb   bit_b   0       vdd bit 1

evcm    vbase   0       vcm 0 1
vdelta  vsrc    vbase   dc 0
rsource vsrc    vin     2k

* ----------------------------------------------------------------------------
* front end and core, y held at vref
* ----------------------------------------------------------------------------
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xinput  vdd 0 vin test xin                            input_stage
vinput  xin     x       0
xfvf    vdd 0 x a a vgg ibias y                       fvf_integrator
xdac    vdd 0 ibias vpc bit bit_b x a                 iref_dac
* cw_x stands only for the input resistor, DAC and mux wiring at x, because the
* core's own wiring at x, a and y comes from its extracted layout.
cw_x    x       0       25f

* y servo, open above a fraction of a hertz
evref   yset    0       vref 0 1
lservo  y       yset    1g
iprobe  0       y       dc 0 ac 0

.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames

  * The input is swept over the whole full scale (vcm +/- 0.2 V), where M2
  * carries 0.5 uA to 2.5 uA. The integrator current should fall by a third
  * of each step of input current in both DAC states.
  let full_scale_ua = 1/3
  foreach state 0 1
    alter ebit gain = $state
    alter iprobe ac = 0
    dc vdelta -0.2 0.2 0.01
    let input_ua = 1e6 * i(vinput)
    let integrator_ua = 1e6 * i(lservo)
    let cov = mean(input_ua * integrator_ua) - mean(input_ua) * mean(integrator_ua)
    let var = mean(input_ua * input_ua) - mean(input_ua) * mean(input_ua)
    let slope = cov / var
    let line = mean(integrator_ua) + slope * (input_ua - mean(input_ua))
    let bend = vecmax(abs(integrator_ua - line))
    let mirror_gain = -3 * slope
    let ratio_error_pct = 100 * abs(mirror_gain - 1)
    let bend_pct = 100 * bend / full_scale_ua
    let input_span_ua = vecmax(input_ua) - vecmin(input_ua)
    echo "dac_state = $state"
    echo "input_span_ua = $&input_span_ua"
    echo "mirror_gain = $&mirror_gain"
    echo "ratio_error_pct = $&ratio_error_pct"
    echo "bend_pct = $&bend_pct"
    set curve = "mirror_curve_$state"
    wrdata $curve input_ua integrator_ua

    * resistance at y, mid-scale
    alter vdelta dc = 0
    alter iprobe ac = 1
    ac lin 1 1 1
    let ro_y_mohm = real(v(y)) / 1e6
    echo "ro_y_mohm = $&ro_y_mohm"
  end
.endc

.end
