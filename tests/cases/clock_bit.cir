* clock_bit: 2.56 MHz clock and a bit that changes 2 ns after a falling edge
* The bit reads 0 1 1 0 at the four rising edges and 0 1 1 at the three falling
* edges. Six digits keep the file small and still resolve the 10 ps steps.

vclk clk 0 pulse(0 1.8 0 1n 1n 194.3125n 390.625n)
vbit bit 0 pwl(0 0 197.8125n 0 198.8125n 1.8 979.0625n 1.8 980.0625n 0)
rclk clk 0 10k
rbit bit 0 10k

.control
set wr_singlescale
set wr_vecnames
set numdgt=6
tran 40n 1269.53125n 0 40n
wrdata clock_bit.txt v(clk) v(bit)
quit
.endc
.end
