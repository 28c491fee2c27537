hensd stage 2 mirror testbench
* ----------------------------------------------------------------------------
* mirror_order2.spice   stage 2 current into y2 against current into X2
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* supply, bias, mode
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   ibias   0       0.5u
vorder  order   0       {vdd}
eorderb order_b 0       vdd order 1
ebit    bit     0       vdd 0 1
ebitb   bit_b   0       vdd bit 1

* ----------------------------------------------------------------------------
* stage 2 fed by an ideal transfer current, y2 held at vref
* ----------------------------------------------------------------------------
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
xbias2  vdd 0 vnb order order_b vpb2 vgg2 vnb2        stage2_bias
iinput  0       xin     dc 0
vinput  xin     x2      0
xfvf2   vdd 0 x2 a2 a2 vgg2 vpb2 y2                   fvf_integrator
xdac2   vdd 0 vpb2 vnb2 order bit bit_b y2            dac2
xhold   vdd 0 order order_b y2 vref a2 x2             order_switches
cw_x2   x2      0       10f

* y2 servo, open above a fraction of a hertz
eyset   yset    0       vref 0 1
lservo  y2      yset    1g
iprobe  0       y2      dc 0 ac 0

* ----------------------------------------------------------------------------
* replicas of M1_2 and of the upper half of M2_2 at the core's node voltages
* ----------------------------------------------------------------------------
* The extracted core loses its device names, so each device's Vdsat is read
* from a copy biased by sources at the core's own gate, drain and source.
egate1  gate1   0       vgg2 0 1
edrain1 drain1  0       a2 0 1
esrc1   src1    0       x2 0 1
xrep1   drain1 gate1 src1 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+       nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1
egate2  gate2   0       a2 0 1
edrain2 drain2  0       x2 0 1
xrep2t  drain2 gate2 mid2 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+       nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xrep2b  mid2 gate2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+       nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  save all @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep2t.msky130_fd_pr__nfet_01v8_lvt[vdsat]

  * The input is swept over the transfer's range, 0 to twice its tail current.
  foreach state 0 1
    alter ebit gain = $state
    alter iprobe ac = 0
    dc iinput 0 0.55u 0.01u
    let input_ua = 1e6 * i(vinput)
    let integrator_ua = 1e6 * i(lservo)
    let last = length(input_ua) - 1
    let middle = floor(last / 2)
    let mid_ua = integrator_ua[middle]
    set mid_$state = "$&mid_ua"
    let slope = (integrator_ua[last] - integrator_ua[0]) / (input_ua[last] - input_ua[0])
    let mirror2_gain = -3 * slope
    echo "dac_state = $state"
    echo "mirror2_gain = $&mirror2_gain"
    set curve = "mirror2_curve_$state"
    wrdata $curve input_ua integrator_ua

    * drain-source margins beyond Vdsat at both ends of the sweep
    let m1_margin = v(a2) - v(x2) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m2_margin = v(x2) - v(mid2) - @m.xrep2t.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m1_low = m1_margin[0]
    let m1_high = m1_margin[last]
    let m2_low = m2_margin[0]
    let m2_high = m2_margin[last]
    compose ends values $&m1_low $&m1_high $&m2_low $&m2_high
    let x2_margin_mv = 1e3 * vecmin(ends)
    let x2_low_v = v(x2)[0]
    let x2_high_v = v(x2)[last]
    echo "x2_low_v = $&x2_low_v"
    echo "x2_high_v = $&x2_high_v"
    echo "x2_margin_mv = $&x2_margin_mv"

    * resistance at y2, mid-range
    alter iinput dc = 0.25u
    alter iprobe ac = 1
    ac lin 1 1 1
    let ro_y2_mohm = real(v(y2)) / 1e6
    echo "ro_y2_mohm = $&ro_y2_mohm"
  end

  let dac2_ua = $mid_1 - $mid_0
  echo "dac2_ua = $&dac2_ua"
.endc

.end
