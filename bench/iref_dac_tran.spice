iref_dac transient testbench
* ------------------------------------------------------------------------------
* iref_dac_tran.spice   DAC current, leakage, dump level and glitch charge
* ------------------------------------------------------------------------------

.option num_threads=1

* gmin is lowered so that the leakage reads the devices, not the 1 pA of gmin
.option gmin=1e-15

* supply and bias
vdd   vdd 0 pwl(0 0 2u {vdd})
vss   vss 0 0
ibias vpb vss pwl(0 0 2u 0.5u)
xbias1 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpc   vpc vss pwl(0 0 2u {vdd-1.4})

* clock and bit pattern through kit cells
* The flop samples on the falling edge of clock_in, at 3 us plus whole periods.
* data_in is the inverse of the wanted bit and moves half a period early.
vclock clock_in vss pulse({vdd} 0 3u 1n 1n 194.3125n 390.625n)
vdata  data_in  vss pwl(0 0
+ 5929.688n 0      5930.688n {vdd}  9054.688n {vdd}  9055.688n 0
+ 9445.312n 0      9446.312n {vdd}  9835.938n {vdd}  9836.938n 0
+ 10226.562n 0     10227.562n {vdd} 11007.812n {vdd} 11008.812n 0
+ 11789.062n 0     11790.062n {vdd} 12960.938n {vdd} 12961.938n 0
+ 14132.812n 0     14133.812n {vdd} 14523.438n {vdd} 14524.438n 0
+ 14914.062n 0     14915.062n {vdd} 15304.688n {vdd} 15305.688n 0
+ 15695.312n 0     15696.312n {vdd} 16085.938n {vdd} 16086.938n 0)
xclock clock_in vss vss vdd vdd clock sky130_fd_sc_hd__clkinv_1
xdata  data_in  vss vss vdd vdd data  sky130_fd_sc_hd__inv_1
xflop  clock data vss vss vdd vdd bit bit_b sky130_fd_sc_hd__dfxbp_1

* switched DAC into a 5 kOhm summing node
xdac   vdd vss vpb vpc bit bit_b x iref_dac
rx     x xhold 5k
vxhold xhold vss 0.4

* static DACs, summing node stepped over its range
vxstep xstep vss pwl(0 0.25 8u 0.25 8.01u 0.4 13u 0.4 13.01u 0.55)
xon    vdd vss vpb vpc bit_on bit_b_on x_on iref_dac
ron1   bit_on   vss 10k
ron2   bit_b_on vdd 10k
vxon   x_on xstep 0
xoff   vdd vss vpb vpc bit_off bit_b_off x_off iref_dac
roff1  bit_off   vdd 10k
roff2  bit_b_off vss 10k
vxoff  x_off xstep 0

.control
tran 0.2n 18u 0 1n

* static current and leakage at x = 0.25, 0.40, 0.55 V
meas tran on_low   avg i(vxon)  from=7u  to=8u
meas tran on_mid   avg i(vxon)  from=12u to=13u
meas tran on_high  avg i(vxon)  from=17u to=18u
meas tran off_low  avg i(vxoff) from=7u  to=8u
meas tran off_mid  avg i(vxoff) from=12u to=13u
meas tran off_high avg i(vxoff) from=17u to=18u
meas tran dump     avg v(xoff.dump) from=12u to=13u
meas tran supply   find v(vdd) at=18u

let i_on_ua = on_mid*1e6
let spread = abs(on_low - on_mid)
if abs(on_high - on_mid) > spread
  let spread = abs(on_high - on_mid)
end
let i_on_span_pct = 100*spread/on_mid
let i_leak_na = off_low*1e9
if off_mid*1e9 > i_leak_na
  let i_leak_na = off_mid*1e9
end
if off_high*1e9 > i_leak_na
  let i_leak_na = off_high*1e9
end

* reference currents of the switched DAC in steady state
let period = 390.625n
let t_start = 3u
let t_a = t_start + 5.5*period
let t_b = t_start + 7.5*period
let t_c = t_start + 13.5*period
let t_d = t_start + 15.5*period
meas tran ref_one  avg i(vxhold) from=$&t_a to=$&t_b
meas tran ref_zero avg i(vxhold) from=$&t_c to=$&t_d

* glitch charge of each of the 14 transitions
* Every transition swaps the two states, so the ideal charge over one period
* centred on the edge is half a period of each reference current. The signed
* means are split by the edge of bit, positive for extra charge into x.
let half = supply/2
let ideal = (ref_one + ref_zero)*period/2
let t_edge = t_b
let glitch_max = 0
let rise_sum = 0
let fall_sum = 0
let rises = 0
let count = 0
repeat 14
  meas tran edge when v(bit)=$&half cross=1 td=$&t_edge
  let t_before = edge - period/4
  let t_from = edge - period/2
  let t_to = edge + period/2
  meas tran level find v(bit) at=$&t_before
  meas tran charge integ i(vxhold) from=$&t_from to=$&t_to
  let glitch = (charge - ideal)*1e15
  if abs(glitch) > glitch_max
    let glitch_max = abs(glitch)
  end
  if level < half
    let rise_sum = rise_sum + glitch
    let rises = rises + 1
  else
    let fall_sum = fall_sum + glitch
  end
  let count = count + 1
  let t_edge = edge + period/2
end
let glitch_rise_fc = rise_sum/rises
let glitch_fall_fc = fall_sum/(count - rises)

* figures
let dump_v = dump
echo "i_on_ua = $&i_on_ua"
echo "i_on_span_pct = $&i_on_span_pct"
echo "i_leak_na = $&i_leak_na"
echo "glitch_fc = $&glitch_max"
echo "glitch_rise_fc = $&glitch_rise_fc"
echo "glitch_fall_fc = $&glitch_fall_fc"
echo "dump_v = $&dump_v"
echo "transitions = $&count"
.endc

.end
