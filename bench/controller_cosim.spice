* ----------------------------------------------------------------------------
* controller_cosim.spice   test controller in Icarus through d_cosim
* ----------------------------------------------------------------------------

* Included by the modulator deck in test mode, which gives vdd, edge, ramp and
* clock_start and drives clk, test and bit. test_controller.vvp is compiled
* from rtl/test_controller.sv into the run folder.

.param window_low  = 150
.param window_high = 240

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------

* rst_n starts high and falls 100 ns into the supply ramp. The Icarus shim sets
* every input to 0 before the module's processes run and passes on changes
* only, so a reset held low from time zero would never reach the flops.
.param reset_fall = 100n
.param reset_rise = {(ramp + clock_start) / 2}

vreset  resetsrc 0      pwl(0 {vdd} {reset_fall} {vdd} {reset_fall + edge} 0
+                           {reset_rise} 0 {reset_rise + edge} {vdd})
rreset  resetsrc rst_n  1k

* ----------------------------------------------------------------------------
* window pins, MSB first
* ----------------------------------------------------------------------------

.subckt window_word b8 b7 b6 b5 b4 b3 b2 b1 b0 value = 0 level = 1.8
v8      b8      0       {level * (floor(value / 256) - 2 * floor(value / 512))}
v7      b7      0       {level * (floor(value / 128) - 2 * floor(value / 256))}
v6      b6      0       {level * (floor(value / 64)  - 2 * floor(value / 128))}
v5      b5      0       {level * (floor(value / 32)  - 2 * floor(value / 64))}
v4      b4      0       {level * (floor(value / 16)  - 2 * floor(value / 32))}
v3      b3      0       {level * (floor(value / 8)   - 2 * floor(value / 16))}
v2      b2      0       {level * (floor(value / 4)   - 2 * floor(value / 8))}
v1      b1      0       {level * (floor(value / 2)   - 2 * floor(value / 4))}
v0      b0      0       {level * (floor(value)       - 2 * floor(value / 2))}
.ends window_word

xlow    low8 low7 low6 low5 low4 low3 low2 low1 low0         window_word value = {window_low}  level = {vdd}
xhigh   high8 high7 high6 high5 high4 high3 high2 high1 high0 window_word value = {window_high} level = {vdd}

* ----------------------------------------------------------------------------
* bridges and controller
* ----------------------------------------------------------------------------

* The bridges' own delays are cut to 1 ps from their 1 ns default, so the
* controller sees each edge where the analog node crosses half the supply.
abits   [clk rst_n test bit] [clk_d rst_n_d test_d bit_d] logic_in
awords  [low8 low7 low6 low5 low4 low3 low2 low1 low0 high8 high7 high6 high5 high4 high3 high2 high1 high0]
+       [low8_d low7_d low6_d low5_d low4_d low3_d low2_d low1_d low0_d
+        high8_d high7_d high6_d high5_d high4_d high3_d high2_d high1_d high0_d] logic_in
.model logic_in adc_bridge in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p

* Inputs and outputs follow the module's port order, each bus MSB first. The
* outputs change 300 ps after the clock, standing for a flop's clock to output.
actl    [clk_d rst_n_d test_d bit_d
+        low8_d low7_d low6_d low5_d low4_d low3_d low2_d low1_d low0_d
+        high8_d high7_d high6_d high5_d high4_d high3_d high2_d high1_d high0_d]
+       [sout_d pass_d] test_controller
.model test_controller d_cosim simulation = "ivlng" sim_args = ["test_controller.vvp"] delay = 300p

aout    [sout_d pass_d] [sout pass] logic_out
.model logic_out dac_bridge out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p

csout   sout    0       10f
cpass   pass    0       10f
