iref_dac leaf testbench
* ------------------------------------------------------------------------------
* iref_dac_leaf.spice   DAC transition charge into a held summing node
* ------------------------------------------------------------------------------

* The charge is a microamp integrated over several microseconds, so reltol is
* tightened to keep its error well under 0.1 fC. gmin is lowered so that the
* current left at x in the dump state reads the devices, not gmin.
.option num_threads=1 reltol=1e-5 gmin=1e-15
.param  period = 390.625n

.include $ROOT/build/netlist/bias_gen.spice

* ------------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------------

vsupply vdd     0       pwl(0 0 5u {vdd})
vss     vss     0       0
ibias   ibias   vss     pwl(0 0 5u 0.5u)

xbias   vdd vss ibias vpc vgg vnb vcm vref            bias_gen
csensor vcm     vss     4.7p

* estimated wire loads of the lines at the top level
cw_vpb   ibias  vss  30f
cw_vpc   vpc    vss  20f
cw_bit   bit    vss  10f
cw_bitb  bit_b  vss  10f

* ------------------------------------------------------------------------------
* DAC, summing node and node A
* ------------------------------------------------------------------------------

xdac    vdd vss ibias vpc bit bit_b x a               iref_dac

* The summing node is held at vcm, the replica of X's level, through 1 kOhm,
* and vx reads the current that the DAC pushes into it.
ex      x_src   vss     vcm vss 1
vx      x_meter x_src   0
rx      x       x_meter 1k
cw_x    x       vss     25f

* A sits at the gate level of M2, here three strings of two M2 units as a
* diode on four vpb units, which also carry the gate capacitance of M2.
xai1    a       ibias   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xai2    a       ibias   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xai3    a       ibias   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xai4    a       ibias   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam1a   a       a       am1     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam1b   am1     a       vss     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2a   a       a       am2     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2b   am2     a       vss     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam3a   a       a       am3     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam3b   am3     a       vss     vss     sky130_fd_pr__nfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* clock and bit pattern through kit cells
* ------------------------------------------------------------------------------

* The flop samples on the falling edge of clock_src, at 8 us plus whole
* periods, and data_src is the inverse of the wanted bit, moved half a period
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

.control
set noaskquit
save i(vx) v(x) v(a)
tran 0.2n 87.6u 0 4n

* ---- steady currents -------------------------------------------------------
* clock k falls at t0 + k T
let period = 390.625n
let t0 = 8u + 0.5n
let failed = 0

* DAC into X at the end of the 16-clock run, clocks 97 to 100, and in the
* dump after 16 clocks there, clocks 113 to 116
let feed = 1
let dump = 1
let x_level = -1
let a_level = -1
let t_from = t0 + 97*period
let t_to = t0 + 101*period
meas tran feed avg i(vx) from=$&t_from to=$&t_to
meas tran x_level avg v(x) from=$&t_from to=$&t_to
meas tran a_level avg v(a) from=$&t_from to=$&t_to
let t_from = t0 + 113*period
let t_to = t0 + 117*period
meas tran dump avg i(vx) from=$&t_from to=$&t_to
if feed = 1 or dump = 1 or x_level < 0 or a_level < 0
  let failed = 1
end

* ---- same-sign charge by run length ----------------------------------------
* A run of n clocks leaves the idle state at clock k and returns at k + n.
* The charge into the summing node over a window from just before k to 15
* clocks after k + n is compared with the idle current over the window plus
* n whole periods of the step. The difference is the sum of the charges
* beyond the ideal step of one entering and one leaving transition, and the
* same-sign charge is half of it, positive for extra charge into X. A charge
* that changes sign with the direction of the transition cancels in the sum.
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
  meas tran before avg i(vx) from=$&t_base to=$&t_from
  meas tran after avg i(vx) from=$&t_to to=$&t_after
  meas tran charge integ i(vx) from=$&t_from to=$&t_to
  if before = 1 or after = 1 or charge = 1
    let failed = 1
  end
  let idle = (before + after)/2
  if step < 3
    let run_step = feed - idle
  else
    let run_step = dump - idle
  end
  let ideal = idle*(t_to - t_from) + run_step*n*period
  let same_sign[step] = 1e15*(charge - ideal)/2
  let step = step + 1
end

* ---- figures ---------------------------------------------------------------
* A failed measure keeps its old value, so no figure is printed after one.
if failed > 0
  echo "a measure of the DAC leaf failed"
  quit 1
end

let i_feed_ua = feed*1e6
let x_v = x_level
let a_v = a_level
let run1_from_dump = same_sign[0]
let run4_from_dump = same_sign[1]
let run16_from_dump = same_sign[2]
let run1_from_x = same_sign[3]
let run4_from_x = same_sign[4]
let run16_from_x = same_sign[5]
let same_sign_fc = vecmax(same_sign)
let same_sign_low_fc = vecmin(same_sign)
echo "i_feed_ua = $&i_feed_ua"
echo "x_v = $&x_v"
echo "a_v = $&a_v"
echo "same_sign_fc_run1_from_dump = $&run1_from_dump"
echo "same_sign_fc_run4_from_dump = $&run4_from_dump"
echo "same_sign_fc_run16_from_dump = $&run16_from_dump"
echo "same_sign_fc_run1_from_x = $&run1_from_x"
echo "same_sign_fc_run4_from_x = $&run4_from_x"
echo "same_sign_fc_run16_from_x = $&run16_from_x"
echo "same_sign_fc = $&same_sign_fc"
echo "same_sign_low_fc = $&same_sign_low_fc"
.endc

.end
