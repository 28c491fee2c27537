hensd test controller idle, supply current
* ----------------------------------------------------------------------------
* controller_idle.spice   idle test controller from its routed netlist
* ----------------------------------------------------------------------------

* models.spice in the run folder includes the PDK corner, the kit cells and
* test_controller.spice, the flow's CDL netlist of the routed controller,
* which python3 -m hensd.transient power checks against the port order
* below and the kit cells. The controller runs here beside, not inside, the
* modulator deck, because its 2,660 kit transistors stretch a 130-clock
* whole-modulator run from 1 minute to 50. The power bench adds the two
* supply currents, both at the corner's vdd.
.include models.spice
.option num_threads=1 reltol=1e-4 klu

.param period      = 390.625n
.param edge        = 2n
.param ramp        = 2u
.param clock_start = 4u
.param settle      = 8
.param counted     = 16
.csparam power_from = {clock_start + settle * period}
.csparam power_to   = {clock_start + (settle + counted) * period}
.csparam stop       = {clock_start + (settle + counted) * period + 20n}
.csparam supply     = {vdd}

* ----------------------------------------------------------------------------
* supply, clock, reset and inputs
* ----------------------------------------------------------------------------
vsupply vdd     0       pwl(0 0 {ramp} {vdd})

* the modulator clock and bit as the modulator deck drives them; bit moves
* at the falling edge with a density of one half and runs of two
vclock  clksrc  0       pulse(0 {vdd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
rclock  clksrc  clk     500
vbit    bitsrc  0       pulse(0 {vdd} {clock_start + period / 2} {edge} {edge} {2 * period - edge} {4 * period})
rbit    bitsrc  bit     1k

* reset released after the ramp, test low
vreset  resetsrc 0      pwl(0 0 {ramp + 1u} 0 {ramp + 1u + edge} {vdd})
rreset  resetsrc rst_n  1k
rtest   test    0       1k

* ports in the flow's order: bit_in clk pass rst_n sout test, win_hi[0:8],
* win_lo[0:8], VSS VDD; the window is tied to 0 to 511
xctrl   bit clk pass rst_n sout test
+       vdd vdd vdd vdd vdd vdd vdd vdd vdd
+       0 0 0 0 0 0 0 0 0
+       0 vdd                                             test_controller
cbit    bit     0       10f
csout   sout    0       10f
cpass   pass    0       10f

.control
set noaskquit
save i(vsupply) v(sout) v(pass)
tran 1n $&stop 0 2n
meas tran supply_current avg i(vsupply) from=$&power_from to=$&power_to
meas tran sout_high max v(sout) from=$&power_from to=$&power_to
meas tran pass_high max v(pass) from=$&power_from to=$&power_to
let controller_uw = -1e6 * supply * supply_current
echo "controller_uw = $&controller_uw"
echo "idle_sout_v = $&sout_high"
echo "idle_pass_v = $&pass_high"
.endc

.end
