hensd noise testbench
* ----------------------------------------------------------------------------
* noise.spice   input-referred noise of the continuous-time path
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

* vin sits at vcm plus vdelta while the operating point is found, then is
* frozen, so that the noise of vcm is not cancelled by the sensor's bias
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
iprobe  0       y       dc 0 ac 0

.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames

  foreach state 0 1
    alter ebit gain = $state
    alter evcm gain = 1

    * vin for zero mean current into y, M2 at IB + IREF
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
    op
    let y_v = v(y)
    let servo_na = 1e9 * i(lservo)
    echo "dac_state = $state"
    echo "delta_v = $delta"
    echo "y_v = $&y_v"
    echo "servo_na = $&servo_na"

    * resistance and capacitance at y, for the integrator leak
    alter iprobe ac = 1
    ac lin 1 1 1
    let ro_y_mohm = real(v(y)) / 1e6
    echo "ro_y_mohm = $&ro_y_mohm"
    ac lin 1 100k 100k
    let c_y_pf = 1e12 * imag(1 / v(y)) / (2 * pi * 100k)
    echo "c_y_pf = $&c_y_pf"
    alter iprobe ac = 0

    * from 10 Hz, so that the post script can integrate from 20 Hz
    noise v(y) vdelta dec 20 10 10k 1
    set outfile = "noise_devices_$state"
    print all > $outfile
    setplot previous
    set outfile = "noise_spectrum_$state"
    wrdata $outfile inoise_spectrum onoise_spectrum
  end
.endc

.end
