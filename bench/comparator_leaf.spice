comparator leaf decisions testbench
* ----------------------------------------------------------------------------
* comparator_leaf.spice   decisions of the comparator alone about vref
* ----------------------------------------------------------------------------

* The default reltol leaves about 1 mV of tolerance on a node near 1 V, so it
* is tightened to 1e-5 for the 1 mV decisions.
.option num_threads=1 reltol=1e-5
.param  period = 390.625n
.param  start  = 4u
.param  hold   = 16
.param  vr     = 0.9
.param  edge   = 5n

* ----------------------------------------------------------------------------
* supply and clock
* ----------------------------------------------------------------------------

vsupply    vdd     0        pwl(0 0 2u {vdd})
vclock     clk_src 0        pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclock     clk_src clk      500

* clock path as in spice/hensd.spice
xckdly1    clk     0 0 vdd vdd clk_e              sky130_fd_sc_hd__dlygate4sd3_1
xckdly2    clk_e   0 0 vdd vdd clk_c              sky130_fd_sc_hd__dlygate4sd3_1
xckgate    clk     clk_c 0 0 vdd vdd clk_r        sky130_fd_sc_hd__and2b_1
cw_clkc    clk_c   0  10f
cw_clke    clk_e   0  5f
cw_clkr    clk_r   0  10f

* ----------------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------------

* inp is the vref line of bias_gen: 1.6 MOhm of res_high_po from the diode
* end, decoupled by one MIM unit
vref       vref_src 0 {vr}
xrref1     vref_src vref1  0  sky130_fd_pr__res_high_po W=0.35 L=530
xrref2     vref1    vref2  0  sky130_fd_pr__res_high_po W=0.35 L=530
xrref3     vref2    inp    0  sky130_fd_pr__res_high_po W=0.35 L=530
xcref      inp      0         sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1
cw_inp     inp      0  20f

* inn is an integrator node like y: two MIM units of 22.5 um fed through one
* segment of the same resistor (about 0.5 MOhm, 1 us)
* Levels of inp - inn, each held for 16 cycles and stepped at a falling clock
* edge: +1, -1, +1, +10, -1, -10, +1, -1 mV.
vy         y_src 0 pwl
+   0                                  {vr - 1m}
+   {start + 1*hold*period - period/2}          {vr - 1m}
+   {start + 1*hold*period - period/2 + edge}   {vr + 1m}
+   {start + 2*hold*period - period/2}          {vr + 1m}
+   {start + 2*hold*period - period/2 + edge}   {vr - 1m}
+   {start + 3*hold*period - period/2}          {vr - 1m}
+   {start + 3*hold*period - period/2 + edge}   {vr - 10m}
+   {start + 4*hold*period - period/2}          {vr - 10m}
+   {start + 4*hold*period - period/2 + edge}   {vr + 1m}
+   {start + 5*hold*period - period/2}          {vr + 1m}
+   {start + 5*hold*period - period/2 + edge}   {vr + 10m}
+   {start + 6*hold*period - period/2}          {vr + 10m}
+   {start + 6*hold*period - period/2 + edge}   {vr - 1m}
+   {start + 7*hold*period - period/2}          {vr - 1m}
+   {start + 7*hold*period - period/2 + edge}   {vr + 1m}
xry        y_src    inn    0  sky130_fd_pr__res_high_po W=0.35 L=530
xcy1       inn      0         sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1
xcy2       inn      0         sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------

xdut       vdd 0 clk_c inp inn q qb                 comparator

* q goes through the order mux to the retiming flop as in hensd; qb drives
* the D input of a second flop, so both outputs carry a kit gate load.
xselect    q 0 0 0 0 vdd vdd decision               sky130_fd_sc_hd__mux2_1
xretime    clk_r decision 0 0 vdd vdd bit_q bit_qb  sky130_fd_sc_hd__dfxbp_1
xloadqb    clk_r qb 0 0 vdd vdd qb_q qb_qb          sky130_fd_sc_hd__dfxbp_1

.control
save v(vdd) v(clk_c) v(inp) v(inn) v(q) v(bit_q) v(xdut.set_n) v(xdut.reset_n)
tran 2n 54.3u

* ----------------------------------------------------------------------------
* schedule
* ----------------------------------------------------------------------------

* Only the last two cycles of each level are judged, after more than six
* time constants of the inn network.
let period = 390.625e-9
let start  = 4e-6
let hold   = 16
compose levels values 1 (-1) 1 10 (-1) (-10) 1 (-1)

let half    = v(vdd)[length(v(vdd)) - 1] / 2
let decided = (v(xdut.set_n) + v(xdut.reset_n) - abs(v(xdut.set_n) - v(xdut.reset_n))) / 2
let input   = v(inp) - v(inn)

* A failed meas keeps its old value, so every measure starts at unset and is
* counted as missed if it is still there afterwards.
let unset     = 1e9
let missed    = 0
let errors    = 0
let judged    = 0
let resolve   = 0
let margin    = unset

* ----------------------------------------------------------------------------
* decisions
* ----------------------------------------------------------------------------

let level = 0
while level < length(levels)
  let expect = levels[level] gt 0
  let cycle  = level * hold + hold - 2
  while cycle < (level + 1) * hold
    let tfrom   = start + cycle * period - 10e-9
    let tclk    = unset
    let tdecide = unset
    meas tran tclk    when v(clk_c)=$&half rise=1 from=$&tfrom
    meas tran tdecide when decided=$&half fall=1 from=$&tfrom
    let missed = missed + (tclk ge unset) + (tdecide ge unset)

    * input at the pins just before the edge, and the outputs before use
    let tbefore = tclk - 1e-9
    let tlatch  = tclk + period / 2 - 5e-9
    let tflop   = tclk + period - 5e-9
    let seen    = unset
    let qbefore = unset
    let qlatch  = unset
    let qflop   = unset
    meas tran seen    find input    at=$&tbefore
    meas tran qbefore find v(q)     at=$&tbefore
    meas tran qlatch  find v(q)     at=$&tlatch
    meas tran qflop   find v(bit_q) at=$&tflop
    let missed = missed + (seen ge unset) + (qbefore ge unset) + (qlatch ge unset) + (qflop ge unset)

    let latch_wrong = (qlatch gt half) ne expect
    let flop_wrong  = (qflop gt half) ne expect
    let errors = errors + ((latch_wrong + flop_wrong) gt 0)
    let judged = judged + 1
    let signed = seen * (2 * expect - 1)
    if signed < margin
      let margin = signed
    end

    let settle = tdecide - tclk
    if (qbefore > half) ne (qlatch > half)
      let tq = unset
      meas tran tq when v(q)=$&half cross=1 from=$&tclk
      let missed = missed + (tq ge unset)
      let settle = tq - tclk
    end
    if settle > resolve
      let resolve = settle
    end
    let cycle = cycle + 1
  end
  let level = level + 1
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------

if missed > 0
  echo "comparator_leaf: $&missed measures failed"
  quit 1
end
if judged < 2 * length(levels)
  echo "comparator_leaf: only $&judged decisions judged"
  quit 1
end

let margin_mv  = margin * 1e3
let resolve_ns = resolve * 1e9
echo "decision_errors = $&errors"
echo "decisions       = $&judged"
echo "input_min_mv    = $&margin_mv"
echo "resolve_ns      = $&resolve_ns"
.endc

.end
