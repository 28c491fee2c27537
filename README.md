# hensd

hensd is a continuous-time single-bit sigma-delta modulator in SKY130 for a
passive UHF RFID sensor tag. It converts a single-ended MEMS accelerometer
voltage in a 10 kHz band at a 2.56 MHz clock (OSR 128). The loop filter has
no op-amp: a flipped voltage follower (FVF) holds the summing node X as a
virtual ground by local feedback, as in section 2.1 of the chapter "Power
reduction techniques in analogue integrated circuit design, with a compact
op-amp-less CT sigma-delta modulator for passive RFID". A static pin selects
the loop order. With order low (the default) the loop is first order, and
every row of the specification is judged in this mode. With order high a
second FVF integrator of the same cell follows the first, and the loop is
second order.

## 1 Design

The input resistor R (400 kOhm, res_high_po) turns vin into a current into X.
The FVF device M2 carries the bias IB, the input current and the DAC current,
and M3 copies a third of it out of the integrator node y, where M7 adds back
(IB + IREF)/3. The integrating capacitor (2 pF, cap_mim_m3_1) therefore
charges with (IREF - iR - iDAC)/3. A cascode MC3 holds the drain of M3 at the
level of X, so that M2 and M3 see the same drain voltage up to the largest
current. A StrongARM comparator decides on the rising clock edge, and a kit
flop retimes the bit on the falling edge. The bit is 1 when y is below vref,
and while it is 0 the 1 uA DAC feeds X.

```
  vin --[input_stage]-- R 400k --+-- X --------+                     vdd
  tap (test high)                |             M1 (gate vgg)          |
                          iref_dac 1 uA        |               IB ----+
                          into X or dump       +------ A -------------+
                                ^                      |
                              bit_q         M2 (3 units)  M3 (1 unit) + MC3 cascode
                                |                                     |
                   dfxbp_1 (clk_r pulse) <-- SR latch <-- StrongARM <-- y --+-- C 2 pF
                                                         (vref, y, clk_c)   +-- M7
```

The ones density is d = 1/2 + (vin - vcm)/(2 R IREF), about
0.5 + (vin - vcm)/0.4 V at typical. The output vcm, for biasing the sensor,
comes from a replica FVF of its own (a copy of M1 at its current density over
a sink, on a half unit of bias), so a sensor load moves no bias line. It may
source or sink 75 nA and must see 4.7 pF to 22 pF. Over the resistor corners the full scale shrinks
to vcm +/- 0.164 V at ss_1v62_m20, so the guaranteed input range is
vcm +/- 0.14 V.

Two details carry the linearity. When the DAC current enters X, M1 nearly
cuts off and X rises by about 55 mV, while it falls by only 25 mV when the
current leaves, so every transition would lose the same charge through R. A
MIM capacitor of about 230 fF from a return plate to node A lifts A as the
current enters X, so less charge is lost, and a gate capacitor on the DAC
tail, which steps down as the current enters X, returns the rest. The plate
swings between vss and a return level of about 0.57 V, which a follower
sets from a replica branch referred to vss, so supply ripple does not reach
A through it and the level does not move with the transition density. The retiming flop is clocked by a
pulse of under 1 ns at the falling clock edge (clk_r, from an and2b_1 and two
dlygate4sd3_1 cells), so its slave latch is shut for the whole half period
in which the comparator decides.

### 1.1 Second-order mode

In the second-order mode a transfer turns y1 (the y of stage 1) into a
current into X2 of stage 2. It is a degenerated NMOS pair with its other gate
at vref, so that its balance point follows vref, and it draws more current
out of X2 as y1 rises (gm_t near 1.2 uS). Stage 2 is a second fvf_integrator
on a bias line vpb2 of 0.125 uA units, with a vgg2 replica of M1_2 at its
current density. DAC2 steers one 0.125 uA unit straight into y2 while the bit
is 1, against a constant 0.0625 uA sink, so that it bypasses the lag of FVF2.
A second comparator decides on y2 and a kit mux2_1 picks its decision, since
a switch at the first comparator's input moved its trip point through the
kickback. The density of ones is the same function of vin as in the
first-order mode, because stage 1 balances its input against DAC1 on
average. With order low, vpb2 is held at vdd, vgg2, A2 and X2 low, y2 at
vref, and the second comparator's clock is gated off.

```
  y (y1) --[transfer, gm_t]--> X2 --[fvf_integrator, vpb2 units]--> y2 --+-- comparator 2 --+
   vref ----'                                                            |                  |
                                       DAC2 0.125 uA into y2 (bit_q) ----+    mux2_1 (order) --> retiming flop
                                                              comparator 1 on y ----------------+
```

## 2 Blocks

Leaf cells are xschem schematics in xschem/, and everything above them is
hand-written SPICE in spice/. The FVF core is drawn by layout/fvf_integrator.tcl
in Magic. The blocks are listed in the following table.

| Block          | Kind                | Contents |
|----------------|---------------------|----------|
| bias_gen       | xschem leaf         | ibias diode (vpb line), vgg stack and vnb line, vpc stack, vref leg, vcm replica FVF |
| input_stage    | xschem leaf         | vin and tap transmission gates, switched tap divider, 400 kOhm input resistor |
| fvf_integrator | xschem leaf, drawn  | M1, IB, M2 (3 units), M3 with its cascode MC3, M7, 2 pF MIM capacitor |
| iref_dac       | xschem leaf         | four 0.25 uA pfet_01v8_lvt units, cascode, steering switches, tail capacitor, 230 fF return to node A from its own quiet level, dump diode with keep-alive |
| comparator     | xschem leaf         | NMOS StrongARM with reset switches, SR latch of two kit nand2 cells |
| transfer       | xschem leaf         | degenerated NMOS pair on y1 and vref, tails on vnb2, PMOS mirror of gain 2 into X2 |
| stage2_bias    | xschem leaf         | vpb2 diode (0.125 uA units), vgg2 replica stack, vnb2 switch, holds for order low |
| dac2           | xschem leaf         | one 0.125 uA vpb2 unit steered into y2 or a dump, 0.0625 uA sink on y2 |
| order_switches | xschem leaf         | y2 held at vref, A2 and X2 held low, while order is low |
| hensd          | SPICE               | the leaves, a second fvf_integrator and comparator for stage 2, kit delay, and2b, and2 and mux2 cells for the clocks and the decision, dfxbp_1 retiming flop, output buffer |
| test_controller | SystemVerilog      | test-mode synchroniser, clock gate, settling timer, ones counter, serial frame, window compare |

The top-level ports are listed in the following table.

| Port   | Direction     | Function |
|--------|---------------|----------|
| vdd    | supply        | 1.62 V to 1.98 V |
| vss    | supply        | ground |
| vin    | analog input  | sensor voltage, vcm +/- 0.14 V guaranteed |
| vcm    | analog output | replica of the level of X, 75 nA either way, 4.7 pF to 22 pF |
| ibias  | bias input    | 0.5 uA drawn out of the pin |
| clk    | digital input | 2.56 MHz modulator clock |
| test   | digital input | selects the mid-rail tap as input |
| order  | digital input | static, high selects the second-order loop |
| bit    | digital output| retimed bitstream |

The test controller (rtl/test_controller.sv) sits beside hensd on the same
clk, test and bit. Its ports are listed in the following table.

| Port        | Direction | Function |
|-------------|-----------|----------|
| clk         | input     | modulator clock, free-running |
| rst_n       | input     | asynchronous reset, active low |
| test        | input     | asynchronous, starts a test while high |
| bit_in      | input     | hensd's bit, sampled on the rising edge |
| win_lo[8:0] | input     | lowest passing count, static while test is high |
| win_hi[8:0] | input     | highest passing count, static while test is high |
| sout        | output    | start bit and count, MSB first, one bit a clock |
| pass        | output    | high while win_lo <= count <= win_hi, after the frame |

## 3 Results

The following table gives the figures at the three corners in the
first-order mode, with the FVF core, the input stage and the DAC extracted
from their layouts (capacitance only) and the other blocks as schematics
with estimated wire loads. Noise is a .noise estimate of the continuous-time
path. Every figure comes from the `signoff run` of `.ci/run` on a clean
clone of 1c3172a on 2026-12-24. That run simulates the power bench at
tt_1v80_27 alone, where its rows bind.
doc/datasheet.rst carries the same figures with the run of each.

| Figure                                          | tt_1v80_27          | ss_1v62_m20         | ff_1v98_85          | Limit                 | Bench         |
|-------------------------------------------------|---------------------|---------------------|---------------------|-----------------------|---------------|
| Densities at vcm - 0.1 V, vcm, vcm + 0.1 V      | 0.246, 0.500, 0.746 | 0.188, 0.488, 0.797 | 0.301, 0.500, 0.711 |                       | dc3           |
| Density error against 0.5 + (vin - vcm)/0.4 V   | 0.004               | 0.063               | 0.051               | 0.05 at tt, 0.1       | dc3           |
| Three-level deviation, 256 clocks               | 0.0026              | 0.0026              | 0.0039              | 0.02                  | dc3           |
| Model against transistors, largest density difference | 0.0039        | 0                   | 0.0078              | 0.01                  | dc3           |
| Deviation at vcm +/- 0.14 V, 256 clocks         | 0.0026              | 0.0013              | 0.0013              | 0.02                  | range         |
| Least distance from 0 or 1 at vcm +/- 0.14 V    | 0.148               | 0.059               | 0.207               | at least 0.02         | range         |
| Input noise, 20 Hz to 10 kHz, .noise estimate   | 68.7 uVrms          | 58.3 uVrms          | 79.4 uVrms          | 40 uVrms              | noise         |
| Peak SNDR in 10 kHz, model                      | 53.3 dB at -4 dBFS  | 53.7 dB at -5 dBFS  | 52.0 dB at -1.5 dBFS | at least 50 dB       | model         |
| FVF phase margin, worst of three M2 currents    | 80.7 deg            | 80.9 deg            | 80.1 deg            | 45 deg                | fvf_loop      |
| FVF crossover over the three M2 currents        | 0.60 to 1.04 MHz    | 0.63 to 1.22 MHz    | 0.56 to 0.75 MHz    |                       | fvf_loop      |
| Supply power, test logic idle                   | 8.81 uW             | not run             | not run             | 12 uW at tt           | power         |
| of which the idle controller                    | 0.39 uW             | not run             | not run             |                       | power         |
| Bias-family headroom beyond Vdsat               | 0.18 V              | not run             | not run             |                       | power         |
| Test-mode count of 256, sent on sout            | 190                 | 177                 | 201                 |                       | testmode      |
| Test-mode count against the model               | 0                   | 1                   | 1                   | 6 counts              | testmode      |
| Clocks to recover from 1.5 times full scale     | 19                  | 18                  | 22                  | 64                    | overload      |
| Mirror slope error, full scale, both DAC states | 0.10 %              | 0.19 %              | 0.62 %              | 1.5 %                 | mirror        |
| Mirror bend, share of the full-scale current    | 0.016 %             | 0.013 %             | 0.15 %              | 1 %                   | mirror        |
| Same-sign charge per DAC transition             | 0.85 fC             | 0.31 fC             | 0.50 fC             | 2 fC                  | iref_dac_tran |
| Charge beyond the ideal step, entering X        | 6.1 fC              | 5.8 fC              | 5.9 fC              | 10 fC                 | iref_dac_tran |
| bit_q edges away from the falling clock edge    | 0                   | 0                   | 0                   | 0                     | timing        |
| Flop slave closed before the comparator decides | 195.2 ns            | 195.3 ns            | 195.2 ns            | at least 5 ns         | timing        |
| Comparator resolve time                         | 6.8 ns              | 26.2 ns             | 3.0 ns              | 100 ns                | comparator_tran |

The second-order rows are listed in the following table, from the same run.
The SNDR of the model in this mode holds both stages' block figures and
each FVF's lag.

| Figure                                          | tt_1v80_27          | ss_1v62_m20         | ff_1v98_85          | Limit                 | Bench           |
|-------------------------------------------------|---------------------|---------------------|---------------------|-----------------------|-----------------|
| Densities at vcm - 0.1 V, vcm, vcm + 0.1 V      | 0.250, 0.492, 0.742 | 0.191, 0.488, 0.793 | 0.293, 0.504, 0.711 |                       | dc3_order2      |
| Density error against 0.5 + (vin - vcm)/0.4 V   | 0.008               | 0.059               | 0.043               | 0.1                   | dc3_order2      |
| Three-level deviation, 256 clocks               | 0.0026              | 0.0026              | 0.0013              | 0.02                  | dc3_order2      |
| Model against transistors, largest density difference | 0.0039        | 0                   | 0.0039              | 0.01                  | dc3_order2      |
| Peak SNDR in 10 kHz, model                      | 61.5 dB at -5 dBFS  | 62.5 dB at -5 dBFS  | 57.4 dB at -6 dBFS  | at least 60 dB        | model           |
| Largest stable amplitude, model                 | -0.5 dBFS           | -2 dBFS             | 0 dBFS              |                       | model           |
| Supply power, test logic idle                   | 11.91 uW            | not run             | not run             | 12 uW at tt           | power           |
| Clocks to recover from 1.5 times full scale     | 33                  | 30                  | 37                  | 128                   | overload_order2 |
| Clocks to settle after order rises, falls       | 15, 0               | 17, 0               | 2, 0                | 128                   | mode_change     |
| Stage 2 FVF phase margin, worst of three M2_2 currents | 78.0 deg     | 78.3 deg            | 77.0 deg            | 45 deg                | fvf_loop_order2 |
| Transfer gm_t at vref, inverting sense          | 1.21 uS             | 1.35 uS             | 1.07 uS             | 0.8 to 2.4 uS         | transfer        |
| Transfer balance against vref                   | 2.1 mV              | 3.1 mV              | 4.6 mV              | +/- 30 mV             | transfer        |
| Transfer and stage 2 current with order low     | 0.05 nA             | 0.03 nA             | 3.7 nA              | 50 nA                 | transfer        |
| X2 margin beyond Vdsat at the extremes of M2_2  | 154 mV              | 142 mV              | 67 mV               | at least 30 mV        | mirror_order2   |

The peak SNDR of the second-order mode misses the project's 60 dB at
ff_1v98_85, with 57.4 dB at -6 dBFS. The input noise there (79 uVrms) allows
59.0 dB at -6 dBFS and 60.0 dB at -5 dBFS, and above that a second harmonic
limits the SNDR. It comes from a slope of the mirror's integrator current
that differs by 0.68 % between the two DAC states, not from the transfer's
range: in the model, before the return plate moved, an ideal linear
transfer gave 57.2 dB and equal mirror slopes gave 61.9 dB at -2.5 dBFS
(doc/failures.rst 1.32). The row stands in signoff/pending.

The limits of the specification are those of signoff/hensd.limits.toml. The
others are rows of the project's own in signoff/hensd.toml. The power of
the idle controller comes from its routed netlist (the flow's CDL) in a
deck of its own, at the corner's supply and with the modulator's clock, and
is added to the modulator's (doc/failures.rst 1.23). The flow keeps
dlygate4sd3_1 out of its hold repair, whose pfet_01v8_hvt bin leaked
37.7 nA per cell at ss_1v62_m20 in the kit's model (doc/failures.rst 1.24
and 1.26).

Over 8 fixed-seed mismatch samples at tt_1v80_27 (the same clean-clone
`signoff run`) the density error of dc3 was at most 0.035 against the limit
of 0.1, and the input offset had a mean of 4.4 mV and a sigma of 5.2 mV.
With the input stage and the DAC as schematics (the run of 8c5e346) the
same samples read 0.012, 1.4 mV and 2.1 mV. The cause of the wider spread
with the extracted blocks was not analysed. The
samples skip the hold phase, so the model is compared with the transistors
at the corners only. The five-level linearity at tt_1v80_27 read 0.0014
against 0.01, with 0 failed checks and 0 unknown outputs in the
controller's Icarus benches and setup and hold slack of 9.14 ns and 0.11 ns
from the flow, in the same run.

Each block's shortest bench was also run at the crossings of the corners
(`make crossings` on 2026-12-24, with the drawn input stage and DAC, doc/crossings.rst):
slow and cold at 1.98 V, fast and hot at 1.62 V, and both with the resistor
and capacitor corners swapped. Every row held. The same-sign DAC charge read
0.70 fC at ff_1v98_85 with low resistance and capacitance, 0.65 fC at
ff_1v98_85 and 1.62 V, and 0.72 fC at ss_1v62_m20 with high, and the first
of these is a row of bench/crossings.toml.

The transistor sine runs (`make spectrum` on 2026-12-24, with the drawn
input stage and DAC) read an SNDR of 58.2 dB against the model's 67.5 dB
over bins 4 and 14 to 16 of the band in the first-order mode and 68.6 dB
against 72.6 dB in the second-order mode (doc/datasheet.rst section 6.2).

The supply rejection and the sensor bias are listed in the following table,
from the same clean-clone `signoff run`. The supply rejection is the ratio of the
vin to y and vdd to y transfers with y held at vref, a small-signal figure
of the continuous-time path. The vcm load is 75 nA drawn from vcm or pushed
into it, and the density change is read from the integrator's charge
balance over each 256-clock window.

| Figure                                          | tt_1v80_27          | ss_1v62_m20         | ff_1v98_85          | Limit                 | Bench         |
|-------------------------------------------------|---------------------|---------------------|---------------------|-----------------------|---------------|
| Supply rejection, 100 Hz to 10 kHz, bit low, high | 54.1 dB, 52.8 dB  | 44.9 dB, 46.6 dB    | 55.1 dB, 53.4 dB    | at least 40 dB        | supply        |
| Supply rejection at 1 MHz, bit low, high        | 36.0 dB, 37.1 dB    | 42.7 dB, 41.3 dB    | 33.4 dB, 34.8 dB    | at least 30 dB        | supply        |
| Change of vcm per volt of vdd, 100 Hz           | 0.91 mV/V           | 5.34 mV/V           | 0.54 mV/V           |                       | supply        |
| DAC return level                                | 0.571 V             | 0.624 V             | 0.510 V             |                       | return_level  |
| Return level spread with the bit pattern        | 0.047 mV            | 0.059 mV            | 0.048 mV            | 1 mV                  | return_level  |
| Largest density change with 75 nA on vcm        | 0.0027              | 0.0018              | 0.0041              | 0.01                  | vcm_load      |
| vcm shift, sourcing and sinking 75 nA           | -0.47 mV, +0.29 mV  | -0.44 mV, +0.28 mV  | -0.55 mV, +0.32 mV  |                       | vcm_load      |
| vcm output peaking, 4.7 pF to 22 pF             | 1.16                | 1.21                | 1.14                | 1.3                   | vcm_buffer    |

The DAC return capacitor no longer hangs from bit_b, which the flop holds at
vdd while the bit is low and which gave 13 dB to 19 dB at 1 MHz. Its plate
swings between vss and the return level, which a follower sets from a
replica branch referred to vss, so the level settles back to the same value
after every plate edge whatever the transition density (doc/failures.rst
1.33 and 1.39).

A 10 mV tone on vdd through the whole modulator at tt_1v80_27 (`make
ripple` on 2026-12-24, on the design as built, 4096 clocks at vcm + 0.05 V)
reads worse than the small-signal rows suggest. In band (5625 Hz) the tone
read -67.9 dBFS, 57 uVrms at the input, which lies under the neighbouring
floor of -64.9 dBFS and so bounds the tone rather than resolving it. 5.6 kHz
under the clock frequency it read -65.9 dBFS, 72 uVrms at the input and
10.4 dB over its neighbour, so supply ripple near the clock now aliases into
the band. The run of 2026-12-23, before the vcm replica and with the plate
on bit_b, read -79.3 dBFS and -134.8 dBFS. Both changes lie between the two
runs. The same deck without the tone reads -79.9 dBFS at that bin, but an
equivalent run whose time steps differ read -80.8 dBFS with the tone, so the
aliased level moves by 15 dB with the bit pattern near a density of 5/8, and
the shares of the two changes are not separated. The finding is open
(doc/design_review.rst R42, doc/failures.rst 1.40).

The noise row is not met, and doc/failures.rst (1.7 and 1.14) gives the four
recorded attempts and the analysis of its floor, and doc/noise/ holds a record
file for each attempt. The stretch rows (56 dB of
SNDR and 20 uVrms of noise at typical) are not met either. signoff/pending
lists every row that is open, and `make test` prints it.

## 4 Model

hensd/model.py steps the loop once a clock. The comparator decides on y
against its trip point, which moves by the hysteresis with the last
decision, and the DAC takes the decision half a clock later. The integrator
current in each DAC state comes from the mirror bench's curve of current
into y against input over the full scale, which holds the mirror ratio, its
bend, the bias-removal error and the DAC current. A DAC transition adds the
charge that the DAC bench reads for the run length that it ends, the leak is
Ro C at y, and the input carries seeded noise with the noise bench's
input-referred density, a .noise estimate. The model bench (`make model`)
runs the mirror, iref_dac_tran, comparator_tran and noise benches at its
corner, then a 2^16-clock record of a coherent 977 Hz sine at 18 amplitudes,
and prints the peak SNDR in 10 kHz from a Blackman-Harris spectrum.

In the second-order mode the model adds stage 2 and the comparator decides
on y2. The transfer curve gives the current into X2 against y1 - vref, the
mirror curve of stage 2 the current into y2, and DAC2 puts its current straight
into y2, with its own charge by run length. Each FVF passes its mirror current
to its y through one pole at its loop crossover (the lag), and a lag of zero
gives the first-order model exactly. Stage 1 is solved exactly over each half
clock, and stage 2 is stepped four times a half clock along y1. A sweep point
counts as stable while y1 and y2 stay within 0.3 V of vref and its SNDR lies
no more than 20 dB under a line of unit slope through the points at or below
-20 dBFS.

dc3 compares the model with the transistors on the same run. After the three
counted windows the deck holds y through 1 kOhm and steps vin, y and test
(hensd/hold.py), so the integrator current in both DAC states, the charge by
run length, Ro and C at y, the comparator's trip points and the tap are read
on the same netlist and mismatch draw. Each model window starts from the
transistor run's y and last bit. testmode counts with the model over the
controller's own window in the same way, with the tap taken as the input
that gives its integrator currents.

The model bench also runs fvf_loop, fvf_loop_order2, transfer and
mirror_order2 for the lags and stage 2. dc3_order2 runs dc3 with order high
and lowers order one clock before its hold phase, so stage 1's figures come
from the same run and stage 2's from those block runs at the corner, which
share no mismatch draw with it.

The model's figures at each corner are listed in the following table, from
`signoff sim` of the model bench (as `make model` runs it) and `make corners`
on 2026-12-23, the model on the design as built. The input noise of the model
is the .noise estimate of the noise bench, averaged over both DAC states.

| Figure                                        | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|-----------------------------------------------|-----------:|------------:|-----------:|
| Peak SNDR in 10 kHz, first order              |    52.7 dB |     52.9 dB |    51.8 dB |
| Amplitude of the peak, first order            |    -4 dBFS |     -5 dBFS |  -1.5 dBFS |
| Peak SNDR in 10 kHz, second order             |    61.6 dB |     61.6 dB |    57.1 dB |
| Amplitude of the peak, second order           |    -5 dBFS |     -5 dBFS |    -6 dBFS |
| Largest stable amplitude, second order        |  -0.5 dBFS |     -2 dBFS |     0 dBFS |
| Input noise in the model, 20 Hz to 10 kHz     | 68.6 uVrms |  58.2 uVrms | 79.3 uVrms |
| Largest density difference from dc3           |     0.0039 |      0.0039 |     0.0039 |
| Largest density difference from dc3_order2    |          0 |      0.0039 |          0 |
| Test-mode count difference                    |          0 |           0 |          1 |

Because the DC rows cannot see the second stage, `make spectrum` runs a
coherent sine of 4096 clocks at -6 dBFS (5.6 kHz, bin 9) on transistors at
tt_1v80_27 in each mode, after the discarded clocks, and the model's
bitstream for the same input and length from the transistor run's state.
Both come without input noise, because ngspice's devices are silent in
transient. The results of `make spectrum`'s runs on 2026-12-24, with the
drawn input stage and DAC, are listed in the following table, and
doc/plots/sine_runs.png plots them.

| Loop order | SNDR over bins 4 and 14 to 16, transistors | SNDR over bins 4 and 14 to 16, model | Ones density, transistors and model |
|-----------:|-------------------------------------------:|-------------------------------------:|------------------------------------:|
| 1          |                                    58.2 dB |                              67.5 dB |                      0.4959, 0.4961 |
| 2          |                                    68.6 dB |                              72.6 dB |                      0.4959, 0.4956 |

Earlier runs of the same benches read 58.9 dB against 56.2 dB (before the
vcm replica), 61.7 dB against 57.8 dB (with it) and 61.4 dB against 57.8 dB
(before the return plate moved) in the first-order mode. Without input
noise a first-order loop's in-band spectrum is set by its idle tones, which
the two bitstreams do not share, and the 9.3 dB gap of the latest run was
not analysed.

The first-order SNDR fell from 55.4 dB to 52.7 dB at tt_1v80_27 when the
model took each FVF's lag and the DAC return through node A, and is held by
the shaped quantization noise and its tones more than by the input noise. A
planted fault (tests/faults/mct_length.patch) enters the DAC tail capacitor
at L = 12.1 um instead of 2.1 um, and the first-order peak SNDR then falls
to 47.5 dB at tt_1v80_27 and 49.4 dB at ff_1v98_85 (`signoff sim` of the
model bench on a patched copy). A second planted fault
(tests/faults/transfer_sense.patch) swaps the gates of the transfer pair,
which the transfer bench's row transfer_gain catches.

## 5 Test mode and logic

While test is high, the input stage switches vin off and drives X from a
divider tap, which puts the density between 0.69 and 0.78 over the corners. The controller samples test
through two flops on the free-running clock, leaves idle on the third rising
edge, waits 64 clocks for the tap and the loop to settle, and counts the
ones of bit over the next 256 clocks (rising edges 68 to 323 after test
rises). It then sends a start bit and the 9-bit count on sout, MSB first,
one bit a clock, and holds pass while win_lo <= count <= win_hi. test low
returns it to idle and clears pass, sout and the count. The clock gate of the
sequencer is enabled by the synchronised test or by a busy state, so only
the synchroniser is clocked while idle.

The logic's figures are listed in the following table, from `make single`
on 2026-12-23 and, for the flow, `make selftest-flow` after dlygate4sd3_1 was
kept out of the hold repair. The flow is the stock OpenROAD flow on sky130hd
(flow/run.sh), with the slow and fast Liberty corners and a 5 % derate.

| Figure                                   | Value            | Limit |
|------------------------------------------|------------------|-------|
| Failed checks of the Icarus bench        | 0                | 0     |
| Unknown outputs after reset              | 0                | 0     |
| Worst setup slack, slow and fast         | 9.14 ns, 9.77 ns | 0     |
| Worst hold slack, slow and fast          | 0.39 ns, 0.11 ns | 0     |
| Routing, antenna and electrical violations | 0              | 0     |

The worst setup path is the 10 ns input delay set on test into the first
synchroniser flop. In the whole-modulator testmode run the controller runs in
Icarus through ngspice's d_cosim, its count on sout equals the ones of bit
over its window exactly, and pass follows the window (150 to 240).

## 6 Noise budget

The following table splits the input-referred noise by device group into its
thermal and flicker parts, in uVrms from 10 Hz to 10 kHz, with the DAC feeding
X. It comes from `signoff sim signoff/hensd.toml noise --schematic` on
2026-12-23, a .noise estimate on the schematic netlists, because the devices of
the extracted core lose their names. The total from 20 Hz to 10 kHz on the
extracted core is in section 3.

| Group             | tt thermal | tt flicker | ff thermal | ff flicker | ff share |
|-------------------|-----------:|-----------:|-----------:|-----------:|---------:|
| M3                |       26.9 |       49.9 |       33.0 |       55.3 |   54.9 % |
| M2                |       15.5 |       28.6 |       19.0 |       32.0 |   18.4 % |
| M7                |       23.2 |       11.4 |       28.5 |       12.6 |   12.9 % |
| vgg and vcm stack |       11.2 |       12.1 |       13.6 |       13.4 |    4.8 % |
| IB                |       11.9 |        5.9 |       14.8 |        6.5 |    3.4 % |
| DAC               |       10.7 |        4.9 |       13.2 |        5.5 |    2.7 % |
| input resistor    |        8.6 |        0.0 |       10.2 |        0.0 |    1.4 % |
| M1                |        2.9 |        5.7 |        3.6 |        6.6 |    0.8 % |
| ibias diode       |        5.2 |        2.6 |        6.8 |        2.9 |    0.7 % |
| total             |       44.6 |       60.7 |       54.8 |       67.4 |          |

M3 and M7 cost three times their share because of the 3:1 mirror, and the
thermal parts alone exceed the 40 uVrms of the specification at every corner.

## 7 Drawn blocks

Four leaves are drawn, each by a short Magic script in layout/ (`make layout`
draws them all), and each has a configuration of kind analog in signoff/ with
DRC, LVS and one row on that block alone. The FVF core, the input stage and
the DAC take their layout keys in signoff/hensd.toml, so every whole-modulator
bench simulates their extracted netlists (capacitance only). The drawn
comparator is not listed there yet, because its wiring puts the second-order
supply power over its row (doc/failures.rst 1.45). bias_gen, stage2_bias,
transfer, dac2 and order_switches are not drawn, and stand in signoff/pending.

The drawn blocks are listed in the following table. Areas, wiring and rows
come from the `signoff run` of each configuration in `.ci/run` on a clean
clone of 1c3172a, on the extracted layouts.

| Block          | Area (um2) | Wiring (fF) | Matching                                                      | Row on the block alone                         | tt / ss / ff          | Limit      |
|----------------|-----------:|------------:|---------------------------------------------------------------|------------------------------------------------|-----------------------|------------|
| fvf_integrator | 3500       | 257         | M2 and M3 in one common-centroid column with dummies          | core_phase_margin (deg)                        | 75.1 to 79.7          | 45 min     |
| input_stage    | 8154       | 78.1        | input resistor and divider legs each in one array with dummy strips | leaf_input_flatness (%)                  | 0.046 / 0.262 / 0.020 | 1 max      |
| iref_dac       | 3950       | 353         | four DAC units in one stack with dummies, the vpb strings beside them | leaf_same_sign (fC)                      | 3.14 / 2.99 / 3.13    | 3.4 max    |
| comparator     | 582        | 75.9        | input and latch pairs interleaved, mirrored wiring with twists | comparator_leaf_decisions                      | 0 / 0 / 0             | 0 max      |

Every block reads zero DRC errors in KLayout's deck and Magic's full rules
and an LVS match. The leaf same-sign row reads the charge into a held
summing node, which includes the 2.4 fC to 2.6 fC that the tail capacitor
returns by design, so its limit is the schematic's figure plus the 0.8 fC
that the whole modulator's dac_same_sign row can absorb. The planted layout
faults are a drain of the core's M7 on a_drive and a drain of the DAC unit
MU4 on vdd, and LVS catches both.

With the drawn DAC and input stage in the whole modulator, the rows that
moved by more than a tenth of their margin are listed in the following
table. Both columns are `.ci/run` on a clean clone, of 8c5e346 with those
blocks as schematics and of 1c3172a with their layouts. Every other row
moved by less.

| Row (limit)                            | Schematic, tt / ss / ff  | Extracted, tt / ss / ff  |
|----------------------------------------|--------------------------|--------------------------|
| dac_same_sign (2 fC)                   | 0.39 / 0.13 / 1.02 fC    | 0.85 / 0.31 / 0.50 fC    |
| dac_glitch (10 fC)                     | 5.0 / 4.8 / 4.8 fC       | 6.1 / 5.8 / 5.9 fC       |
| model_agreement (0.01)                 | 0 / 0 / 0.0039           | 0.0039 / 0 / 0.0078      |
| function (0.1)                         | 0.008 / 0.063 / 0.043    | 0.004 / 0.063 / 0.051    |
| power_order2 (12 uW, tt)               | 11.87 uW                 | 11.91 uW                 |

The DAC rows take the drawn wiring on the tail and plate nodes
(doc/failures.rst 1.43). A count of one at 256 clocks is 0.0039, so the
model's agreement moved by one count at tt_1v80_27 and ff_1v98_85.

![fvf_integrator layout](doc/plots/fvf_integrator.png)

![input_stage layout](doc/plots/input_stage_layout.png)

![iref_dac layout](doc/plots/iref_dac_layout.png)

![comparator layout](doc/plots/comparator_layout.png)

## 8 Use

Two commands set up and check a fresh machine. The EDA tools (xschem, ngspice,
Magic, KLayout, Netgen, Icarus Verilog, Yosys and OpenROAD with its flow
scripts under $FLOW_HOME) and the kit under $PDK_ROOT come with the machine.

| Command     | What it does |
|-------------|--------------|
| `make typ`  | netlists the schematics, draws the leaves and runs the whole modulator at tt_1v80_27 with DC inputs, printing the ones densities |
| `make test` | pytest of the measurement code, then `signoff run` on every configuration in signoff/, then the pending list |

The other targets are listed in the following table.

| Target           | What it does |
|------------------|--------------|
| `make corners`   | every bench at each corner (CORNER=NAME for one), into build/corners |
| `make mc`        | dc3 over 8 fixed-seed mismatch samples at tt_1v80_27, into build/mc |
| `make core`      | the Magic layout of fvf_integrator, DRC, LVS and the extracted core bench |
| `make layout`    | the Magic layouts of every drawn leaf, into build/layout |
| `make crossings` | each block's shortest bench at the crossings of the corners, into doc/crossings.rst |
| `make model`     | the block benches and the model's SNDR sweep at each corner (CORNER=NAME for one), into build/model |
| `make ripple`    | a 10 mV tone on vdd through the whole modulator at tt_1v80_27, in band and 5.6 kHz under the clock, into build/ripple |
| `make spectrum`  | a 4096-clock sine on transistors in each loop order at tt_1v80_27 (CORNER and ORDER to change), against the model's bitstream, into build/spectrum |
| `make single`    | the benches bound at tt_1v80_27 alone (five-level linearity, selftest, flow), into build/single |
| `make selftest`  | the controller's Icarus benches, then the stock OpenROAD flow into build/flow |
| `make datasheet` | the tables and plots of doc/datasheet.rst from the runs under build/ (SIGNOFF_RUN=build/signoff/hensd to take the corner, model, mc and single figures from a whole signoff run) |
| `make netlists`  | the xschem netlists of the leaf cells |

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and
calls `make test`.

## 9 Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
It judges the figures that the benches print against the locked limits in
signoff/hensd.limits.toml and signoff/core.limits.toml, copies of the
specification's limits that are never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

On a clean clone of 1c3172a with an empty HOME, `.ci/run` took 3317 s on 8
cores on 2026-12-24 (the hensd spec check 2770 s, its planted faults 290 s,
and the configurations of the drawn core and leaves under a minute each).
That is over the 30 minutes that CI aims at, and the item stands in
signoff/pending. The whole-modulator benches cost about 0.58 s of ngspice a
clock with eight runs side by side, and the clocks that the locked rows need
alone take about 1,550 s of that time (doc/failures.rst 1.37, 1.38 and
1.41).
