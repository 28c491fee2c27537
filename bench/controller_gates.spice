* ----------------------------------------------------------------------------
* controller_gates.spice   idle test controller beside the modulator
* ----------------------------------------------------------------------------

* Included through models.spice by the power bench, after the gate-level
* test_controller that python3 -m hensd.transient converts from the routed
* netlist. It draws from vdd, so the supply measure includes it.

* reset, released after the supply ramp and ahead of the first clock
.param reset_release = {ramp + 1u}
vreset  resetsrc 0       pwl(0 0 {reset_release} 0 {reset_release + edge} {vdd})
rreset  resetsrc ctl_rst_n 1k

* test low from the deck, window pins tied, 0 to 511
xctrl   vdd 0 clk ctl_rst_n test bit
+       0 0 0 0 0 0 0 0 0
+       vdd vdd vdd vdd vdd vdd vdd vdd vdd
+       ctl_sout ctl_pass                                 test_controller
csout   ctl_sout 0       10f
cpass   ctl_pass 0       10f
