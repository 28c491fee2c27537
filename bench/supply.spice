hensd supply rejection testbench
* ----------------------------------------------------------------------------
* supply.spice   supply rejection of the continuous-time path
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* supply, bias, input
* ----------------------------------------------------------------------------
vdd     vdd     0       dc {vdd} ac 0
ibias   ibias   0       0.5u
vtest   test    0       0

* bit and bit_b follow vdd as the flop's outputs do
ebit    bit     0       vdd 0 1
ebitb   bit_b   0       vdd bit 1

* vin sits at vcm plus vdelta while the operating point is found, then is
* frozen, because a sensor's bias does not follow vdd
evcm    vbase   0       vcm 0 1
vdelta  vin     vbase   dc 0 ac 0

* ----------------------------------------------------------------------------
* analog front end
* ----------------------------------------------------------------------------
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xinput  vdd 0 vin test x                              input_stage
xfvf    vdd 0 x a a vgg ibias y                       fvf_integrator
xdac    vdd 0 ibias vpc bit bit_b x a                 iref_dac
* cw_x stands only for the input resistor, DAC and mux wiring at x, because the
* core's own wiring at x, a and y comes from its extracted layout.
cw_x    x       0       25f

* y servo, open above a fraction of a hertz
evref   yset    0       vref 0 1
lservo  y       yset    1g

.control
  set noaskquit

  let failed = 0
  let band_worst = 1000
  let mhz_worst = 1000
  let vcm_worst = 0

  foreach state 0 1
    alter ebit gain = $state
    alter evcm gain = 1

    * vin for zero mean current into y, M2 at its mean current
    alter vdelta dc = 0
    op
    let servo = i(lservo)
    set servo0 = "$&servo"
    alter vdelta dc = 0.1
    op
    let servo = i(lservo)
    set servo1 = "$&servo"
    let delta = 0.1 * $servo0 / ($servo0 - $servo1)
    set delta = "$&delta"
    alter vdelta dc = $delta
    op
    let vin_frozen = v(vin)
    set vin_frozen = "$&vin_frozen"
    alter evcm gain = 0
    alter vdelta dc = $vin_frozen

    * input to y
    alter vdelta ac = 1
    alter vdd ac = 0
    ac dec 20 100 1.2meg
    set input_plot = $curplot

    * supply to y, vin frozen
    alter vdelta ac = 0
    alter vdd ac = 1
    ac dec 20 100 1.2meg
    alter vdd ac = 0

    let psrr = db(mag({$input_plot}.v(y)) / mag(v(y)))
    let band = -1000
    let at_1mhz = -1000
    let vcm_per_vdd = -1000
    meas ac band min psrr from=100 to=10k
    meas ac at_1mhz find psrr at=1meg
    meas ac vcm_per_vdd find vm(vcm) at=100
    if band = -1000 or at_1mhz = -1000 or vcm_per_vdd = -1000
      let failed = 1
    end

    let vcm_mv_per_v = 1e3 * vcm_per_vdd
    echo "psrr_band_db_bit$state = $&band"
    echo "psrr_1mhz_db_bit$state = $&at_1mhz"
    echo "vcm_per_vdd_mv_per_v_bit$state = $&vcm_mv_per_v"
    if band < band_worst
      let band_worst = band
    end
    if at_1mhz < mhz_worst
      let mhz_worst = at_1mhz
    end
    if vcm_mv_per_v > vcm_worst
      let vcm_worst = vcm_mv_per_v
    end
  end

  * A failed measure keeps its old value, so no worst figure follows one.
  if failed > 0
    echo "a measure of the supply rejection failed"
    quit 1
  end
  echo "psrr_band_db = $&band_worst"
  echo "psrr_1mhz_db = $&mhz_worst"
  echo "vcm_per_vdd_mv_per_v = $&vcm_worst"
.endc

.end
