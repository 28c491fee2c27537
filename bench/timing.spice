hensd clock timing testbench
* ----------------------------------------------------------------------------
* timing.spice   retiming of the comparator decision, whole modulator
* ----------------------------------------------------------------------------

.include $ROOT/spice/hensd.spice

* At the default reltol and a 5 ns step, ngspice held the StrongARM at its
* balance point for a whole half period and moved bit_q ahead of its clock,
* so the tolerance is tightened to 1e-5. A 2 ns step limit gave the same bit
* edges within 1 ps as 1 ns at every corner.
.option num_threads=1 reltol=1e-5

.param vdd    = 1.8
.param period = 390.625n
.param tramp  = 5u
.param tclk   = 8u

* ----------------------------------------------------------------------------
* supply ramp, bias drawn out of the pin
* ----------------------------------------------------------------------------

vsupply vdd     0       pwl(0 0 {tramp} {vdd})
ibias   ibias   0       pwl(0 0 {tramp} 0.5u)

* ----------------------------------------------------------------------------
* clock and test through real source impedances
* ----------------------------------------------------------------------------

vclock  clksrc  0       pulse(0 {vdd} {tclk} 2n 2n {period / 2 - 2n} {period})
rclock  clksrc  clk     500
vtest   testsrc 0       0
rtest   testsrc test    1k
vorder  order   0       0

* ----------------------------------------------------------------------------
* sensor at vin = vcm + 20 mV, so that bit_q toggles often
* ----------------------------------------------------------------------------

evcm    vbase   0       vcm 0 1
vdelta  vsrc    vbase   0.02
rsource vsrc    vin     2k
csource vin     0       2p

xdut    vdd 0 vin vcm ibias clk test order bit            hensd
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p
cload   bit     0       10f

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------

.control
save v(vdd) v(clk) v(xdut.bit_q) v(xdut.q) v(xdut.qb) v(xdut.clk_r)

* 100 clocks, and two more for the last capture
tran 0.5n 47.84375u 0 2n

let period = 390.625e-9
let tclk   = 8e-6
let clocks = 100
let first  = 2
let window = 20e-9
let half   = v(vdd)[length(v(vdd)) - 1] / 2
let move   = 0.2 * half
let n      = length(time)
let never  = 1

* falling clk edges, from the first one; the source holds the period exactly
meas tran tfall0 when v(clk)=$&half fall=1 from=$&tclk

* bit_q edges, judged from the third clock on
* A retimed edge comes within the window after a falling clk edge. An edge
* that the flop took from the decision pulse comes near a rising clk edge.
let tjudge      = tclk + first * period
let high        = v(xdut.bit_q) gt half
let change      = high[1, n - 1] - high[0, n - 2]
let tpoint      = time[1, n - 1]
let phase       = tpoint - tfall0 - period * floor((tpoint - tfall0) / period)
let judged      = (change ne 0) * (tpoint gt tjudge)
let early       = judged * (phase gt window)
let bit_edges   = mean(judged) * length(judged)
let early_edges = mean(early) * length(early)
let latest_ns   = vecmax(judged * (phase le window) * phase) * 1e9

* per clock
* gap: from clk_r falling, which shuts the slave latch, to the first move of
* q or qb by 10 % of vdd. settle: from the last such move to the capture on
* the next rising edge of clk_r.
let gap    = never
let settle = never
let pulse  = never
let cycle  = first
while cycle < clocks
  let tfall = tfall0 + (cycle - 1) * period
  let tnext = tfall + period
  meas tran topen  when v(xdut.clk_r)=$&half rise=1 from=$&tfall
  meas tran tclose when v(xdut.clk_r)=$&half fall=1 from=$&tfall
  meas tran tcap   when v(xdut.clk_r)=$&half rise=1 from=$&tnext
  meas tran q0     find v(xdut.q)  at=$&tfall
  meas tran qb0    find v(xdut.qb) at=$&tfall
  meas tran q1     find v(xdut.q)  at=$&tcap
  meas tran qb1    find v(xdut.qb) at=$&tcap
  let inside = (time gt tfall) * (time lt tcap)
  let moved  = inside * (((abs(v(xdut.q) - q0) gt move) + (abs(v(xdut.qb) - qb0) gt move)) gt 0)
  let away   = inside * (((abs(v(xdut.q) - q1) gt move) + (abs(v(xdut.qb) - qb1) gt move)) gt 0)
  let tmove  = vecmin(time + (1 - moved) * never)
  let tlast  = vecmax(time * away)
  if tmove - tclose < gap
    let gap = tmove - tclose
  end
  if tlast > 0
    if tcap - tlast < settle
      let settle = tcap - tlast
    end
  end
  if tclose - topen < pulse
    let pulse = tclose - topen
  end
  let cycle = cycle + 1
end

let gap_ns    = gap * 1e9
let settle_ns = settle * 1e9
let pulse_ns  = pulse * 1e9
echo "bit_edges   = $&bit_edges"
echo "early_edges = $&early_edges"
echo "latest_ns   = $&latest_ns"
echo "gap_ns      = $&gap_ns"
echo "settle_ns   = $&settle_ns"
echo "pulse_ns    = $&pulse_ns"
.endc

.end
