# hensd

hensd is a first-order continuous-time single-bit sigma-delta modulator in
SKY130 for a passive UHF RFID sensor tag. It converts a single-ended MEMS
accelerometer voltage in a 10 kHz band at a 2.56 MHz clock (OSR 128). The loop
filter has no op-amp: a flipped voltage follower (FVF) holds the summing node X
as a virtual ground by local feedback, as in section 2.1 of the chapter "Power
reduction techniques in analogue integrated circuit design, with a compact
op-amp-less CT sigma-delta modulator for passive RFID".

## 1 Design

The input resistor R (400 kOhm, res_high_po) turns vin into a current into X.
The FVF device M2 carries the bias IB, the input current and the DAC current,
and M3 copies a third of it out of the integrator node y, where M7 adds back
(IB + IREF)/3. The integrating capacitor (2 pF, cap_mim_m3_1) therefore
charges with (IREF - iR - iDAC)/3. A StrongARM comparator decides on the
rising clock edge, and a kit flop retimes the bit on the falling edge. The bit
is 1 when y is below vref, and while it is 0 the 1 uA DAC feeds X.

```
  vin --[input_stage]-- R 400k --+-- X --------+                     vdd
  tap (test high)                |             M1 (gate vgg)          |
                          iref_dac 1 uA        |               IB ----+
                          into X or dump       +------ A -------------+
                                ^                      |
                              bit_q         M2 (3 units)  M3 (1 unit) + MC3 cascode
                                |                                     |
                          dfxbp_1 (clk_b) <-- SR latch <-- StrongARM <-- y --+-- C 2 pF
                                                          (vref, y, clk)     +-- M7
```

The ones density is d = 1/2 + (vin - vcm)/(2 R IREF), about
0.5 + (vin - vcm)/0.4 V at typical. The output vcm is a replica of the level
of X, for biasing the sensor.

## 2 Blocks

Leaf cells are xschem schematics in xschem/, and everything above them is
hand-written SPICE in spice/. The blocks are listed in the following table.

| Block          | Kind        | Contents |
|----------------|-------------|----------|
| bias_gen       | xschem leaf | ibias diode (vpb line), vgg and vcm stack, vpc stack, vref leg |
| input_stage    | xschem leaf | vin and tap transmission gates, switched tap divider, 400 kOhm input resistor |
| fvf_integrator | xschem leaf | M1, IB, M2 (3 units), M3 with its cascode, M7, 2 pF MIM capacitor |
| iref_dac       | xschem leaf | four 0.25 uA pfet_01v8_lvt units, cascode, steering switches, dump diode |
| comparator     | xschem leaf | NMOS StrongARM with reset switches, SR latch of two kit nand2 cells |
| hensd          | SPICE       | the leaves, kit clock inverters, delay gate, dfxbp_1 retiming flop, output buffer |

The top-level ports are listed in the following table.

| Port   | Direction     | Function |
|--------|---------------|----------|
| vdd    | supply        | 1.62 V to 1.98 V |
| vss    | supply        | ground |
| vin    | analog input  | sensor voltage, full scale vcm +/- 0.16 V guaranteed |
| vcm    | analog output | replica of the level of X |
| ibias  | bias input    | 0.5 uA drawn out of the pin |
| clk    | digital input | 2.56 MHz modulator clock |
| test   | digital input | selects the mid-rail tap as input |
| bit    | digital output| retimed bitstream |

## 3 Results

The following table gives the figures of the first cut. Every figure comes
from the schematic netlists (no block is drawn yet), from
`signoff sim signoff/hensd.toml BENCH --corner NAME --samples 0` runs on
2026-12-22, and noise is a .noise estimate of the continuous-time path.

| Figure                                        | tt_1v80_27          | ss_1v62_m20         | ff_1v98_85          | Limit                   | Bench     |
|-----------------------------------------------|---------------------|---------------------|---------------------|-------------------------|-----------|
| Densities at vcm - 0.1 V, vcm, vcm + 0.1 V    | 0.234, 0.477, 0.742 | 0.180, 0.480, 0.781 | 0.273, 0.484, 0.695 |                         | dc3       |
| Density error against 0.5 + (vin - vcm)/0.4 V | 0.023               | 0.070               | 0.055               | 0.05 at tt, 0.1         | dc3       |
| Three-level deviation, 256 clocks             | 0.0078              | 0.0000              | 0.0000              | 0.02 (extracted core)   | dc3       |
| Five-level deviation, 512 clocks              | 0.0043              | not run             | not run             | 0.01 at tt              | linearity |
| Input noise, 20 Hz to 10 kHz, .noise estimate | 68.7 uVrms          | 58.2 uVrms          | 79.5 uVrms          | 40 uVrms                | noise     |
| FVF phase margin, worst of three M2 currents  | 77.3 deg            | 78.4 deg            | 75.5 deg            | 45 deg (extracted core) | fvf_loop  |
| Supply power, test low                        | 7.48 uW             | 6.64 uW             | 8.66 uW             | 12 uW at tt             | power     |
| Bias-family headroom beyond Vdsat             | 0.18 V              | 0.13 V              | 0.20 V              |                         | power     |
| Test-mode count of 256                        | 189                 | 177                 | 198                 | model +/- 6             | testmode  |

The density error over eight fixed-seed mismatch samples at tt_1v80_27 was at
most 0.039 in the `signoff run` of `.ci/run` on a clean clone (limit 0.1). The comparator, DAC and input stage
have benches of their own, listed in signoff/hensd.toml.

The noise row is not met, and doc/failures.rst gives the three recorded
attempts. The model, the test controller, the drawn core and the datasheet
are not built yet. signoff/pending lists every row and part that is open, and
`make test` prints it.

## 4 Use

Two commands set up and check a fresh machine. The EDA tools (xschem, ngspice)
and the kit under $PDK_ROOT come with the machine.

| Command     | What it does |
|-------------|--------------|
| `make typ`  | netlists the schematics and runs the whole modulator at tt_1v80_27 with DC inputs, printing the ones densities |
| `make test` | pytest of the measurement code, then `signoff run` on every configuration in signoff/, then the pending list |

Other targets: `make corners` (CORNER=NAME for one corner, default all three),
`make mc` (fixed-seed mismatch of dc3) and `make netlists`. `.ci/run` installs
the Python packages (numpy, scipy, matplotlib, pytest) and calls `make test`.

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
It judges the figures that the benches print against the locked limits in
signoff/hensd.limits.toml, a copy of the specification's limits that is never
edited here. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
