hensd return level testbench
* ----------------------------------------------------------------------------
* return_level.spice   DAC return level against transition density
* ----------------------------------------------------------------------------

.option num_threads=1
.param  period = 390.625n

* ----------------------------------------------------------------------------
* supply, bias and summing node
* ----------------------------------------------------------------------------
vsupply vdd     0       pwl(0 0 5u {vdd})
vss     vss     0       0
ibias   ibias   vss     pwl(0 0 5u 0.5u)

xbias   vdd vss ibias vpc vgg vnb vcm vref            bias_gen
csensor vcm     vss     4.7p
xinput  vdd vss vin test x                            input_stage
xfvf    vdd vss x a a vgg ibias y                     fvf_integrator
xdac    vdd vss ibias vpc bit bit_b x a               iref_dac

* sensor at vcm, tap off
evcm    vin_src vss     vcm vss 1
rsource vin_src vin     2k
csource vin     vss     2p
vtest   test_src vss    0
rtest   test_src test   1k

* y held at vref
ey      y_src   vss     vref vss 1
ry      y_src   y       1k

* estimated wire loads
cw_x     x      vss  25f
cw_vgg   vgg    vss  15f
cw_vref  vref   vss  20f
cw_vpb   ibias  vss  30f
cw_vpc   vpc    vss  20f
cw_bitq  bit    vss  10f
cw_bitqb bit_b  vss  10f

* ----------------------------------------------------------------------------
* clock and bit pattern through kit cells
* ----------------------------------------------------------------------------

* The flop samples on the falling edge of clock_src, at 8 us plus whole
* periods, and data_src is the inverse of the wanted bit. After 48 clocks
* with the plate low, 48 clocks alternate, then 48 clocks of runs of four,
* then the bit stays low and the plate high.
vclock  clock_src vss   pulse({vdd} 0 8u 1n 1n {period/2 - 1n} {period})
rclock  clock_src clock_in 500
vdata   data_src vss    pwl(0 0  26554.688n 0  26555.688n {vdd}
+ 26945.312n {vdd}  26946.312n 0  27335.938n 0  27336.938n {vdd}
+ 27726.562n {vdd}  27727.562n 0  28117.188n 0  28118.188n {vdd}
+ 28507.812n {vdd}  28508.812n 0  28898.438n 0  28899.438n {vdd}
+ 29289.062n {vdd}  29290.062n 0  29679.688n 0  29680.688n {vdd}
+ 30070.312n {vdd}  30071.312n 0  30460.938n 0  30461.938n {vdd}
+ 30851.562n {vdd}  30852.562n 0  31242.188n 0  31243.188n {vdd}
+ 31632.812n {vdd}  31633.812n 0  32023.438n 0  32024.438n {vdd}
+ 32414.062n {vdd}  32415.062n 0  32804.688n 0  32805.688n {vdd}
+ 33195.312n {vdd}  33196.312n 0  33585.938n 0  33586.938n {vdd}
+ 33976.562n {vdd}  33977.562n 0  34367.188n 0  34368.188n {vdd}
+ 34757.812n {vdd}  34758.812n 0  35148.438n 0  35149.438n {vdd}
+ 35539.062n {vdd}  35540.062n 0  35929.688n 0  35930.688n {vdd}
+ 36320.312n {vdd}  36321.312n 0  36710.938n 0  36711.938n {vdd}
+ 37101.562n {vdd}  37102.562n 0  37492.188n 0  37493.188n {vdd}
+ 37882.812n {vdd}  37883.812n 0  38273.438n 0  38274.438n {vdd}
+ 38664.062n {vdd}  38665.062n 0  39054.688n 0  39055.688n {vdd}
+ 39445.312n {vdd}  39446.312n 0  39835.938n 0  39836.938n {vdd}
+ 40226.562n {vdd}  40227.562n 0  40617.188n 0  40618.188n {vdd}
+ 41007.812n {vdd}  41008.812n 0  41398.438n 0  41399.438n {vdd}
+ 41789.062n {vdd}  41790.062n 0  42179.688n 0  42180.688n {vdd}
+ 42570.312n {vdd}  42571.312n 0  42960.938n 0  42961.938n {vdd}
+ 43351.562n {vdd}  43352.562n 0  43742.188n 0  43743.188n {vdd}
+ 44132.812n {vdd}  44133.812n 0  44523.438n 0  44524.438n {vdd}
+ 44914.062n {vdd}  44915.062n 0  45304.688n 0  45305.688n {vdd}
+ 46867.188n {vdd}  46868.188n 0  48429.688n 0  48430.688n {vdd}
+ 49992.188n {vdd}  49993.188n 0  51554.688n 0  51555.688n {vdd}
+ 53117.188n {vdd}  53118.188n 0  54679.688n 0  54680.688n {vdd}
+ 56242.188n {vdd}  56243.188n 0  57804.688n 0  57805.688n {vdd}
+ 59367.188n {vdd}  59368.188n 0  60929.688n 0  60930.688n {vdd}
+ 62492.188n {vdd}  62493.188n 0  64054.688n 0  64055.688n {vdd})
rdata   data_src data_in 1k
xclock  clock_in vss vss vdd vdd clock sky130_fd_sc_hd__clkinv_1
xdata   data_in  vss vss vdd vdd data  sky130_fd_sc_hd__inv_1
xflop   clock data vss vss vdd vdd bit bit_b sky130_fd_sc_hd__dfxbp_1

.control
set noaskquit
save v(xdac.level)
tran 0.5n 77u 0 2n

* ----------------------------------------------------------------------------
* level just before the plate rises
* ----------------------------------------------------------------------------
* Clock k falls at t0 + k T, and the plate rises after the clocks listed. The
* last eight rising edges of the alternating section and the last four of
* the runs of four are read 2 ns before the edge, when the plate is already
* low.
let period = 390.625n
let t0 = 8u + 0.5n
compose edges values 80 82 84 86 88 90 92 94 112 120 128 136
let count = length(edges)
let before = vector(count)
let failed = 0
let step = 0
repeat $&count
  let t_at = t0 + edges[step]*period - 2n
  let level_at = -1
  meas tran level_at find v(xdac.level) at=$&t_at
  if level_at < 0
    let failed = 1
  end
  let before[step] = level_at
  let step = step + 1
end

* idle levels with the plate low (clock 47) and held high (clock 175)
let t_low = t0 + 47*period - 2n
let t_high = t0 + 175*period - 2n
let idle_low = -1
let idle_high = -1
meas tran idle_low find v(xdac.level) at=$&t_low
meas tran idle_high find v(xdac.level) at=$&t_high
if idle_low < 0 or idle_high < 0
  let failed = 1
end

* A failed measure keeps its old value, so no figure follows one.
if failed > 0
  echo "a measure of the return level failed"
  quit 1
end

let top = vecmax(before)
let bottom = vecmin(before)
if idle_low > top
  let top = idle_low
end
if idle_high > top
  let top = idle_high
end
if idle_low < bottom
  let bottom = idle_low
end
if idle_high < bottom
  let bottom = idle_high
end
let level_v = idle_low
let level_span_mv = 1e3*(top - bottom)
let alternate_mv = 1e3*(mean(before[0,7]) - idle_low)
let runs_of_four_mv = 1e3*(mean(before[8,11]) - idle_low)
echo "level_v = $&level_v"
echo "alternate_mv = $&alternate_mv"
echo "runs_of_four_mv = $&runs_of_four_mv"
echo "level_span_mv = $&level_span_mv"
.endc

.end
