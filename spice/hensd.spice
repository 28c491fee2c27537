* ----------------------------------------------------------------------------
* hensd.spice   CT sigma-delta modulator, top level
* ----------------------------------------------------------------------------

.subckt hensd vdd vss vin vcm ibias clk test order bit

* bias and front end
xbias   vdd vss ibias vpc vgg vnb vcm vref            bias_gen
xinput  vdd vss vin test x                            input_stage
xfvf    vdd vss x a a vgg ibias y                     fvf_integrator
xdac    vdd vss ibias vpc bit_q bit_qb x a            iref_dac

* second stage, powered only while order is high
xorder  order   vss vss vdd vdd order_b               sky130_fd_sc_hd__inv_1
xbias2  vdd vss vnb order order_b vpb2 vgg2 vnb2      stage2_bias
xtrans  vdd vss vnb2 y vref x2                        transfer
xfvf2   vdd vss x2 a2 a2 vgg2 vpb2 y2                 fvf_integrator
xdac2   vdd vss vpb2 vnb2 order bit_q bit_qb y2       dac2
xhold   vdd vss order order_b y2 vref a2 x2           order_switches

* decision on the rising clk edge, retimed on the falling edge
xcmp    vdd vss clk_c vref y q qb                     comparator

* A second comparator decides on y2, because a switch at the input of the
* first moved its trip point by about 40 mV through the kickback. It is
* clocked only while order is high, and a kit mux picks the decision.
xckgate2 clk_c  order vss vss vdd vdd clk_c2          sky130_fd_sc_hd__and2_1
xcmp2   vdd vss clk_c2 vref y2 q2 qb2                 comparator
xselect q       q2 order vss vss vdd vdd decision     sky130_fd_sc_hd__mux2_1

* The SR latch can pulse q for about a nanosecond as the StrongARM starts to
* decide, so the flop's slave latch must be shut well before then. The flop
* is clocked by a short pulse on clk_r at the falling clk edge, which shuts
* the slave latch half a period ahead of the next decision.

* comparator clock, and through its fall the end of the clk_r pulse
xckdly1 clk     vss vss vdd vdd clk_e                 sky130_fd_sc_hd__dlygate4sd3_1
xckdly2 clk_e   vss vss vdd vdd clk_c                 sky130_fd_sc_hd__dlygate4sd3_1

* clk_r = clk low and clk_c still high, 0.67 ns to 0.95 ns wide, over three
* times the shortest clock pulse that the flop takes at ss_1v62_m20 (0.24 ns)
xckgate clk     clk_c vss vss vdd vdd clk_r           sky130_fd_sc_hd__and2b_1

* captures the decision on the rising edge of clk_r
xretime clk_r   decision vss vss vdd vdd bit_q bit_qb sky130_fd_sc_hd__dfxbp_1
xout    bit_q   vss vss vdd vdd bit                   sky130_fd_sc_hd__buf_1

* estimated wire loads
* cw_x stands only for the input resistor, DAC and mux wiring at x, because the
* core's own wiring at x, a and y comes from its extracted layout.
cw_x      x        vss  25f
cw_vgg    vgg      vss  15f
cw_vnb    vnb      vss  20f
cw_vref   vref     vss  20f
cw_vpb    ibias    vss  30f
cw_vpc    vpc      vss  20f
cw_clkc   clk_c    vss  10f
cw_clke   clk_e    vss  5f
cw_clkr   clk_r    vss  10f
cw_bitq   bit_q    vss  10f
cw_bitqb  bit_qb   vss  10f
cw_x2     x2       vss  15f
cw_vgg2   vgg2     vss  15f
cw_vpb2   vpb2     vss  20f
cw_vnb2   vnb2     vss  20f
cw_clkc2  clk_c2   vss  10f
cw_dec    decision vss  5f
cw_order  order    vss  10f
cw_orderb order_b  vss  10f

.ends hensd
