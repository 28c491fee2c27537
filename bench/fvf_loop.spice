hensd FVF loop testbench
* ----------------------------------------------------------------------------
* fvf_loop.spice   FVF local-loop phase margin by Tian probe
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* analog front end with node A split
* ----------------------------------------------------------------------------
.subckt fvf_front vdd bit bit_b delta fvfss a_drive a_gate
ibias   ibias   0       0.5u
vtest   test    0       0
evcm    vbase   0       vcm 0 1
edelta  vsrc    vbase   delta 0 1
rsrc    vsrc    vin     2k
csrc    vin     0       2p
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xinput  vdd 0 vin test x                              input_stage
xfvf    vdd fvfss x a_drive a_gate vgg ibias y        fvf_integrator
xdac    vdd 0 ibias vpc bit bit_b x a_gate            iref_dac
vy      y       0       0.7
* cw_x stands only for the input resistor, DAC and mux wiring at x, because the
* core's own wiring at x, a and y comes from its extracted layout.
cw_x    x       0       25f
.ends fvf_front

* ----------------------------------------------------------------------------
* one copy for voltage injection, one for current injection
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vdelta  delta   0       0
ebit    bit     0       vdd 0 1
ebitb   bit_b   0       vdd bit 1

xvolt   vdd bit bit_b delta vss_volt av_drive av_gate fvf_front
vssv    vss_volt 0      0
vprobev av_gate av_drive dc 0 ac 1

xcurr   vdd bit bit_b delta vss_curr ac_drive ac_gate fvf_front
vssc    vss_curr 0      0
vprobec ac_gate ac_drive dc 0
iprobec 0       ac_drive dc 0 ac 1

.control
  set noaskquit
  save v(av_drive) v(av_gate) i(vprobec) i(vssv)

  * smallest, mean and largest M2 current, as bit level and vin - vcm
  set bits   = ( 1 1 0 )
  set deltas = ( -0.12 0.2 0.12 )
  let case = 0
  foreach delta $deltas
    let case = case + 1
    set index = "$&case"
    alter ebit gain = $bits[$index]
    alter vdelta dc = $delta

    op
    let i_m2 = 0.75e6 * i(vssv)
    echo "m2_current_ua = $&i_m2"

    ac dec 40 1k 1g
    let tv = -v(av_drive) / v(av_gate)
    let ir = -i(vprobec)
    let ti = (1 - ir) / ir
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(tloop)
    let tph = 180 / pi * cph(tloop)
    let dc_gain_db = db(tmag[0])
    meas ac fc when tmag=1 fall=1
    meas ac phase_fc find tph at=fc
    let pm = 180 + phase_fc
    let fc_mhz = fc / 1e6
    echo "loop_gain_db = $&dc_gain_db"
    echo "crossover_mhz = $&fc_mhz"
    echo "pm_deg = $&pm"
  end
.endc

.end
