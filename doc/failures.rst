.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================
hensd design notes
===================

1 Failures and fixes
====================

Each entry below is a case that did not work on the first try, with its cause
and the change that fixed it. Figures come from ``signoff sim`` runs of the
schematic netlists at the corner named.

1.1 Retiming flop caught the comparator's decision pulse
---------------------------------------------------------

The first whole-modulator run at tt_1v80_27 gave densities of 0.40, 0.97 and
0.73 for vin at vcm - 0.1 V, vcm and vcm + 0.1 V, with the comparator clock
rising as the flop clock fell. A sky130_fd_sc_hd__dlygate4sd3_1 then delayed
the comparator clock, which left a gap of only 0.7 ns to 1.2 ns between the
flop's slave latch closing and the comparator starting to decide. Later runs
counted up to 70 early bit_q edges in 126, but the timing bench showed these
to come from the coarse simulator tolerance (1.18). The gap is now made
large by design. The flop is clocked by a pulse on clk_r, 0.67 ns to 0.95 ns
wide, which an and2b_1 makes from clk low and the comparator clock still
high. The slave latch is then open only just after the falling clk edge and
closes 195 ns before the next decision at every corner.

1.2 Repeated time stamps in the written waveform
------------------------------------------------

The dc3 reader stopped on "time does not increase" with seven digits in
wrdata, because ngspice takes sub-picosecond steps at clock edges. The decks
now linearize the saved vectors to a 2 ns grid before writing them.

1.3 pfet_01v8_lvt has no model beyond L = 20 um
------------------------------------------------

A cascode-bias diode drawn as one pfet_01v8_lvt with L = 30 um stopped ngspice
with "could not find a valid modelname". The model bins end at 20.2 um. The
diode is now four W = 1 um, L = 20 um units in series.

1.4 M2 left saturation at the fast hot corner
---------------------------------------------

With X at a vcm replica of a W = 40 um diode, M2 went into triode at its
largest current at ff_1v98_85. The M3 to M2 ratio then moved from 3.00 to
3.10 over the input range, which bends the transfer curve. X was raised by
shrinking MA to W = 4 um, and the drain of M3 is now held near X by a cascode
(MC3, gate on vgg), so that M2 and M3 see the same drain voltage. The ratio
now moves by under 0.3 % at tt_1v80_27 and 1.2 % at ff_1v98_85 over 0.6 of
full scale.

1.5 Integrator leak
-------------------

Without the MC3 cascode the resistance at y was 32 MOhm, a leak of one part
in 160 per clock. With the cascode it is 249 MOhm, 201 MOhm and 255 MOhm at
tt, ss and ff, so the leak stays under one part in 500. The noise bench reads
the resistance and the capacitance at y and fails when T / (Ro C) exceeds
1/500.

1.6 vref near the top of the y window
-------------------------------------

With vref taken from a copy of the vgg stack it sat at 1.155 V at
ss_1v62_m20, where M7 leaves saturation near 1.17 V. Widening the upper diode
of the vref leg to W = 16 um, L = 0.5 um gave 0.96 V, 1.08 V and 0.82 V at tt,
ss and ff, but the diode's threshold still rose at the cold corner, and the
noise bench read 72.7 MOhm at y at ss_1v62_m20 with M7 near triode. The diode
was replaced by 1.6 MOhm of res_high_po above a copy of MA, so vref = vcm plus
0.25 uA times R, which runs low where R does at ss. vref is now 0.91 V,
0.88 V and 0.95 V at tt, ss and ff.

1.7 Input noise above the limit
-------------------------------

The specification allows 40 uVrms from 20 Hz to 10 kHz. Three attempts were
recorded on the noise bench (.noise estimate, schematic).

==========  =================================================  =============  =============
Attempt     M2 and M3 units                                    tt_1v80_27     ff_1v98_85
==========  =================================================  =============  =============
1           nfet_01v8_lvt W = 2 um, L = 20 um                   79 uVrms       not run
2           nfet_01v8_lvt W = 1 um, L = 20 um                   90 uVrms       104 uVrms
3           two W = 1 um, L = 20 um in series, MC3 cascode      68.6 uVrms     82 uVrms
==========  =================================================  =============  =============

M3 carries 57 % of the input noise power in attempt 3, M2 19 % and M7 12 %.
The 3:1 mirror multiplies the current noise of M3 and M7 by three at the
input, and a single nfet_01v8_lvt at 0.5 uA makes about 48 pA over the band
at best, which alone refers to 58 uVrms through 400 kOhm. Larger gate area
for flicker noise loads node A and slows the FVF, and a larger overdrive for
thermal noise closes the window in which X keeps M1 and M2 saturated at the
fast hot corner. The row stays open.

The prepared remedy, which scales the front end by 4/3 (R 300 kOhm, every
current 4/3, C 2.7 pF), lowers every current-noise term by the square root of
4/3, about 13 %. From 79.5 uVrms at ff_1v98_85 it would reach about 69 uVrms,
so it was not built. Closing the row needs a change that the plan does not
hold, such as a lower mirror ratio or a larger reference current at a higher
supply power.

1.8 Comparator hysteresis from the latch load
---------------------------------------------

With the StrongARM outputs on pin A of the nand2 cells, 8 of 42 decisions at
+/-1 mV were wrong at tt_1v80_27. Pin A drives the top of the NMOS stack, so
the load on each latch node depended on the state held. The outputs now go to
pin B, and no decision is wrong.

1.9 Simulator tolerance in the comparator bench
-----------------------------------------------

At the default reltol of 1e-3 and a 2 ns step limit, some 1 mV decisions came
out wrong on a correct circuit, and which ones moved with the step. The bench
runs at reltol = 1e-5, which matches 1e-6 with a 0.5 ns step.

1.10 Transmission gate flatness
-------------------------------

A W = 2 um input NMOS gave about 7 kOhm at vin = 0.7 V at ss_1v62_m20, and the
input resistance moved by 1.7 % over the input range. The gate NMOS is now
W = 8 um and the change is 0.29 %. The gate PMOS is pfet_01v8_lvt with
L = 0.35 um, since that device has no model at 0.15 um.

1.11 DAC leakage read gmin
--------------------------

The DAC leakage first read 1.2 pA to 1.7 pA at every corner and rose with x
by exactly 1e-12 S, which is the default gmin. The DAC and input benches set
gmin = 1e-15.

1.12 Noise sweep that stopped short of the band
-----------------------------------------------

A sweep of 20 points a decade from 20 Hz ends at 8.9 kHz, so a 400 kOhm
resistor read 7.7 uVrms instead of 8.1 uVrms. The noise bench sweeps from
10 Hz to 10 kHz and integrates from 20 Hz in Python, which fails if the band
is not covered.

1.13 Dump node above X
----------------------

A dump diode of W = 4 um, L = 1 um sat at 0.47 V with 1 uA at tt_1v80_27,
above the middle of the range of X. W = 16 um gave 0.41 V, but the dump then
fell to 0.12 V at tt_1v80_27 and 0.02 V at ff_1v98_85 after 16 clocks of the
DAC feeding X, so the tail jumped when the current came back. The diode is
now W = 8 um, L = 1 um with a keep-alive of about 40 nA from four series
units on vpb. It sits 62 mV to 83 mV under X and falls only to 0.25 V to
0.40 V after 16 clocks (iref_dac_tran).

1.14 Input noise, fourth attempt
--------------------------------

M3 was made two strings of four W = 1 um, L = 20 um units in parallel. That
keeps the W/L of one M2 unit, so the ratio stays 3:1, with four times the
gate area, so its flicker noise power falls by four. The noise bench read
55.8 uVrms at tt_1v80_27 and 65.7 uVrms at ff_1v98_85 on the schematic
(.noise estimate), against 68.7 uVrms and 79.5 uVrms before. The extra gate
area at node A lowered the FVF crossover from 0.73 to 0.92 MHz to 0.46 to
0.57 MHz at ff_1v98_85.

The slower loop held X away from its level for longer after each DAC
transition, and the same-sign charge per transition rose from 0.5 fC to
0.7 fC to 2.6 fC to 3.1 fC at the three corners (iref_dac_tran, extracted
core), over the 2 fC row. Returning that charge from the DAC tail would
have needed about 14 fC at the entering edge, over the 10 fC of the
dac_glitch row. M3 is therefore one unit again. The other M3 sizes that keep
its W/L (k strings of 2k units) give gate areas of one, four and nine
units, and a wider unit would no longer match M2.

The thermal parts alone gave 42.9 uVrms at tt_1v80_27 and 52.9 uVrms at
ff_1v98_85 in this attempt, with M3, M7 and M2 the largest. Their current
noise follows their gm at a fixed current, and their overdrive is set by
headroom (X at ff_1v98_85 for M2 and M3, 0.13 V of margin at ss_1v62_m20
for M7), so no gate area takes the figure below 40 uVrms. The levers left
unused and why:

- M2 with more gate area lowers the crossover in the same way.
- IB of 0.75 uA needs a current unit of 1/12 uA to keep M7 at
  (IB + IREF)/3, and it lets M1 cut off when the DAC current enters X.
- Longer IB, M7 and DAC units raise their overdrive past the headroom at
  ss_1v62_m20. Two stacked DAC units no longer copy the single-device ibias
  diode (1.076 uA against 1 uA), and quartering the DAC's flicker moves the
  total by about 0.1 uVrms.
- R below 400 kOhm with every current scaled lowers every term as the square
  root of R, about 9 % at 330 kOhm, for about 1.1 uW more supply power, and
  changes ibias, vref and every unit.

The noise row stays pending with its best figure.

1.15 Spacing and latch-up rules in the drawn core
-------------------------------------------------

The first drawing of fvf_integrator failed Magic's rules met1.2, where the
n-tap metal stopped 0.1 um short of the dummy tie, and capm.11, where the
metal3 of y came 0.84 um from a MIM plate against 1.34 um. The taps were
widened by 0.4 um at each end and the capacitors moved 1 um out. With M3 in
two strings of four the array grew to 16 rows, and the middle rows lay more
than 15 um from a substrate tap (LU.2). A tap row now crosses the middle of
the array and is tied to the vss track. With M3 back to one unit, MC3 level
with the highest x3 row fell within 5 um of M1 and the script stopped on its
own spacing check. The M3 pairs now take the rows nearest the middle of the
array, which keeps each string's centroid at the middle.

1.16 Same-sign charge at each DAC transition
--------------------------------------------

The DAC-into-FVF bench found -3.9 fC, -3.9 fC and -3.7 fC of same-sign charge
a transition at tt, ss and ff, the mean of the charge beyond the ideal step
over an entering and a leaving transition. All of it is the excursion of X
through the input resistor. X rose by 55 mV as the DAC entered, because M1
nearly cuts off, which lost 16.3 fC, and fell by 25 mV as it left, which
gained 8.6 fC. The tail of the DAC now steps down by about 0.2 V as the DAC
enters X (MSX has eight times the W/L of MSD), and an nfet_01v8_lvt gate
capacitor on the tail returns the lost charge through MSX. A MIM capacitor of
the same value moved the returned charge by a factor of 1.5 between the
capacitor corners, while gate oxide moves by 1.1 in step with the FVF loss.
With the extracted core and the wider MC3 the residual grew to 1.8 fC at
ff_1v98_85, and the gate capacitor went from W = 2 um to 2.4 um. The
same-sign charge is now 0.32 fC, 0.50 fC and 1.25 fC at tt, ss and ff, and
the entering glitch 8.5 fC to 9.0 fC against the 10 fC row. Slew-limited edges were not used, because the FVF needs hundreds of
nanoseconds to follow and dac_glitch counts the delay of a slow edge.

1.17 DAC bench windows that had not settled
-------------------------------------------

With 24 clocks between windows the integrator current was still drifting
(-164.8 nA to -168.7 nA), and a run of one clock read -13.8 fC at tt_1v80_27.
The bench now waits 48 clocks and takes the idle level as the mean of the
clock before and the clock after each window. The static DAC copies were also
read before they settled (3.8 % span), and their steps moved to 30 us and
55 us.

1.18 Decisions that no clock made
---------------------------------

At ngspice's default reltol and a 5 ns to 10 ns step, the StrongARM sat at its
balance point for up to 190 ns in 5 of 98 clocks on the timing bench, and
bit_q moved without an edge of the flop clock. The timing bench runs at
reltol = 1e-5 with a 1 ns step. The whole-modulator deck runs at
reltol = 1e-4 with a 5 ns step, which gave the same bit edges as 1e-5 with
1 ns at tt_1v80_27 and takes about 4 minutes for dc3.

1.19 Same-sign DAC charge at the fast crossing with low resistance
-------------------------------------------------------------------

The crossing runs (doc/crossings.rst) met every row of the blocks' shortest
benches but one. At ff_1v98_85 with low resistance and capacitance the
same-sign charge per DAC transition is 2.22 fC against the 2 fC row of the
locked corners. The excursion of X loses charge through the input resistor,
so the loss grows as R falls, while the charge that the gate capacitor
returns follows the gate oxide and not R. The effect on the transfer curve
is a bow of about 2.2 fC times 0.4 transitions a clock over 390 fC, or 0.002
in density. The case is listed here and not mended.

1.20 Hold-phase windows that held the next step of y
----------------------------------------------------

The first hold phase of the modulator deck read the integrator current over
the last three periods of each six-clock segment. The change of y for the
next segment falls a quarter period before the rising edge that it sets, so
the last period of a segment carried C times the step of y (about 170 fC), and
the resistance at y came out negative at tt_1v80_27. The windows now end one
period early, and the step of y that measures C sits in a window of its own.

1.21 A planted fault that stopped the simulator
-----------------------------------------------

The first version of the model's planted fault entered the DAC tail capacitor
MCT with L=21 instead of 2.1. That length lies outside every bin of
nfet_01v8_lvt, so ngspice found no model and the mirror bench stopped, which
is a crash and not a catch. The fault now uses L=12.1, which stays inside the
bins. The DAC bench then reads 11.5 fC of same-sign charge a transition, and
the model's peak SNDR at tt_1v80_27 falls from 55.9 dB to 47.7 dB.

1.22 The half-clock delay halves the transitions at mid-scale
-------------------------------------------------------------

The plan took the transition rate of the loop as 2 min(d, 1 - d), so that a
charge q at every DAC transition would bow the transfer curve as
k min(d, 1 - d) and give a second harmonic of 0.42 k. In the model with half a
clock of excess delay, the loop makes runs of two at mid-scale. It follows
2 min(d, 1 - d) only below d = 0.25 and above 0.75, and makes 0.4 to 0.5
transitions a clock between them (ideal loop, 8192 clocks), so the same
charge moves the density almost evenly over that range and bends it only
near the ends. The
model counts each transition as it happens and takes the charge by run length
from the DAC bench, and its test of the 0.42 k rule applies the bow through
the transfer curve instead.

1.23 The idle controller in the whole-modulator run
---------------------------------------------------

The power bench first ran the routed test controller inside the
whole-modulator deck. Its 2,660 kit transistors made every Newton iteration
about fifty times dearer, and the 130-clock run took 48.6 minutes at
tt_1v80_27 against 45 s without it. A 50-clock window, which still gives the
same modulator power to 0.01 %, took 14 minutes. The stock clock tree had
first been built from 16x buffers with delay buffers, so that the idle
controller alone drew 3.75 uW. The tree is now built from clkbuf_2 cells
(flow/config.mk), and the controller runs in a deck of its own
(bench/controller_idle.spice) with the same corner, supply level, clock and
bit waveforms, whose supply power the bench adds to the modulator's. The two
ways gave 7.968 uW and 7.993 uW at tt_1v80_27.

1.24 A leaky kit bin in the hold buffers at ss_1v62_m20
-------------------------------------------------------

The idle controller drew 0.96 uW at ss_1v62_m20 against 0.39 uW at
tt_1v80_27, although the supply is lower and the temperature colder. Between
clock edges its supply current at ss_1v62_m20 stayed near 0.4 uA. An
operating point of bench/controller_idle.spice at ss_1v62_m20 with the
clock held low put 37.7 nA into each of the 11 sky130_fd_sc_hd__dlygate4sd3_1
hold buffers that the flow inserts, through whichever of its two
pfet_01v8_hvt devices of W = 0.42 um and L = 0.5 um is off. A scan of every
transistor geometry of the modulator and the controller, off with the full
supply across it, gave 4e-19 A to 4e-15 A for the other pfet_01v8_hvt
geometries at ss_1v62_m20 and 2.5e-17 A for this one at tt_1v80_27, but
3.8e-8 A for this one at ss_1v62_m20. Run alone with ngspice's BSIM4
parameter check on, the device's bin at ss_1v62_m20 stops the run with
Dsub = -0.14 and Pclm = -0.19, both negative; the bench runs print no such
check. The 11 buffers thus give about 0.67 uW of the 0.96 uW, and the rest,
0.29 uW, is near the 0.32 uW that the tt_1v80_27 figure scales to at
1.62 V. The modulator's own two dlygate4sd3_1 clock delays (xckdly1 and
xckdly2 in spice/hensd.spice) hold the same bin, and add about 0.1 uW at
ss_1v62_m20 in the same way. The power figures are left as the kit's models
give them: the power row is bound at tt_1v80_27, where the bin leaks
nothing, and the supply power at ss_1v62_m20 stays under the limit with
this current in it.

1.25 Comparator bench clocked apart from the circuit
----------------------------------------------------

comparator_tran clocked its load flop from an inverted clock, while the top
level decides on the delayed clk_c and retimes on the short clk_r pulse. The
bench now drives the comparator and its flop through the same two
dlygate4sd3_1 cells and the and2b_1, with the top level's wire loads and the
gate loads of the DAC switches. The figures barely moved: 0 wrong decisions
at every corner, and a resolve time of 6.8 ns, 26.2 ns and 3.0 ns at
tt_1v80_27, ss_1v62_m20 and ff_1v98_85.

1.26 Hold buffers without the leaky bin
---------------------------------------

The flow now keeps sky130_fd_sc_hd__dlygate4sd3_1 out of the controller
(DONT_USE_CELLS in flow/config.mk), and its hold repair uses
clkdlybuf4s25_1 and clkdlybuf4s50_1 cells, which hold no pfet_01v8_hvt of
W = 0.42 um and L = 0.5 um. The idle controller fell from 0.96 uW to
0.29 uW at ss_1v62_m20 (power bench), with setup slack of 9.14 ns and
9.77 ns and hold slack of 0.385 ns and 0.114 ns at the slow and fast
corners. Only the modulator's own two clock delays still hold that bin.

1.27 DAC transition charge at the fast crossing
-----------------------------------------------

The tail's gate capacitor returned the charge that the FVF loses through R
while X steps, but that loss scales as 1/R and the return with the gate
oxide, so at ff_1v98_85 with low resistance and capacitance the same-sign
charge reached 2.22 fC against the 2 fC row. A 50 kOhm res_high_po in
series with MSX, so that the return follows R, pushed the entering glitch
to 12.4 fC at tt_1v80_27 against its 10 fC row and was taken back. A 55 fF
MIM capacitor from bit_b to node A now lifts A as the DAC current enters X,
so M1 no longer nearly cuts off and less charge is lost, and MCT was cut to
W = 1.2 um to return the rest. The same-sign charge is now 0.42 fC to
1.10 fC and the glitch under 5 fC at the three corners and both passive
crossings (iref_dac_tran), and the crossing is a row of bench/crossings.toml.

1.28 A switch at the comparator input moved its trip point
----------------------------------------------------------

The first second-order cut selected y or y2 with a transmission gate at the
comparator's input. The StrongARM's kickback through the gate moved the trip
point by about 40 mV, with decisions spread from +18 mV to +56 mV, in both
modes. Stage 2 now has its own comparator on y2, clocked through an and2_1
only while order is high, and a kit mux2_1 picks the decision ahead of the
retiming flop. The first-order trip point is back near 0 mV.

1.29 DAC2 range against the transfer
------------------------------------

With gm_t near 2 uS and a DAC2 step of 0.25 uA, the mean of y1 must move by
3 iD2 (d - 0.5) / gm_t to feed stage 2, which used about three quarters of
the transfer's range at a density of 0.25. The transfer clipped, y1 reached
1.43 V and the density read 0.211 against 0.24 at tt_1v80_27. The model
showed the same loop overloading near -3 dBFS. DAC2 is now one 0.125 uA
unit with a constant 0.0625 uA sink, and gm_t is near 1.2 uS.

1.30 DAC2 switches draining vref in the first-order mode
--------------------------------------------------------

With order low, DAC2's steering switches still toggled with bit_q and moved
charge from vref to ground through the hold that keeps y2 at vref. A series
dump switch, open while order is low, stops it.

1.31 Slow start of stage 2
--------------------------

From the supply ramp with order high, vpb2 and vgg2 charge from 0.125 uA
units and the loop needs about 110 clocks to settle, while dc3 discarded 64.
The first window of dc3 with order high then read 0.211 against 0.238 at
tt_1v80_27. The second-order runs now discard 160 clocks. A change of order
during a run settles in far less, because the first-order loop keeps y1 in
place while stage 2 starts (mode_change).

1.32 Second-order SNDR at ff_1v98_85
------------------------------------

The model's peak SNDR in the second-order mode was 56.9 dB at -6 dBFS at
ff_1v98_85 against the project's 60 dB, with 79.3 uVrms of input noise
(.noise estimate). The input noise alone allows 59.0 dB at -6 dBFS, 62.0 dB
at -3 dBFS and 65.0 dB at 0 dBFS (a sine of that amplitude against 79.3 uVrms
in band), so the row needs a peak above -5 dBFS. Above -6 dBFS the model's
SNDR fell, and the in-band error was a second harmonic that grew from
-59 dBc at -6 dBFS to -56 dBc at -1 dBFS, with or without the input noise.

The third attempt went after the transfer's current range, which compresses
y1 near full scale. The model was run at ff_1v98_85 on the block runs of
``make model`` with the transfer replaced by its slope at vref over an
unlimited range, the best that any transfer could do. The peak rose only to
57.2 dB at -6 dBFS, and the transfer's gain scaled by 0.7 and 1.5, DAC2 by
0.5 and 1.5 and stage 2's lag by 0.5 moved it by less than 0.5 dB. The
transfer's range is therefore not what holds the row.

The second harmonic comes from stage 1. The mirror bench reads a slope of
the current into y per input current that differs by 0.68 % between the two
DAC states at ff_1v98_85 (0.63 % and 0.14 % from a third), because M2 runs
at its largest current with little drain margin while the DAC feeds X
(R18). The effective input gain then depends on the density, which is a
square law in the input. With both states' slopes made equal in the model
and every other figure kept, the peak became 61.9 dB at -2.5 dBFS. Two
circuit trials on the schematic aimed at that slope made it worse at
ff_1v98_85 (mirror bench, DAC into X): MC3 at W = 4 um to 16 um in place of
8 um (0.81 % to 3.4 % against 0.63 %), and X raised by MA, MC and MAR at
W = 3 um and 2 um in place of 4 um (2.4 % and 1.2 %). The row stays open,
with the state-dependent mirror slope at ff_1v98_85 as its cause. With the
vcm replica of 1.34 the model reads 57.1 dB at ff_1v98_85.

1.33 Return plate on a soft level referred to vss
-------------------------------------------------

The DAC return capacitor hangs from bit_b, which the flop holds at vdd while
the bit is low, so supply ripple reaches node A as current, and the supply
rejection with the bit low reads 16.2, 19.2 and 13.3 dB at 1 MHz at tt, ss
and ff (supply bench). The plate was moved to an inverter on bit supplied
from a level vq of two diodes (an lvt over a standard nfet_01v8, W 1 L 2)
fed by two vpb units in series (0.12 uA) and decoupled by 1.8 pF, with the
capacitor raised to 98 fF for the same returned charge. The rejection at
1 MHz rose to 37.4, 39.0 and 35.6 dB and the same-sign charge stayed at
0.63 fC to 1.36 fC over the corners and both passive crossings. At
mid-scale, however, the plate draws about C vq fclk / 2, nearly the whole
0.12 uA, and vq sagged from 1.12 V to 0.94 V at tt_1v80_27 with the
transition density and took about 25 us to recover after a change of it.
The returned charge then depends on the recent density, and the dc3 run
failed to read the resistance at y in its hold phase. The plate was put
back on bit_b, and the 1 MHz row stands in signoff/pending. A level stiff
enough to hold the returned charge within a fraction of a femtocoulomb
needs far more than the 0.15 uA that the second-order power row leaves, so
the next attempt is a regulated level or a draw of the same charge in every
clock. An earlier trial with vq at 0.45 V and 216 fF loaded node A and
slowed the FVF, which moved the same-sign charge at ff_1v98_85 from
+0.42 fC to -1.1 fC.

1.34 vcm replica below X
------------------------

The sensor output vcm now comes from a replica FVF of its own, because the
old vcm node is the gate line of every NMOS copy of the bias and a 10 MOhm
sensor network moved it by 14 mV. A replica M1 of one W = 1 um, L = 1 um
device sat 10 mV to 21 mV under X, from the narrow-width threshold shift
against M1's W = 8 um. Four W = 4 um, L = 1 um devices in series keep M1's
current density and sit 0.6 mV to 2.5 mV under X.

1.35 vcm replica sourcing
-------------------------

With a short sink (nfet_01v8, W = 0.42 um, L = 4 um) node AV of the replica
sat only 0.12 V above vcm, and sourcing 75 nA pushed the M1 stack toward
triode, a drop of 3.6 mV at tt_1v80_27. A sink of L = 20 um in two
L = 10 um halves (a single L = 20 um device of W = 0.42 um fails a model
parameter check at ss_1v62_m20) puts AV about 0.25 V above vcm, and the drop
is now 0.47 mV.

1.36 vcm replica stability
--------------------------

The plain replica had two low poles, node AV and the sensor capacitance,
and rang with a peaking of 4.3 at 10 pF. A series RC of about 3 MOhm and a
0.5 pF gate capacitor from AV to vss damps it to a peaking of 1.14 to 1.21
from 4.7 pF to 22 pF over the corners (vcm_buffer). A 7.6 pF capacitor held
the peaking near 1 up to 470 pF, but its slow settling after the supply
ramp broke the same-sign DAC charge row at 188 fC, because that bench's
first run starts before vcm settles. The datasheet therefore allows 4.7 pF
to 22 pF on vcm. Start-up is slew limited by the 0.125 uA of the replica,
and a small lvt device from vdd on vgg (MVS) helps it charge the sensor
capacitance from the supply ramp.

1.37 Whole-modulator run time
-----------------------------

A run of 122 periods at tt_1v80_27 took 56.4 s of transient time with 22104
accepted time points, and 29.0 s with 21892 points when the idle stage 2
was removed from a scratch copy. The time points hardly differ, so the
second-order cells cost time by their number of devices in every Newton
iteration, not by harder steps. The held stage 2 nodes, the return
capacitor, the saved vectors and the wave files each changed the points by
under 1.5 %. A step limit of 8 ns and the bypass option saved 10 % and 25 %
but moved the second-order density at vcm + 0.1 V by two counts, and
bypass changed the timing bench's bitstream from clock 20, so both were
left out. The mismatch samples of dc3 now skip the hold phase, which only
the corner runs' model comparison reads, and the rows run longest first.

1.38 Simulator settings of the whole-modulator deck
----------------------------------------------------

A dc3 run with its hold phase costs about 0.41 ms of ngspice a Newton
iteration, with 4.1 iterations a time point and 206 accepted points a clock
at tt_1v80_27. Of those points, 130 fall within 10 ns of the two clock edges
and 78 are set by the 5 ns step limit. Looser settings were compared on dc3
with a reference at reltol = 1e-5 and a 1 ns step, on the densities and on
the hold-phase figures, which are the most sensitive part of the run. The
deck's own setting (reltol = 1e-4, 5 ns step) read every density within one
count of the reference at the three corners, the same comparator offset and
hysteresis (-0.40 mV and -0.79 mV) and the resistance at y within 0.4 %.
The other settings are given in the following table. The saving is that of
the time a clock in 154-clock runs started side by side, or, where marked
(it), that of the Newton iterations of the dc3 run at tt_1v80_27.

==============================  ============  ==========================================================
Setting                         Saving        Finding
==============================  ============  ==========================================================
KLU solver                      7 %           the same densities, hold figures within 0.5 %
reltol = 3e-4, KLU              23 %          hysteresis read -3.97 mV at tt_1v80_27
reltol = 1e-3                   43 %          with KLU and bypass, no function at ff_1v98_85 (density 0
                                              at every level)
bypass = 1, KLU                 28 %          same-sign charge read doubled, Ro -35 % at tt_1v80_27
trtol = 12, KLU                 9 % (it)      offset and hysteresis -0.79 mV and -1.59 mV at tt_1v80_27
trtol = 20, KLU                 16 % (it)     hysteresis -3.97 mV at tt_1v80_27
trtol = 40, bypass, KLU         52 %          hysteresis -17.5 mV at ff_1v98_85
10 ns step limit, KLU           9 % (it)      every density within one count of the reference, not run
                                              on dc3_order2, so not taken
==============================  ============  ==========================================================

The comparator's trip points are the first figures to move, because a loose
tolerance lets the StrongARM sit near its balance point for small inputs.
The test-mode runs had a further cost of their own. ngspice cuts trtol to 1
in any deck with a code model, so the d_cosim controller gave those runs 339
points a clock against 206. The deck now holds trtol at 7 with xtrtol, and
a 150-clock test-mode run took 70 s instead of 97 s. The deck keeps
reltol = 1e-4, trtol = 7 and the 5 ns step, and takes the KLU solver, which
also suits the idle controller's deck with its 2,660 transistors.

The DAC bench (iref_dac_tran) keeps reltol = 1e-5, and its step limit went
from 1 ns to 4 ns. Its charges moved by under 0.01 fC at the three corners
(same-sign charge 0.827 fC to 0.832 fC and glitch 4.924 fC to 4.922 fC at
tt_1v80_27), and the run took 48 s instead of about 100 s. The timing
bench, also at reltol = 1e-5, went from a 1 ns to a 2 ns step limit with the
same bit edges within 1 ps and the same gap within 0.01 ns.

1.39 Return plate on a replica-biased follower
----------------------------------------------

The second attempt at the 1 MHz supply rejection drives the return plate
from an inverter on bit whose supply is a level referred to vss: a
W = 1 um L = 4 um standard-threshold diode at 59 nA (four vpb units in
series) sets a gate line, decoupled by 0.5 pF, and a W = 2 um L = 1 um lvt
follower from vdd, with a mirror of the diode as its standing current, gives
the level (0.57, 0.62 and 0.51 V at tt, ss and ff). No loop moves the
follower's gate, so after each plate edge the level settles back to the same
value whatever the transition density. A regulated level was not built,
because a loop that senses the level's average would carry the density into
the level and would need about 1 pF of reservoir to be stable at tens of
nanoamperes.

The first cut had a 59 nA follower of W = 1 um and 0.2 pF at the level.
It met every block row (35.7, 40.7 and 33.8 dB at 1 MHz), but the level
recovered for about 0.24 us after each plate edge, and the current into y
in the hold phase of dc3 still moved three clocks after a step
(-164.69 nA, -163.74 nA, -163.51 nA against a flat -163.68 nA), so the
resistance at y could not be read at tt and ss. The follower and its bleed
were widened to W = 2 um (131 nA to 146 nA) and the reservoir cut to 50 fF,
after which the hold phase reads at every corner. A W = 4 um L = 4 um
follower cut the level's ripple by 4.5 dB but gained only 0.6 dB at 1 MHz,
and its gate capacitance moved the gate line by 2 mV to 4 mV with the
density. Eight units in series (30 nA) left the gate line unsettled 30 us
after the supply ramp. The plate was sized for the same-sign charge at
ff_1v98_85 with low resistance, where the level is lowest and the charge
needed highest: 137 fF and 180 fF left 1.97 fC and 1.60 fC of same-sign
charge there, and 230 fF leaves 1.26 fC.

The remaining tail of the plate's recovery, about 0.27 nA in the third
clock after an edge, biases the resistance at y that the hold phase of dc3
reads (370 MOhm against 215 MOhm at tt_1v80_27), so the model's leak from
dc3 is that much smaller. The model's agreement with the transistors is
still within one count.

1.40 Supply tone aliased from near the clock
--------------------------------------------

With the return plate on its own level, the small-signal supply rows are
met, but the whole-modulator ripple run (make ripple, tt_1v80_27, 4096
clocks at vcm + 0.05 V) read a 10 mV tone 5.6 kHz under the clock frequency
at -65.9 dBFS in the band, 72 uVrms at the input and 10.4 dB over its
neighbouring floor. The run before the vcm replica, with the plate on bit_b,
read -134.8 dBFS. Both changes lie between the two runs, and which one lets
the tone alias was not separated. The supply bench cannot see aliasing, so
this stands as an open review item (doc/design_review.rst R42) with no fix
yet.

The run was repeated on 2026-12-24 with four copies of the same deck at
tt_1v80_27. Rerun through make ripple's configuration, the tone read
-65.9 dBFS again, and -79.9 dBFS with no tone on vdd, so that deck shows
14 dB of aliasing. A copy that differed only in a bench parameter outside the
run (the settling clocks between levels, which moves the breakpoints of an
unused load source and so the time steps) read -80.8 dBFS with the tone,
at its neighbouring floor of -80.0 dBFS. On that copy a vcm held by a quiet
source read -83.0 dBFS and the return level's follower fed from a quiet
supply -81.6 dBFS. The tone's level thus moves by 15 dB with the time steps
of an equivalent run. The density of 0.620, next to the pattern of 5/8,
makes the in-band spectrum depend on the exact bit pattern, so one run at
one level cannot rank the two paths. Runs at a level away from such a
pattern, or several runs with different tone phases, are needed.

1.41 CI wall time against the clocks that the rows need
-------------------------------------------------------

A dc3 run of 166 clocks at tt_1v80_27 (64 settling and 100 counted, no
hold phase) took 82 s, and 55 s on a scratch copy without the idle stage 2,
at the same 35,400 accepted time points and 180,800 Newton iterations. The
idle stage 2 thus costs a third of every first-order run by its device count
alone. Of the 204 accepted points a clock, 52 fall within 4 ns after the
rising clock edge and 70 within 4 ns after the falling edge, where the gates,
the flop and the StrongARM switch one after another, and 78 are set by the
5 ns step limit. The following settings were tried on the same run.

==============================  ===========  =========================================================
Setting                         Time         Finding
==============================  ===========  =========================================================
Gear integration                +10 %        24 % more time points
itl4 = 40                       none         the same points and iterations, so no step is rejected
                                             for want of Newton convergence
xmu = 0.45                      -4 %         not taken, for the gain
tanh clock edge, same rise      -10 %        16 % fewer points without the pulse's breakpoints; not
time                                         taken, because every bitstream moves for a tenth
1 ns clock edge                 -8 %         not taken, for the same reason
==============================  ===========  =========================================================

The mode_change bench ran a first-order window of 256 clocks before order
rose, which no figure read. Order now rises after the 64 settling clocks,
the rise settles in 15 clocks at tt_1v80_27 (16 before), and the run took
327 s.

The rest is set by the clocks that the rows need. In one CI run the locked
rows need 15,950 clocks (dc3 at three corners with its hold phase 3,666, the
eight mismatch samples 7,184, linearity 2,754, test mode 1,992 and power 356)
and the project's rows 19,250 (vcm_load 7,878, dc3_order2 3,954, range
2,694, overload_order2 1,638, overload 1,350 and mode_change 1,734). At the
0.58 s a clock that eight parallel runs reached in the CI run of 8c5e346,
the locked rows alone take 9,250 s of CPU, about 1,160 s on 8 cores, and the
project's rows 11,160 s more, about 1,400 s. Setup, the block benches and
the planted faults add about 400 s. Thirty minutes would leave the project's
rows about 1,200 s of CPU, a tenth of what their windows need at three
corners. Moving those rows to make targets or to fewer corners would drop
them from CI, so neither was done, and the CI time stays open in
signoff/pending.

1.42 Input stage layout
-----------------------

The first DRC run of layout/input_stage.tcl failed where a via on the kit
generator's gate pad of a short pass gate came 0.055 um from the source and
drain metal (met1.2), and where unused gate pads stayed under the least
metal1 area (met1.6). Every gate pad is now lengthened 0.5 um away from the
channel with its via at the end. A 0.45 um extension left a 0.135 um notch
against the wider PMOS pad, and the longer devices (L 0.5 um and 1 um) need
a 0.4 um wide extension for the same reason. A gate contacted on one side
only made the generator shift the device inside its cell, so both gate
contacts are kept and the sources leave sideways to metal1 rails.

The input resistor's units are W = 1 um in the schematic, which is not one
of the kit's characterised res_high_po widths (0.35, 0.69, 1.41, 2.85 and
5.73 um). The strips are drawn with the 1.41 um generator at 1 um, pass both
DRC decks and extract as the schematic's W = 1 um, L = 152.7 um, but the
model has not been fitted at that width (doc/design_review.rst R43).

1.43 DAC tail wiring
--------------------

In the first cut of layout/iref_dac.tcl the tail node ran along the shared
metal3 channel with 12 um drops, and the bit_b drop ran beside the drop of
MSD's tail. That put 8.7 fF of wiring on tail, 0.95 fF of it to bit_b, and
the leaf bench's same-sign charge read 4.16 fC at tt_1v80_27 against
2.57 fC on the schematic. tail now has a short metal3 line of its own 2.6 um
above the device row and bit_b runs under the row, which leaves 4.9 fF on
tail and 3.14 fC. Moving that line to metal4 gained nothing, because most of
the remaining capacitance sits at MCT's gate contacts. The MIMs on
level_gate and level first stood 1.0 um apart, which broke capm.2b and
capm.11, and now stand 1.6 um apart.

1.44 Comparator offset from its wiring
--------------------------------------

The first comparator layout (ABBA pairs, one full-width track a net) read an
offset of +2.1 mV on its extracted netlist and 6 wrong decisions of 16 at
+/-1 mV at tt_1v80_27. A clk track ran next to the inn side (1.75 fF), and
the drain and latch nodes differed by 0.7 fF and 0.3 fF. A trip-point ramp
on the extracted netlist gave 14 mV of offset per fF on a drain node and
7.5 mV per fF on a latch node. The layout is now an exact mirror about its
middle line: each pair of nets crosses that line at two twists, one net on
metal3 and the other on metal4, with the layers swapped between the twists,
in a 3 um gap shielded by vss. The remaining imbalance is under 0.01 fF and
the offset within +/-0.1 mV.

1.45 Comparator wiring power
----------------------------

The mirrored comparator carries 10.7 fF of wiring on each drain node and
14.6 fF on each latch node, against about 2 fF of gates. On its extracted
netlist the comparator_tran bench read 0.40 uW at tt_1v80_27 against
0.12 uW on the schematic, and a resolve time of 72.7 ns at ss_1v62_m20
against 26.2 ns. With both comparators drawn, the power bench read 9.21 uW
in the first order and 12.68 uW in the second at tt_1v80_27, over the
second-order power row of 12 uW. The drawn comparator therefore has its own
configuration (signoff/comparator.toml), but signoff/hensd.toml still
simulates its schematic. The planned fix is a mirrored layout with shorter
tracks, and comparator 1's clock gated while order is high, where its
decision is not used.
