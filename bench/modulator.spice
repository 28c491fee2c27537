hensd whole modulator at stepped DC inputs
* ----------------------------------------------------------------------------
* modulator.spice   whole hensd modulator, stepped DC inputs
* ----------------------------------------------------------------------------

* models.spice in the run folder includes the PDK corner, the leaf netlists and
* spice/hensd.spice, and in test mode the controller of controller_cosim.spice
* (controller = 1). hold.spice sets the hold phase below. python3 -m
* hensd.transient writes both and sets the .param lines below, one bench at a
* time (dc3, linearity, range, power, testmode, overload), so the deck can
* also be run by hand from such a folder. v(xdut.y2) joins the waves only
* when order is high from the start or flips.
.include models.spice
.include hold.spice

* At the default reltol and a 10 ns step the StrongARM can sit at its balance
* point for most of a half period, and the flop then takes a decision that no
* clock made. reltol = 1e-4 with a 5 ns step gave the same dc3 densities and
* hold-phase figures as 1e-5 with a 1 ns step. The KLU solver gives the same
* figures in less time.
.option num_threads=1 reltol=1e-4 klu

* ----------------------------------------------------------------------------
* run plan
* ----------------------------------------------------------------------------
.param vdd           = 1.8
.param test_level    = 0
.param controller    = 0
.param discard_first = 64
.param discard_later = 32
.param counted       = 256
.param levels        = 3
.param level1        = -0.1
.param level2        = 0
.param level3        = 0.1
.param level4        = 0
.param level5        = 0
.param level6        = 0
.param order          = 0
.param order_flip1    = 0
.param order_flip2    = 0
.param sine_amplitude = 0
.param sine_hz        = 1k
.param ripple_v       = 0
.param ripple_hz      = 1k
.param load_current   = 0
.param load_counted   = 256

.param period      = 390.625n
.param edge        = 2n
.param ramp        = 5u
.param clock_start = 8u

* Each input step ends a quarter period before the first clock of its level.
.param step_clocks = {discard_later + counted}
.param t2          = {clock_start + (discard_first + counted) * period - period / 4}
.param t3          = {t2 + step_clocks * period}
.param t4          = {t3 + step_clocks * period}
.param t5          = {t4 + step_clocks * period}
.param t6          = {t5 + step_clocks * period}
.param clocks      = {discard_first + levels * counted + (levels - 1) * discard_later + 2}
.param power_from  = {clock_start + discard_first * period}
.csparam stop      = {clock_start + (clocks + hold_clocks) * period}
.csparam power_from = {power_from}
.csparam power_to  = {power_from + counted * period}
.csparam supply    = {vdd}
.csparam controller = {controller}

* order starts at its level and toggles at the rising clk edge of each
* nonzero flip; a flip of 0 is put past any run.
.param flip1_time  = {order_flip1 > 0 ? clock_start + order_flip1 * period : 1}
.param flip2_time  = {order_flip2 > 0 ? clock_start + order_flip2 * period : 2}
.param order_start = {order > 0 ? vdd : 0}
.param order_other = {order > 0 ? 0 : vdd}
.csparam order2_waves = {order > 0 || order_flip1 > 0 ? 1 : 0}

* ----------------------------------------------------------------------------
* supply, bias, clock, test
* ----------------------------------------------------------------------------
vsupply vdd_dc  0       pwl(0 0 {ramp} {vdd})
* a tone on the supply from the first counted clock, for the ripple runs
vripple vdd     vdd_dc  sin(0 {ripple_v} {ripple_hz} {power_from})
ibias   ibias   0       pwl(0 0 {ramp} 0.5u)

vclock  clksrc  0       pulse(0 {vdd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
rclock  clksrc  clk     500
btest   testsrc 0       v = {test_level} + v(gate) * (v(tv) - {test_level})
rtest   testsrc test    1k
vorder  ordersrc 0      pwl(0 0 {ramp} {order_start}
+                           {flip1_time} {order_start} {flip1_time + edge} {order_other}
+                           {flip2_time} {order_other} {flip2_time + edge} {order_start})
rorder  ordersrc order  1k

* ----------------------------------------------------------------------------
* sensor biased from vcm, vin = vcm + level
* ----------------------------------------------------------------------------
evcm    vbase   0       vcm 0 1
vlevel  lv      0       pwl(0 {level1}
+                           {t2} {level1} {t2 + 20n} {level2}
+                           {t3} {level2} {t3 + 20n} {level3}
+                           {t4} {level3} {t4 + 20n} {level4}
+                           {t5} {level4} {t5 + 20n} {level5}
+                           {t6} {level5} {t6 + 20n} {level6})
* a sine from the first counted clock, for the spectrum runs
vsine   lvs     lv      sin(0 {sine_amplitude} {sine_hz} {power_from})
bsensor vsrc    vbase   v = v(lvs) + v(gate) * (v(sv) - v(lvs))
vinprobe vsrc   vsrc_r  0
rsource vsrc_r  vin     2k
csource vin     0       2p

* ----------------------------------------------------------------------------
* hold phase, after the counted windows
* ----------------------------------------------------------------------------
* gate rises after the last counted clock, when hold.spice has a hold phase.
* y is then held through 1 kOhm at vref plus the offset of vyset, vin follows
* vscan and test follows vtap, so that the integrator current, the charge per
* DAC transition, the comparator's trip points and the tap are read on this
* same netlist. With gate low the fixture carries no current.
eyref   yref    0       xdut.vref 0 1
vyprobe xdut.y  yheld   0
bhold   yheld   0       i = v(gate) * (v(yheld) - v(yset)) / 1k

* ----------------------------------------------------------------------------
* modulator
* ----------------------------------------------------------------------------
xdut    vdd 0 vin vcm ibias clk test order bit            hensd
* sensor decoupling, the least capacitance that vcm is stable with
csensor vcm     0       4.7p

* vcm load, off unless load_current is set. Each level's counted clocks
* hold three windows of load_counted clocks, unloaded, sourcing and sinking,
* with discard_later clocks after each load step.
.param load_first  = {clock_start + discard_first * period - period / 4}
.param load_level  = {step_clocks * period}
.param load_on     = {load_counted * period}
.param load_swap   = {(2 * load_counted + discard_later) * period}
.param load_off    = {(3 * load_counted + 2 * discard_later) * period}
.param load_edge   = 1u
.param load_end    = {load_first + levels * load_level}
bloadset loadset 0      v = (time > {load_first} && time < {load_end}) ?
+ (max(0, min(1, (time - {load_first} - {load_level} * floor((time - {load_first}) / {load_level}) - {load_on}) / {load_edge}))
+ - 2 * max(0, min(1, (time - {load_first} - {load_level} * floor((time - {load_first}) / {load_level}) - {load_swap}) / {load_edge}))
+ + max(0, min(1, (time - {load_first} - {load_level} * floor((time - {load_first}) / {load_level}) - {load_off}) / {load_edge}))) : 0
bload   vcm     0       i = {load_current} * v(loadset)
cload   bit     0       10f

.control
set noaskquit

* ngspice cuts trtol to 1 in a deck with any code model, which doubled the
* time points of the test-mode runs, so it is held at the default of 7.
set xtrtol = 7
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(vcm) v(ibias) i(vsupply) v(xdut.a) v(xdut.y) v(xdut.xdac.source)
+    v(xdut.vgg) v(xdut.vref) @m.xdut.xbias.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+    i(vyprobe) i(vinprobe)
set waves = ( v(clk) v(bit) v(vcm) v(xdut.y) v(xdut.vref) )
if order2_waves
  save v(xdut.y2)
  set waves = ( $waves v(xdut.y2) )
end
if controller
  save v(sout) v(pass)
  set waves = ( $waves v(sout) v(pass) )
end
* A longer step moves the bitstream. At 8 ns the timing bench kept its bits
* and dc3_order2 lost two ones at vcm + 0.1 V, and at 7 ns or 10 ns the timing
* bench decided its clock 14 the other way.
tran 2n $&stop 0 5n

* simulator statistics, for the time a clock
rusage trantime tranpoints accept rejected traniter

* supply power over the first counted window
meas tran supply_current avg i(vsupply) from=$&power_from to=$&power_to
let supply_uw = -1e6 * supply * supply_current
echo "supply_uw = $&supply_uw"
meas tran ibias_v avg v(ibias) from=$&power_from to=$&power_to
echo "ibias_v = $&ibias_v"

* bias family headroom
* Every PMOS of the bias family shares the ibias diode's Vdsat, so the margin
* is the supply less the highest node that such a device drives, less that Vdsat.
meas tran unit_vdsat avg @m.xdut.xbias.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&power_from to=$&power_to
meas tran a_high    max v(xdut.a)           from=$&power_from to=$&power_to
meas tran y_high    max v(xdut.y)           from=$&power_from to=$&power_to
meas tran dac_high  max v(xdut.xdac.source) from=$&power_from to=$&power_to
meas tran vgg_high  max v(xdut.vgg)         from=$&power_from to=$&power_to
meas tran vref_high max v(xdut.vref)        from=$&power_from to=$&power_to
compose highest values $&a_high $&y_high $&dac_high $&vgg_high $&vref_high
let bias_margin_v = supply - vecmax(highest) - abs(unit_vdsat)
echo "bias_margin_v = $&bias_margin_v"

* hold-phase currents on the simulator's own steps, to 13 digits
if $&hold_clocks > 0
  set numdgt = 12
  wrdata hold.txt i(vyprobe) i(vinprobe)
  unset numdgt
end

* A uniform 2 ns grid keeps the written time strictly increasing.
linearize $waves
wrdata bits.txt $waves
.endc

.end
