hensd stage 2 FVF loop testbench
* ----------------------------------------------------------------------------
* fvf_loop_order2.spice   stage 2 FVF local-loop phase margin by Tian probe
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* stage 2 with node A2 split, fed by the transfer from y1 = vref + delta
* ----------------------------------------------------------------------------
.subckt fvf2_front vdd delta fvfss a_drive a_gate
ibias   ibias   0       0.5u
vorder  order   0       {vdd}
vorderb order_b 0       0
evref   vbase   0       vref 0 1
edelta  vsrc    vbase   delta 0 1
rsrc    vsrc    y1      10k
csrc    y1      0       2p
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xbias2  vdd 0 vnb order order_b vpb2 vgg2 vnb2        stage2_bias
xtrans  vdd 0 vnb2 y1 vref x2                         transfer
xfvf2   vdd fvfss x2 a_drive a_gate vgg2 vpb2 y2      fvf_integrator
xdac2   vdd 0 vpb2 vnb2 order vdd 0 y2                dac2
xhold   vdd 0 order order_b y2 vref a_gate x2         order_switches
ey2     y2      0       vref 0 1
cw_x2   x2      0       10f
.ends fvf2_front

* ----------------------------------------------------------------------------
* one copy for voltage injection, one for current injection
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vdelta  delta   0       0

xvolt   vdd delta vss_volt av_drive av_gate fvf2_front
vssv    vss_volt 0      0
vprobev av_gate av_drive dc 0 ac 1

xcurr   vdd delta vss_curr ac_drive ac_gate fvf2_front
vssc    vss_curr 0      0
vprobec ac_gate ac_drive dc 0
iprobec 0       ac_drive dc 0 ac 1

.control
  set noaskquit
  save v(av_drive) v(av_gate) i(vprobec) i(vssv)

  * largest, mean and smallest M2_2 current, as y1 - vref
  set deltas = ( -0.25 0 0.25 )
  foreach delta $deltas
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
