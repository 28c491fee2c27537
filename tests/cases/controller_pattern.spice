test controller through d_cosim with a known bit pattern
* ----------------------------------------------------------------------------
* controller_pattern.spice   controller deck fed by ideal sources
* ----------------------------------------------------------------------------

* bit is high on every clock k with k mod 3 = 1, changing at the falling edge
* as the modulator's does, so the 256 clocks from clock 67 hold 86 ones and
* the windows one clock earlier or later hold 85.
.include controller_cosim.spice
.option num_threads=1

.param vdd         = 1.8
.param period      = 390.625n
.param edge        = 2n
.param ramp        = 5u
.param clock_start = 8u
.param clocks      = 340
.csparam stop     = {clock_start + clocks * period}

vclock  clk     0       pulse(0 {vdd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
vtest   test    0       {vdd}
vbit    bit     0       pulse(0 {vdd} {clock_start + period / 2} {edge} {edge} {period - edge} {3 * period})

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 5n
linearize v(clk) v(bit) v(sout) v(pass)
wrdata pattern.txt v(clk) v(bit) v(sout) v(pass)
.endc

.end
