* ----------------------------------------------------------------------------
* hensd.spice   first-order CT sigma-delta modulator, top level
* ----------------------------------------------------------------------------

.subckt hensd vdd vss vin vcm ibias clk test bit

* bias and front end
xbias   vdd vss ibias vpc vgg vcm vref                bias_gen
xinput  vdd vss vin test x                            input_stage
xfvf    vdd vss x a a vgg ibias y                     fvf_integrator
xdac    vdd vss ibias vpc bit_q bit_qb x              iref_dac

* decision on the rising clk edge, retimed on the falling edge
xcmp    vdd vss clk_c vref y q qb                     comparator
xckinv  clk   vss vss vdd vdd clk_b                   sky130_fd_sc_hd__clkinv_1
xckbuf  clk_b vss vss vdd vdd clk_d                   sky130_fd_sc_hd__clkinv_1

* The SR latch can pulse q for about a nanosecond as the StrongARM starts to
* decide. The comparator clock is delayed so that the flop's slave latch has
* closed on the rising clk edge before that pulse arrives.
xckdly  clk_d vss vss vdd vdd clk_c                   sky130_fd_sc_hd__dlygate4sd3_1
xretime clk_b q vss vss vdd vdd bit_q bit_qb          sky130_fd_sc_hd__dfxbp_1
xout    bit_q vss vss vdd vdd bit                     sky130_fd_sc_hd__buf_1

* estimated wire loads
* cw_x stands only for the input resistor, DAC and mux wiring at x, because the
* core's own wiring at x, a and y comes from its extracted layout.
cw_x     x      vss  25f
cw_vgg   vgg    vss  15f
cw_vref  vref   vss  20f
cw_vpb   ibias  vss  30f
cw_vpc   vpc    vss  20f
cw_clkb  clk_b  vss  10f
cw_clkc  clk_c  vss  10f
cw_clkd  clk_d  vss  5f
cw_bitq  bit_q  vss  10f
cw_bitqb bit_qb vss  10f

.ends hensd
