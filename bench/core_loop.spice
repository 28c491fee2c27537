hensd core FVF loop testbench
* ----------------------------------------------------------------------------
* core_loop.spice   FVF loop of the core alone, by Tian probe
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* core with its bias and input resistor, node A split
* ----------------------------------------------------------------------------
.subckt core_front vdd src coress a_drive a_gate

* vpb diode, two 0.25 uA units
ibias   vpb     0       0.5u
xmpd1   vpb     vpb     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2   vpb     vpb     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvpb    vpb     0       30f

* vgg stack, a replica of M1 over a diode, as in bias_gen
xmpg    vgg     vpb     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb     vgg     vgg     vcm     0       sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma     vcm     vcm     0       0       sky130_fd_pr__nfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvgg    vgg     0       15f

* input resistor as drawn in input_stage, and the DAC and mux wiring at x
xrin1   src     rin1    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin2   rin1    rin2    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin3   rin2    rin3    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin4   rin3    rin4    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin5   rin4    rin5    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin6   rin5    rin6    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin7   rin6    rin7    0       sky130_fd_pr__res_high_po W=1 L=152.7
xrin8   rin7    x       0       sky130_fd_pr__res_high_po W=1 L=152.7
cw_x    x       0       25f

xfvf    vdd coress x a_drive a_gate vgg vpb y        fvf_integrator

* y held near vref
ry      y       yref    10k
vyref   yref    0       0.9
.ends core_front

* ----------------------------------------------------------------------------
* one copy for voltage injection, one for current injection
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vsrc    src     0       0.45

xvolt   vdd src vss_volt av_drive av_gate core_front
vssv    vss_volt 0      0
vprobev av_gate av_drive dc 0 ac 1

xcurr   vdd src vss_curr ac_drive ac_gate core_front
vssc    vss_curr 0      0
vprobec ac_gate ac_drive dc 0
iprobec 0       ac_drive dc 0 ac 1

.control
  set noaskquit
  save v(av_drive) v(av_gate) i(vprobec) i(vssv) v(xvolt.x)

  * smallest, mean and largest M2 current; core vss carries M2 and M3 at 4:3
  set targets = ( 0.7 2.0 2.3 )
  foreach target $targets

    * Newton steps on the source voltage, with the slope from one 50 mV step.
    * Values that outlive an analysis are kept in shell variables.
    alter vsrc dc = 0.45
    op
    let current = 0.75e6 * i(vssv)
    set first = "$&current"
    alter vsrc dc = 0.5
    op
    let current = 0.75e6 * i(vssv)
    let slope = (current - $first) / 0.05
    set slope = "$&slope"
    set now = "$&current"
    set source = 0.5
    repeat 4
      let next = $source + ($target - $now) / $slope
      set source = "$&next"
      alter vsrc dc = $source
      op
      let current = 0.75e6 * i(vssv)
      set now = "$&current"
    end
    let x_v = v(xvolt.x)
    echo "m2_current_ua = $now"
    echo "x_v = $&x_v"

    ac dec 40 1k 1g
    let tv = -v(av_drive) / v(av_gate)
    let ir = -i(vprobec)
    let ti = (1 - ir) / ir
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(tloop)
    let tph = 180 / pi * cph(tloop)
    let dc_gain_db = db(tmag[0])

    * A failed meas keeps the last case's value, so both are cleared first.
    let fc = 0
    let phase_fc = 0
    meas ac fc when tmag=1 fall=1
    meas ac phase_fc find tph at=fc
    if fc <= 0
      echo "core_loop: no crossover found"
      quit 1
    end
    let pm = 180 + phase_fc
    let fc_mhz = fc / 1e6
    echo "loop_gain_db = $&dc_gain_db"
    echo "crossover_mhz = $&fc_mhz"
    echo "pm_deg = $&pm"
  end
.endc

.end
