.. ---------------------------------------------------------------------------
.. datasheet.rst   hensd sigma-delta modulator datasheet
.. ---------------------------------------------------------------------------

=================
hensd datasheet
=================

1 Description
=============

hensd is a continuous-time sigma-delta modulator with a one-bit quantizer,
drawn in SKY130 for the sensor front end of a passive UHF RFID tag. Its
loop is of first order, or of second order while the order pin is high. It
converts a single-ended voltage from a MEMS accelerometer over a 10 kHz
band. The clock is 2.56 MHz, so the oversampling ratio is 128. The loop
filter contains no op-amp. A flipped voltage follower (FVF) holds the
summing node X at a fixed level through its own local feedback, so X acts
as the virtual ground of the integrator.

A 400 kOhm res_high_po resistor R converts the input voltage into a current
into X. The FVF device M2 carries the bias current IB, the input current and
the DAC current. M3 is a third of M2 and copies a third of that sum out of the
integrator node y, while M7 feeds (IB + IREF)/3 back into y. The 2 pF
cap_mim_m3_1 capacitor at y therefore integrates the input current less the
DAC current, divided by three. A cascode MC3 holds the drain of M3 at the
level of X, so M2 and M3 see the same drain voltage over the whole input
range.

A StrongARM comparator with an SR latch compares y with vref on a delayed
copy of the rising clock edge. Its decision is retimed by a kit flop
(sky130_fd_sc_hd__dfxbp_1) on the falling edge. The flop is clocked by a
pulse under 1 ns wide (clk_r), so its slave latch is shut for the whole half
period in which the comparator decides. The retimed bit is 1 when y lies
below vref. While the bit is 0, the cascoded 1 uA DAC source feeds X, and
while it is 1 the same current goes to a dump node held near the level of X.
The loop therefore has half a clock of excess delay.

With IREF equal to half the DAC current (0.5 uA), the density of ones is

.. code-block:: text

   d = 1/2 + (vin - vcm) / (2 R IREF) = 1/2 + (vin - vcm) / 0.4 V

at nominal values. Full scale is vcm +/- 0.2 V at typical. The resistor
corners shrink it to about vcm +/- 0.164 V, so the guaranteed input range is
vcm +/- 0.14 V. The vcm output is a replica FVF of the summing node, with
its own bias current and no part in any bias line, and is meant for biasing
the sensor. When test is high, the input is switched from vin
to an internal mid-rail tap, which is powered only in test mode.

The block diagram is shown below.

.. code-block:: text

                    test
                     |
     vin -------[input_stage]------ R 400k --+--- X -----------+              vdd
     mid-rail tap (test high)                |                 M1 (gate vgg)    |
                                      iref_dac 1 uA            |           IB --+
                                      into X or dump           +------ A -------+
                                             ^                         |
                                           bit_q          M2 (3 units)    M3 (1 unit) + MC3
                                             |                                   |
              bit <-- buf <-- dfxbp_1 <-- SR latch <-- StrongARM <-- y ----+-----+-- C 2 pF
                              (clk_r)                   (vref, clk_c)      +-- M7

The order pin selects a second-order loop built on the same input stage and
integrator. It is static, and low (first order) is the default, in which
every locked row is judged. With order high, a second fvf_integrator
(stage 2) integrates the output of stage 1. The transfer cell turns y1 (the
node y of stage 1) into a current into the summing node X2 of stage 2. It is a degenerated NMOS pair
with y1 on one gate and vref on the other, so y1 is loaded by a gate only
and the balance point follows vref. Its PMOS mirror feeds X2, and the
current it feeds falls as y1 rises. DAC2 steers two 0.125 uA vpb2 units into
y2 while the bit is 1 and to vss while it is 0, against a 0.125 uA sink out
of y2, so its mean current is zero at a density of 1/2. DAC2 feeds y2
directly, so the feedback of stage 2 does not pass through the lag of its
FVF. Both DACs take the same bit_q, and the order_switches cell connects the
comparator input to y while order is low and to y2 while it is high.

Stage 1, the transfer and stage 2 each invert, so y2 follows y1 and the bit
rises with vin in both modes. Stage 1 balances its input against DAC1 on
average, so the density of ones is the same function of vin as in the
first-order mode, and the DC rows apply to both modes. Stage 2 runs from the
vpb2 line of stage2_bias, whose units carry 0.125 uA (IB of stage 2 is
0.5 uA and its M7 carries 0.25 uA), and from a vgg2 line of its own, which
a replica of M1_2 at its current density sets. While order is low, vpb2 is
held at vdd and vgg2 and vnb2 are held low, so stage 2, the transfer and
DAC2 draw no current. y2 is then held at vref and A2 and X2 low, so that no
node floats and stage 2 starts balanced when order rises.

The path that order adds is shown below.

.. code-block:: text

                          order high
     y ----[transfer, against vref]----> X2 ----[fvf_integrator, stage 2]---- y2 --+
                                                                                   |
                                         dac2 (bit_q): into y2 or to vss ----------+
                                                                                   |
     y (order low), y2 (order high) ----[order_switches]---- inn ----> StrongARM

The blocks are listed in the following table. Leaf cells are xschem
schematics, and the levels above them are SPICE.

==============  ==================================================================================
Block           Contents
==============  ==================================================================================
bias_gen        ibias diode and the vpb line, vgg stack and vnb line, vpc and vref legs, vcm replica FVF
input_stage     transmission gates for vin and the tap, switched tap divider, 400 kOhm R
fvf_integrator  M1, IB, M2 (3 units), M3 with its cascode MC3, M7, 2 pF MIM capacitor
iref_dac        four 0.25 uA pfet_01v8_lvt units, cascode, steering switches, tail capacitor, dump
comparator      NMOS StrongARM with reset switches, SR latch of two kit nand2 cells
stage2_bias     vpb2 diode and unit, vgg2 replica of M1_2, vnb2 pass device, order-low clamps
transfer        degenerated NMOS pair on y1 and vref, PMOS mirror into X2
dac2            two 0.125 uA vpb2 units steered into y2 or to vss, 0.125 uA sink out of y2
order_switches  comparator input from y or y2, clamps of y2, A2 and X2 while order is low
hensd           the leaves, stage 2 (a second fvf_integrator), order inverter, clock
                delay and pulse cells, retiming flop, output buffer
==============  ==================================================================================

2 Pins
======

The pins of hensd are listed in the following table.

======  ==============  ====================================================================
Pin     Direction       Function
======  ==============  ====================================================================
vdd     supply          1.62 V to 1.98 V
vss     supply          ground
vin     analog input    sensor voltage, guaranteed range vcm +/- 0.14 V
vcm     analog output   replica of the level of X, for biasing the sensor, 75 nA and 4.7 pF to 22 pF
ibias   bias            0.5 uA drawn out of the pin
clk     digital input   2.56 MHz modulator clock
test    digital input   high selects the mid-rail tap as input
order   digital input   static, low selects the first-order loop, high the second-order loop
bit     digital output  retimed bitstream, changes after the falling clk edge
======  ==============  ====================================================================

The test controller (rtl/test_controller.sv) sits beside hensd, shares clk
and test with it and reads bit. Its pins are listed in the following table.

===========  ==============  ===================================================
Pin          Direction       Function
===========  ==============  ===================================================
clk          input           free-running modulator clock
rst_n        input           asynchronous reset, active low
test         input           asynchronous test request, high for a test
bit_in       input           bitstream from the bit pin of hensd
win_lo[8:0]  input           lowest passing count, static while test is high
win_hi[8:0]  input           highest passing count, static while test is high
sout         output          serial frame of the count
pass         output          high while win_lo <= count <= win_hi after a frame
===========  ==============  ===================================================

3 Electrical characteristics
============================

3.1 Conditions
--------------

Every analog figure is simulated in ngspice at the corners of the
following table. The transistor, resistor and capacitor models are the
PDK's, and the resistor and capacitor corners go with the transistor corner
as listed.

.. include:: datasheet_tables.rst
   :start-after: .. start of table conditions
   :end-before: .. end of table conditions

The figures come from the runs listed in the following table. The column Run
of the characteristics tables names them. A figure marked extracted names
the blocks that the bench simulated from their extracted layouts
(capacitance only), with the other blocks from their schematics. A figure
is marked schematic where the bench simulated schematics only, and model
where it comes from the discrete-time model of section 6.

=========  ==================================  ===================================================
Run        Command                             Contents
=========  ==================================  ===================================================
corners    make corners                        every bench at the three corners, without mismatch
model      make model                          block benches at each corner, then the model's SNDR in both orders
spectrum   make spectrum                       transistor sine runs in both orders at tt_1v80_27, with the model
mc         make mc                             dc3 over fixed-seed mismatch samples at tt_1v80_27
crossings  make crossings                      the blocks' shortest benches at the corner crossings
core       make core                           DRC, LVS and the loop bench of the drawn FVF core
single     make single                         benches bound at tt_1v80_27 alone (linearity, controller)
=========  ==================================  ===================================================

3.2 Characteristics at every corner
-----------------------------------

The rows bound at every corner are listed in the following table. Where a
bench prints several values at one corner (the FVF loop at three M2
currents, the mirror in both DAC states), the table gives the one nearest
its limit. Limits from hensd.limits.toml are locked and are never edited,
and those from hensd.toml are the project's own. Every second-order row is
listed after the first-order row that it repeats, and the rows of stage 2
alone (the mode change, the transfer, stage 2 with order low and the X2
margin) are listed last. The second-order rows are the project's own.

.. include:: datasheet_tables.rst
   :start-after: .. start of table every_corner
   :end-before: .. end of table every_corner

3.3 Characteristics at one corner
---------------------------------

The rows bound at the typical corner alone, over mismatch samples or with
no analog corner are listed in the following table. Stretch rows are
printed and gate nothing. The controller's rows come from Icarus (RTL) and
from the OpenROAD flow on sky130hd at its slow and fast corners with a 5 %
derate, and no analog corner bears on them, so their corner reads none.

.. include:: datasheet_tables.rst
   :start-after: .. start of table one_corner
   :end-before: .. end of table one_corner

3.4 Bench figures
-----------------

The benches print further figures that no limit binds.
They are listed in the following table. Gain is the slope of the ones
density against vin, and offset is the input at which the fitted line
crosses a density of 1/2.

.. include:: datasheet_tables.rst
   :start-after: .. start of table operating
   :end-before: .. end of table operating

The benches of the second-order mode print the figures of the following
table. dc3_order2 is dc3 with order high. The mode_change bench raises order
64 clocks after the clock starts and lowers it 256 clocks later, at
vcm + 50 mV, and counts the clocks until the density over 32 clocks is within 0.05 of its
settled value. The transfer, mirror_order2 and fvf_loop_order2 benches run
the transfer and stage 2 alone.

.. include:: datasheet_tables.rst
   :start-after: .. start of table operating_order2
   :end-before: .. end of table operating_order2

3.5 Supply rejection and the sensor bias
----------------------------------------

The supply bench reads the supply rejection of the continuous-time path as
the ratio of the vin to y and vdd to y transfers, with y held at vref, vin
frozen at the level that gives M2 its mean current, and the bit held low or
high. The vcm_load bench runs the whole modulator at vcm - 0.1 V, vcm and
vcm + 0.1 V with vcm unloaded, sourcing 75 nA and sinking 75 nA, and reads
each window's density from the integrator's charge balance over 256 clocks.
The vcm_buffer bench reads the peaking of the vcm output impedance against
that of its load capacitance alone. The return_level bench reads the DAC's
return level just before each plate edge, with the plate idle, after
alternating bits and after runs of four. The figures of these benches, from
the ``signoff run`` of a clean clone of 1c3172a on 2026-12-24 (FVF core,
input stage and DAC extracted, the other blocks schematics), are listed in
the following table.

===============================================  ============  ============  ============  ==========
Figure                                           tt_1v80_27    ss_1v62_m20   ff_1v98_85    Limit
===============================================  ============  ============  ============  ==========
Supply rejection, 100 Hz to 10 kHz, bit low      54.1 dB       44.9 dB       55.1 dB       40 dB
Supply rejection, 100 Hz to 10 kHz, bit high     52.8 dB       46.6 dB       53.4 dB       40 dB
Supply rejection at 1 MHz, bit low               36.0 dB       42.7 dB       33.4 dB       30 dB
Supply rejection at 1 MHz, bit high              37.1 dB       41.3 dB       34.8 dB       30 dB
Change of vcm per volt of vdd, 100 Hz            0.91 mV/V     5.34 mV/V     0.54 mV/V
DAC return level                                 0.571 V       0.624 V       0.510 V
Return level spread with the bit pattern         0.047 mV      0.059 mV      0.048 mV      1 mV
Largest density change, vcm loaded by 75 nA      0.0027        0.0018        0.0041        0.01
vcm shift, sourcing and sinking 75 nA (mV)       -0.47, 0.29   -0.44, 0.28   -0.55, 0.32
vcm output peaking, 4.7 pF to 22 pF              1.16          1.21          1.14          1.3
===============================================  ============  ============  ============  ==========

The DAC's return plate swings between vss and the return level, which a
follower from vdd sets from a replica branch referred to vss, so neither
the supply nor the transition density moves the charge that the plate
returns to node A. vcm may source or sink 75 nA and
must see between 4.7 pF and 22 pF. Its replica sources at most its 0.125 uA
of bias, so from the supply ramp 22 pF takes up to about 90 us to reach its
level.

A 10 mV tone on vdd through the whole modulator at tt_1v80_27 (``make
ripple`` on 2026-12-24, 4096 clocks at vcm + 0.05 V, first order) was read
in the bitstream's spectrum. The tone in band (5625 Hz) read -67.9 dBFS,
57 uVrms at the input, under the neighbouring floor of -64.9 dBFS. The tone
5.6 kHz under the clock frequency read -65.9 dBFS, 72 uVrms at the input,
10.4 dB over its neighbour, so supply ripple near the clock frequency
aliases into the band. Before the vcm replica and with the plate on bit_b
the same run read -79.3 dBFS and -134.8 dBFS. The same deck without the
tone reads -79.9 dBFS at that bin, and an equivalent run whose time steps
differ read -80.8 dBFS with the tone, so the aliased level depends by 15 dB
on the bit pattern near a density of 5/8.

3.6 Mismatch
------------

The mismatch run repeats dc3 at tt_1v80_27 over fixed-seed samples of
device mismatch. Its figures are listed in the following table, with the
sample standard deviation of the offset.

.. include:: datasheet_tables.rst
   :start-after: .. start of table mismatch
   :end-before: .. end of table mismatch

4 Noise
=======

Noise is an estimate. ngspice has no periodic noise analysis, and its
devices are silent in transient, so the noise bench runs .noise on the
continuous-time path with y held at vref by a servo outside the IP and vin
set for the mean current of M2. It runs once for each DAC state, and the
row takes the noisier one. Input-referred noise from 20 Hz to 10 kHz is the
row of section 3.2.

The noise by device group is listed in the following table, in uVrms
input-referred from 10 Hz to 10 kHz (the sweep of the bench), split into its
thermal and flicker parts, in the noisier DAC state at each corner. The
extraction numbers the devices of the core anew, so the generator places
each one by its nets (M2 units reach x, M3 units x3, M7 feeds y and IB
a_drive). The share is that of each group in the noise power at the
noisiest corner.

.. include:: datasheet_tables.rst
   :start-after: .. start of table noise_budget
   :end-before: .. end of table noise_budget

The devices of the FVF core carry most of the noise. The 3:1 mirror refers
the current noise of M3 and M7 to the input with three times the weight of
M2's, which makes M3 the largest source and M7 the largest thermal one
after it.

.. figure:: plots/noise.png
   :width: 600px

   Input-referred noise density at the three corners, in the noisier DAC
   state (corners run, extracted core, .noise estimate). Plotted by
   ``python3 -m hensd.datasheet`` from noise_spectrum_0 and noise_spectrum_1
   of the noise bench.

5 Transfer curve and linearity
==============================

The transfer curve at the three corners is shown below, against the ideal
line through d = 1/2 at vcm with a slope of 1/(0.4 V). The dc3 bench counts
ones over 256 clocks at vcm and vcm +/- 0.1 V, and the range bench does the
same at vcm +/- 0.14 V. The first level follows 64 discarded clocks and
each later one 32. Their deviations from a straight line through their own
points, and the five-level deviation over 512 clocks at typical, are rows
of section 3.

The slope follows the resistor corner, because the input current is
(vin - X)/R while the DAC current is set by ibias. Resistors are low at
ss_1v62_m20, so the slope is steeper there and the full scale narrower, and
the opposite holds at ff_1v98_85. The density error row measures this
gain error together with the offset, while the deviation rows measure the
bow that is left.

.. figure:: plots/transfer.png
   :width: 600px

   Ones density against vin - vcm at the three corners (top) and its
   difference from the ideal line (bottom), from the dc3 and range benches
   of the corners run with the extracted core. Plotted by
   ``python3 -m hensd.datasheet``.

6 Dynamic performance
=====================

6.1 Model
---------

SNDR is taken from the model, because a record long enough for it would take
too long on transistors. The model steps the loop once a clock. Its
parameters come from block benches run by the model bench at the same
corner and on the same netlists: the integrator current against the input
current over the full range in both DAC states (mirror), the resistance and
capacitance at y, the charge into y at each DAC transition after runs of 1,
4 and 16 clocks (iref_dac_tran), the comparator's offset and hysteresis
(comparator_tran), and the input-referred noise density (noise), which is
added to the input with a fixed seed. The block benches use the extracted
core.

In the second-order mode the model adds stage 2 and decides on y2. The
transfer bench gives the current into X2 against y1 - vref, the
mirror_order2 bench the current into y2 in both DAC2 states, and DAC2 puts
its current straight into y2. Each FVF passes its mirror current to its y
through one pole at its loop crossover (fvf_loop and fvf_loop_order2, M2 at
its mean current). Both orders run on the same input noise.

Each point of the sweep is a sine in bin 25 of a record of 2^16 clocks
(977 Hz), windowed by a Blackman-Harris window. SNDR is the power of the
signal's lobe against all other power from bin 4 to the 10 kHz band edge. A
point counts as stable while y1 and y2 stay within 0.3 V of vref and its
SNDR lies no more than 20 dB under a line of unit slope through the points
at or below -20 dBFS. The model's figures in both orders are listed at each
corner in the following table, from the model run. The integrator ranges
are the least and greatest y - vref at the amplitude of the peak.

.. include:: datasheet_tables.rst
   :start-after: .. start of table model
   :end-before: .. end of table model

The SNDR against input amplitude at the three corners and in both orders is
shown below, with the limits and the stretch row. At full scale the loop
overloads and the SNDR collapses.

.. figure:: plots/sndr.png
   :width: 600px

   SNDR in the 10 kHz band against the input amplitude in dB of the nominal
   full scale (0.2 V), from sweep.csv (first order, solid) and
   sweep_order2.csv (second order, dashed) of the model run at each corner.
   Plotted by ``python3 -m hensd.datasheet``.

The output spectra of the model at the peak amplitude of each order at
typical are shown below, with the band edge marked. Above the band the
quantization noise rises at 20 dB per decade in the first-order mode and at
40 dB per decade in the second-order mode, as the order of the noise
shaping gives.

.. figure:: plots/spectrum.png
   :width: 600px

   Spectra of the bitstream as +/-1 at tt_1v80_27, first order (top) and
   second order (bottom), in dB of a full-scale sine in one bin, from
   spectrum.csv and spectrum_order2.csv of the model run. The first four
   bins, the window's lobe around DC, are left out of the plot as of the
   SNDR. Plotted by ``python3 -m hensd.datasheet``.

6.2 Transistor sine runs
------------------------

The DC rows cannot see the second stage, so the spectrum run checks the
model against the transistors with a sine. In each order the whole
modulator runs a -6 dBFS sine in bin 9 of 4096 counted clocks at
tt_1v80_27, and the model runs the same input from the transistor run's
state, with the loop parameters read in the same run. ngspice's devices
are silent in transient, so the model runs without its input noise here.
Both bitstreams are windowed and measured as in section 6.1. On 4096 clocks
the signal's lobe covers bins 5 to 13 of the 16 in the band, so these
figures count bins 4 and 14 to 16 alone. They compare the model with the
transistors and are not the SNDR of the band. The results,
from ``make spectrum`` on 2026-12-24 with the drawn input stage and DAC,
are listed in the following table. Without input noise a first-order
loop's in-band spectrum is set by its idle tones, which the two bitstreams
do not share, and the 9.3 dB gap of the first-order run was not analysed.

.. include:: datasheet_tables.rst
   :start-after: .. start of table sine
   :end-before: .. end of table sine

.. figure:: plots/sine_runs.png
   :width: 600px

   Spectra of the transistor and model bitstreams of the spectrum run at
   tt_1v80_27, first order (top) and second order (bottom), from
   spectrum.csv of the spectrum_order1 and spectrum_order2 benches, with
   the extracted core. Plotted by ``python3 -m hensd.datasheet``.

7 Test mode
===========

7.1 Protocol
------------

A production tester checks the modulator through one serial pin. It holds
win_lo and win_hi, raises test and waits for the frame on sout. test also
switches the modulator's input to the mid-rail tap, whose divider and R
place the input well inside full scale at every corner (section 3.4), so one
count tests gain and offset together.

test is asynchronous and passes a two-flop synchroniser on the free-running
clock. The rest of the controller runs on a gated clock, whose gate is
enabled by the synchronised test or by a busy state. While it is idle, only
the synchroniser is clocked, and while it is busy the gate stays open until
the controller has seen test fall. Every step of a test is timed from the
rising clk edges after test rises, as listed in the following table. sout
and pass are flops that change just after the edge named, and bit_in is
sampled on the rising edge, half a period after hensd moved it.

===========================================  ================================
Step                                         Rising clk edge after test rises
===========================================  ================================
test sampled by the first synchroniser flop  1
synchronised test high                       2
controller leaves idle                       3
settling, bit_in ignored (64 clocks)         4 to 67
ones of bit_in counted (256 clocks)          68 to 323
start bit (1) on sout                        324
count bit 8 (MSB) to bit 0 on sout           325 to 333
pass updated                                 333
sout low again                               334
===========================================  ================================

The frame on sout is a start bit followed by the 9-bit count, MSB first, one
bit a clock. A count of 256 is possible, so the count has 9 bits. pass is
high after the frame while win_lo <= count <= win_hi, and stays so until
test falls. The controller finds test low on the third rising edge after it
falls and then returns to idle, clearing pass, sout and the count. test
falling at any earlier step aborts the test in the same way, and the next
rise of test starts a new one from the synchroniser. rst_n low clears every
flop at once.

7.2 Frame
---------

The test-mode frame at typical is shown below. The testmode bench runs the
whole modulator on transistors together with the controller, which runs in
Icarus through ngspice's d_cosim, with test high from the supply ramp and a
fixed window on win_lo and win_hi. The bench checks the count on sout
against the ones of bit over the counted clocks. Its count at each corner is
in section 3.4, and its difference from the model over the same clocks is
the test-mode row of section 3.2.

.. figure:: plots/testmode.png
   :width: 600px

   clk, test, bit, sout and pass around the frame at tt_1v80_27, read from
   bits.txt of the testmode bench in the corners run. The count in the title
   is decoded from sout at the falling clk edges. Plotted by
   ``python3 -m hensd.datasheet``.

8 Power
=======

The supply power with test low and the test controller idle is listed in
both orders in the following table, with the modulator's
and the idle controller's parts, the voltage at the ibias pin and the least
headroom of the bias family beyond the saturation voltage of its devices.
The power bench runs the modulator once with order low and once with order
high, and adds the same idle controller to each. The power rows of both
orders are bound at typical only, so the sign-off run simulates the power
bench at tt_1v80_27 alone and the other corners read not run. The idle
controller is the flow's routed netlist
in kit cells (its CDL from write_cdl), run in a deck of its own
(bench/controller_idle.spice) at the corner's supply with the modulator's
clock, and its supply power is added
to the modulator's (doc/failures.rst 1.23). In the make corners run of
2026-12-23 its part read highest at ss_1v62_m20: there the kit's model of the pfet_01v8_hvt of W = 0.42 um and
L = 0.5 um, two of which sit in each sky130_fd_sc_hd__dlygate4sd3_1, leaks
37.7 nA while off, and the flow's 11 hold buffers of that cell draw about
0.67 uW of the 0.96 uW (doc/failures.rst 1.24). The same device leaks
2.5e-17 A at tt_1v80_27.

.. include:: datasheet_tables.rst
   :start-after: .. start of table power
   :end-before: .. end of table power

The static current is set by ibias. The ibias diode (0.5 uA), IB (1 uA),
the DAC (1 uA, drawn from vdd in either state), M7 (0.5 uA) and the vgg, vpc
and vref legs (0.25 uA each) draw 3.75 uA in all, or 6.75 uW at 1.8 V, and
the keep-alive of the DAC's dump adds a few tens of nanoamperes. The DAC's return level
adds its 59 nA reference and the follower's standing current of 131 nA to
146 nA, and the plate's own charge is drawn from that level. The comparator, SR latch,
flop and clock cells draw dynamic current and leakage only. The mid-rail
tap draws current only while test is high. With order high, stage 2, the
transfer, DAC2 and the stage 2 bias legs add their static currents from the
vpb2 and vnb2 lines, and with order low they draw only leakage, which the
stage 2 row of section 3.2 bounds.

9 Layout
========

The FVF core (fvf_integrator) is drawn by layout/fvf_integrator.tcl in
Magic, and every bench simulates it from its extracted layout. The M2 and
M3 units form one common-centroid column with a dummy at each end and a
substrate tap row across its middle. M1 and MC3 sit beside the column, IB
and M7 form one matched PMOS row with dummies, and the two MIM units of C
are stacked to the right. The results of the core's own sign-off
configuration (signoff/core.toml) are listed in the following table.

.. include:: datasheet_tables.rst
   :start-after: .. start of table core
   :end-before: .. end of table core

.. figure:: plots/fvf_integrator.png
   :width: 600px

   The drawn fvf_integrator core, plotted in KLayout by
   layout/plot_layout.py from build/layout/fvf_integrator.gds.

The input stage, the DAC and the comparator are drawn too, each by its own
script in layout/ and with its own configuration of kind analog. The input
stage and the DAC are simulated from their extracted layouts in every
whole-modulator bench. The comparator is not yet, because its wiring raises
its power from 0.12 uW to 0.40 uW at tt_1v80_27, which would put the
second-order supply power at 12.68 uW. The results of their configurations
in the clean-clone ``.ci/run`` of 1c3172a, on the extracted layouts, are
listed in the following table. Every block had zero DRC errors and an
LVS match.

==============  ==========  ===========  ===========================  ======================  ========
Block           Area (um2)  Wiring (fF)  Row on the block alone       tt / ss / ff            Limit
==============  ==========  ===========  ===========================  ======================  ========
input_stage     8154        78.1         leaf_input_flatness (%)      0.046 / 0.262 / 0.020   1 max
iref_dac        3950        353          leaf_same_sign (fC)          3.14 / 2.99 / 3.13      3.4 max
comparator      582         75.9         comparator_leaf_decisions    0 / 0 / 0               0 max
==============  ==========  ===========  ===========================  ======================  ========

.. figure:: plots/input_stage_layout.png
   :width: 600px

   The drawn input stage. The divider legs and the input resistor each form
   one row of strips with a dummy strip at each end.

.. figure:: plots/iref_dac_layout.png
   :width: 600px

   The drawn DAC, with the DAC units and the vpb strings in two stacks with
   dummies and the three MIMs in a column on the left.

.. figure:: plots/comparator_layout.png
   :width: 400px

   The drawn comparator, mirrored about its middle line, with the kit's
   nand2 cells of the SR latch.

10 Unmet rows
=============

Every row that is missed at a corner or at a crossing is listed in the
following table with its reason.

.. include:: datasheet_tables.rst
   :start-after: .. start of table unmet
   :end-before: .. end of table unmet

The noise row is out of reach of this front end within the power row. Its
thermal parts alone exceed the limit at tt_1v80_27 and ff_1v98_85
(section 4), and the current noise of
M2, M3 and M7 follows their transconductance at a fixed current, whose
overdrive the headroom sets at ss_1v62_m20 and ff_1v98_85. More gate area
lowers only the flicker part and slows the FVF, which raised the same-sign
DAC charge past its row in the fourth recorded attempt. A lower R with every
current scaled up lowers every term as the square root of R, but the supply
power rises as 1/R. The four recorded attempts and the analysis are in
doc/failures.rst (1.7 and 1.14).

The crossing runs (doc/crossings.rst) cross the supply and temperature of
the locked corners and swap their resistor and capacitor corners. A miss
there is listed and not mended. The miss recorded in doc/failures.rst
(1.19) is at ff_1v98_85 with low resistance and capacitance, where the
excursion of X at each DAC transition loses more charge through the smaller
R, while the charge returned by the DAC's tail capacitor follows the gate
oxide. Its effect on the transfer curve is a bow of about 0.002 in density.

11 Generation
=============

``make datasheet`` runs ``python3 -m hensd.datasheet``, which reads the runs
of section 3.1 under build/ and writes doc/datasheet_tables.rst and the
plots in doc/plots/ except the layout. ``--runs`` points it at another
folder of runs, and ``--model``, ``--spectrum`` and ``--signoff`` at single
runs. Every
missing run, corner or figure is named in an error, an output is written
only when all of its inputs are complete, and the command then fails.
