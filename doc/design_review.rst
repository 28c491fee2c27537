.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the hensd plan and their status
.. ---------------------------------------------------------------------------

=====================
hensd design review
=====================

1 Findings
==========

The plan was reviewed before any circuit was designed, from the requirements
and the plan alone, and was fixed as listed. A later reading of the plan
added R12. The first transistor-level cut was then reviewed from its
netlists, benches and waveforms, which added R13 to R22 and reopened R10 and
R11. The built specification and the plan of the second-order mode were
reviewed next, which added R23 to R32. The built second-order mode and a
plan for a complementary FVF were reviewed next, which added R33 to R41, and the transistor ripple run on the design as
built added R42. The drawn input stage, DAC and comparator added R43 and
R44. The table gives each failing case, its severity, the fix, the run that
covers it and its status. Runs are ``signoff sim`` or ``signoff run`` of
signoff/hensd.toml, on the schematic netlists for R1 to R12 and with the
extracted core from R13 on.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the first polarity a 1 at vcm + 0.1 V kept y rising and the loop
       latched at a rail (density 0 or 1 against 0.75).
     - major
     - The bit is 1 when y is below vref; the DAC feeds X while the bit is 0.
     - dc3 at tt_1v80_27: 0.242, 0.496, 0.734
     - closed
   * - R2
     - With the DAC held in one state y has no DC path, so the noise figure
       came from a circuit with M3 or M7 out of saturation.
     - major
     - A servo outside the IP holds y at vref; vin is set for zero mean
       current into y; the bench fails when the leak T / (Ro C) at y
       exceeds 1/500.
     - noise, every corner
     - closed
   * - R3
     - nfet_01v8 at L = 20 um gives about 70 uVrms of flicker noise from M2
       and M3 alone.
     - blocker
     - M2 and M3 are nfet_01v8_lvt; the bench prints each device's share.
     - noise at tt_1v80_27 and ff_1v98_85
     - fix applied; noise row still open (doc/failures.rst 1.7)
   * - R4
     - At ff_1v98_85 R is about 470 kOhm at 358 K and the current noise rises
       by 22 %; an NMOS DAC sink added 16 to 19 uVrms.
     - major
     - One cascoded PMOS DAC source steered into X or a dump; the 4/3 front-end
       scaling stays prepared.
     - noise at ff_1v98_85, both DAC states
     - fix applied; noise row still open
   * - R5
     - pfet_01v8 has a threshold near 1.1 V at ss_1v62_m20, so the bias family
       runs out of gate drive at 1.62 V.
     - blocker
     - Every PMOS of the bias family is pfet_01v8_lvt.
     - power (ibias_v), dc3 at ss_1v62_m20: 0.230, 0.488, 0.789
     - closed
   * - R6
     - The FVF loop lies inside the drawn cell, which holds no probe.
     - blocker
     - Node A has two ports, a_drive and a_gate, joined at the top level.
     - fvf_loop and core_loop at every corner on the extracted core: 75.6
       to 80.3 deg and 75.1 to 79.7 deg
     - closed
   * - R7
     - From a low y the tap drives the loop for 60 to 170 clocks, so 32
       settling clocks left up to 7 counts of error.
     - major
     - The controller and the benches wait 64 clocks; the model starts each
       window from the transistor state.
     - testmode from the supply ramp at every corner, with the controller in
       Icarus through d_cosim: counts 190, 176 and 200 at tt, ss and ff,
       model within 1 count (row 6)
     - closed
   * - R8
     - A clock gate enabled by test stops on the edge that would show test
       falling, so pass stays high.
     - major
     - Synchroniser on the free-running clock, gate enabled by synchronised
       test or busy, return to idle clears pass, sout and the count.
     - selftest: the cases of two entries with different windows, test
       dropped in the settling time, the count, the frame and after pass, a
       one-clock test pulse and reset during a count, 0 failures; reset test
       0 unknown outputs
     - closed
   * - R9
     - A 256-clock count depends on the integrator state at both ends by up to
       two counts, most of the 0.01 agreement limit.
     - major
     - Model windows start from the transistor run's state, with parameters
       from the same ngspice run and netlist.
     - dc3.model_error, parameters from a hold phase of the same run: at most
       0.0039 at every corner and over 8 mismatch samples (row 0.01)
     - closed
   * - R10
     - At ss_1v62_m20 R is about 333 kOhm and vcm + 0.18 V overloads.
     - minor
     - Reopened with R16: the guaranteed range is vcm +/- 0.14 V, and the
       range bench runs it at every corner.
     - range: least distance of the density from 0 or 1 is 0.059 at
       ss_1v62_m20, deviation at most 0.0026
     - closed
   * - R11
     - A bound of 0.3 % of IREF T per DAC transition could not close.
     - minor
     - Reopened with R15 and R17, because the DAC was measured alone with an
       ideal vpc. The DAC bench now drives the FVF core and reads the charge
       at y.
     - iref_dac_tran: entering glitch 8.5 fC to 9.0 fC (row 10 fC)
     - closed
   * - R12
     - The model's constant mirror ratio cannot see distortion: a bow of
       0.015 in density from M2 nearing triode at ff_1v98_85 passes dc3 but
       would hold peak SNDR under 50 dB.
     - major
     - M3's drain is held near X by a cascode, so M2 and M3 share a drain
       voltage; the model must take M3 against M2 current over the full input
       range in both DAC states, and the charge per DAC transition, from the
       corner's block run.
     - linearity at tt_1v80_27; model: the mirror bench's curve in both DAC
       states and the charge by run length from iref_dac_tran, peak SNDR
       53.9 dB to 55.9 dB over the corners
     - closed
   * - R13
     - The thermal parts of the noise alone exceed 40 uVrms (54 uVrms at
       ff_1v98_85), and a 1:1 mirror still read 41 uVrms thermal.
     - blocker
     - None within the power row. M3 with four times its gate area read
       65.7 uVrms at ff_1v98_85 but doubled the DAC transition charge, so it
       was taken back (doc/failures.rst 1.14).
     - noise, every corner: 58.3, 68.7 and 79.4 uVrms at ss, tt and ff
     - open, pending with four recorded attempts
   * - R14
     - The comparator clock rose 0.6 ns after the flop clock fell, and bit_q
       edges were counted at the rising clock edge.
     - major
     - The flop is clocked by a pulse under 1 ns at the falling clock edge,
       so its slave latch shuts 195 ns before each decision. The early edges
       came from a coarse simulator tolerance (doc/failures.rst 1.18).
     - timing, every corner: no early edge, gap 195.2 ns to 195.3 ns, pulse
       0.67 ns to 0.95 ns
     - closed
   * - R15
     - X stepped +57 mV as the DAC entered and -26 mV as it left, a
       same-sign charge of -3.9 fC a transition that bows the transfer curve.
     - major
     - The DAC tail steps down as the current enters X, and a gate capacitor
       returns the lost charge.
     - iref_dac_tran, every corner: 0.32, 0.50 and 1.25 fC at tt, ss and ff
       (row 2 fC); the model takes the charge by run length, and its tests
       check the 0.42 k rule through the transfer curve, since the half-clock
       delay changes the transition rate (doc/failures.rst 1.22)
     - closed
   * - R16
     - At ss_1v62_m20 the full scale is +/- 0.164 V, and vcm - 0.16 V gave a
       density of 0 with y at the rail.
     - major
     - The guaranteed range is vcm +/- 0.14 V.
     - range, every corner (rows range_deviation and range_margin)
     - closed
   * - R17
     - The dump sat 120 mV under X and fell to 0.2 V after several clocks
       into X, and the DAC bench used an ideal vpc.
     - minor
     - Dump diode W = 8 um with a 40 nA keep-alive; the bench takes vpc from
       bias_gen and drives the FVF core, after 16 idle clocks.
     - iref_dac_tran: dump 62 mV to 83 mV under X, 0.25 V to 0.40 V after
       16 clocks into X
     - closed
   * - R18
     - M2 and M3 reached the edge of saturation at ff_1v98_85, and the mirror
       gain with the DAC into X fell 3.4 % below that with the DAC in the dump.
     - minor
     - MC3 has M1's size, so x3 stays at the level of X up to the largest M3
       current.
     - mirror, every corner: ratio error at most 0.63 %, bend at most 0.14 %
       of full scale at ff_1v98_85
     - closed
   * - R19
     - The bias legs draw 0.75 uA, not 0.3 uA, so scaling the front end to
       250 kOhm would pass 12 uW.
     - plan
     - R stays 400 kOhm and the bias stack is not scaled.
     - power at tt_1v80_27: 7.60 uW
     - closed
   * - R20
     - With IB = 0.75 uA, M7 needs 1.67 units of 0.25 uA.
     - plan
     - IB stays 1.0 uA.
     - dc3, every corner
     - closed
   * - R21
     - A longer MB sits 25 mV to 44 mV under M1, which costs 0.06 to 0.11 in
       density.
     - plan
     - MB keeps M1's length (1 um) and current density (W = 2 um at 0.25 uA
       against W = 8 um at 1 uA).
     - dc3, every corner: offset at most 6.1 mV
     - closed
   * - R22
     - A configuration in signoff/ that declared the crossing corners would be
       run whole by CI.
     - plan
     - Supply crossings by ``signoff sim --at``, passive crossings from
       bench/crossings.toml.
     - make crossings, doc/crossings.rst
     - closed
   * - R23
     - comparator_tran clocked its load flop from an inverted clock, not
       through the top level's clk_c and clk_r path.
     - minor
     - The bench drives the comparator and its flop through the same kit
       cells and loads (doc/failures.rst 1.25).
     - comparator_tran, every corner: 0 wrong decisions
     - closed
   * - R24
     - The tail capacitor's return followed the oxide while the loss followed
       R: 2.22 fC of same-sign charge at ff_1v98_85 with low R and C.
     - minor
     - A 55 fF MIM from bit_b to node A and a smaller tail capacitor
       (doc/failures.rst 1.27). The plate later moved to a level of its
       own (R33).
     - iref_dac_tran, every corner and both passive crossings: 0.42 fC to
       1.10 fC; row dac_same_sign_rc_low of bench/crossings.toml
     - closed
   * - R25
     - The flow's dlygate4sd3_1 hold buffers leaked 37.7 nA each at
       ss_1v62_m20 through a pfet_01v8_hvt bin.
     - minor
     - The flow keeps that cell out (doc/failures.rst 1.26).
     - power at ss_1v62_m20: idle controller 0.29 uW against 0.96 uW
     - closed
   * - R26
     - A first-order single-bit loop at OSR 128 leaves about 145 uVrms of
       quantization noise in band, so its SNDR stays near 55 dB.
     - plan
     - The second-order mode, on the same FVF integrator cell.
     - model, every corner, both modes
     - closed
   * - R27
     - The thermal parts of the input noise alone exceed 40 uVrms.
     - plan
     - None; the noise row stands out of reach with four attempts under
       doc/noise/.
     - noise, every corner
     - open, recorded
   * - R28
     - A non-inverting transfer closes stage 1 positively through stage 2,
       and the loop locks at a rail.
     - blocker
     - An inverting transfer referenced to vref, DAC2 raising y2 while the
       bit is 1; the transfer bench prints gm_t with its sign.
     - transfer, every corner (row transfer_gain); planted fault
       transfer_sense; the model's sign test
     - closed
   * - R29
     - FVF lags of 0.2 us to 0.76 us with DAC2 into X2 cost 15 dB and then
       stability.
     - blocker
     - DAC2 straight into y2, gm_t near 1.2 uS, and each stage's lag in the
       model from fvf_loop and fvf_loop_order2.
     - model and fvf_loop_order2, every corner; dc3_order2
     - closed
   * - R30
     - A same-sign DAC1 charge per transition folds shaped quantization noise
       into the band in the second-order mode.
     - major
     - The model carries the charge by run length at each corner; R24 cut the
       charge to 0.4 fC to 1.1 fC.
     - model, every corner (row sndr_order2)
     - open at ff_1v98_85 (56.9 dB against 60 dB), where the input noise
       allows 59.0 dB at the peak and a mirror slope that differs between
       the DAC states holds higher amplitudes down (doc/failures.rst 1.32)
   * - R31
     - Stage 2 with DAC2 into X2 would have taken 12.2 uW to 13.9 uW at
       typical.
     - major
     - DAC2 into y2 at 0.125 uA; stage 2 takes about 1.6 uA by design.
     - power at tt_1v80_27, both modes (row power_order2)
     - closed
   * - R32
     - Sharing vgg with stage 2 leaves M1_2 in triode at ff_1v98_85.
     - major
     - A vgg2 replica of M1_2 at its current density (stage2_bias).
     - mirror_order2, every corner: X2 margin 67 mV to 154 mV (row
       x2_margin)
     - closed
   * - R33
     - The DAC return capacitor hangs from bit_b at vdd while the bit is
       low and passes supply ripple into node A: 13 dB to 19 dB of supply
       rejection at 1 MHz.
     - major
     - The plate of a 230 fF return capacitor swings between vss and a
       level that a follower sets from a replica branch referred to vss,
       so the level settles back after every edge whatever the transition
       density. A first plate on a diode level sagged with the density
       (doc/failures.rst 1.33 and 1.39). A supply bench with rows of 40 dB
       in band and 30 dB at 1 MHz runs at every corner.
     - supply and return_level, every corner (rows supply_rejection_band,
       supply_rejection_1mhz and dac_return_level); make ripple
     - closed for its rows: 36.0, 41.3 and 33.4 dB at 1 MHz at tt, ss and
       ff, level spread under 0.06 mV; the ripple run is R42
   * - R34
     - make mc, make single and make crossings were last run on an earlier
       design, and the datasheet named tables that its tables file lacked.
     - minor
     - Rerun the records on the design as built and regenerate the tables.
       A whole signoff run can stand for the corners, model, mc and single
       runs, and corners that it does not simulate read not run.
     - make datasheet SIGNOFF_RUN=build/signoff/hensd, from the clean-clone
       signoff run, make crossings and make spectrum of 2026-12-24
     - closed: every table that doc/datasheet.rst names is generated; the
       sine runs predate the return plate's own level
   * - R35
     - vcm is both the sensor bias and the gate line of every NMOS copy of
       the bias, so 50 nA drawn by the sensor moves every copy by about
       20 %.
     - major
     - A replica FVF of its own drives vcm, and the NMOS bias line has a
       port of its own (vnb). The datasheet allows 75 nA either way and
       4.7 pF to 22 pF.
     - vcm_load and vcm_buffer, every corner (rows vcm_load and
       vcm_stability)
     - closed
   * - R36
     - A complementary FVF puts X a VSG under vdd, so the sensor's bias
       follows the supply one for one.
     - blocker
     - Not built; the NMOS FVF stays.
     - none needed
     - closed, plan not built
   * - R37
     - The long PMOS unit of a complementary FVF leaves IB no room at
       ss_1v62_m20 and slows the FVF to 0.24 MHz to 0.30 MHz.
     - major
     - Not built.
     - none needed
     - closed, plan not built
   * - R38
     - In a complementary FVF node A follows vdd, so a quiet return plate
       would still see the whole ripple.
     - major
     - Not built; for the NMOS FVF the plate's level is referred to vss
       (R33).
     - supply, every corner
     - closed, plan not built
   * - R39
     - With the PMOS unit that fits, the thermal parts alone give about
       47 uVrms at ff_1v98_85.
     - major
     - Not built; the noise row stays out of reach with its four records.
     - noise, every corner
     - closed, plan not built
   * - R40
     - A lower vref would put y1 under the transfer's input window in the
       second-order mode.
     - major
     - Not built; vref is unchanged.
     - transfer, every corner
     - closed, plan not built
   * - R41
     - CI took 3925 s against an aim of 30 minutes, because a
       whole-modulator run costs 0.53 s of ngspice a clock.
     - major
     - The cause is the device count of the idle stage 2 in every Newton
       iteration (doc/failures.rst 1.37). Mismatch samples of dc3 skip the
       hold phase and the rows run longest first. The decks take the KLU
       solver, and the test-mode runs keep trtol at 7, which ngspice cut to
       1 for the code model. Every looser tolerance and bypass moved the
       hold-phase figures against a reference at reltol = 1e-5 and a 1 ns
       step (doc/failures.rst 1.38).
     - the CI wall time that .ci/run prints
     - open: 3317 s on a clean clone of 1c3172a on 2026-12-24, over 30
       minutes after three recorded attempts (doc/failures.rst 1.41)
   * - R42
     - A 10 mV tone on vdd 5.6 kHz under the clock frequency reads
       -65.9 dBFS in the bitstream (72 uVrms at the input), against
       -134.8 dBFS before the vcm replica and the return level. The
       small-signal supply bench does not see this aliasing.
     - major
     - Not mended. The same deck without the tone reads -79.9 dBFS, and an
       equivalent run with other time steps read -80.8 dBFS with the tone,
       so the level moves by 15 dB with the bit pattern near a density of
       5/8 and the shares of the vcm replica and the return level are not
       separated (doc/failures.rst 1.40).
     - make ripple at tt_1v80_27 (outside CI)
     - open
   * - R43
     - The input resistor's units are W = 1 um, which is not one of the
       kit's characterised res_high_po widths. The drawn strips pass DRC and
       LVS, but the model is not fitted at that width.
     - minor
     - Not mended. The fix is W = 1.41 um with L scaled to keep 400 kOhm,
       after which every row is rerun (doc/failures.rst 1.42).
     - input_stage_leaf and input_stage_dc at every corner
     - open
   * - R44
     - The drawn comparator's wiring raises its power from 0.12 uW to
       0.40 uW at tt_1v80_27, and with both comparators drawn the
       second-order supply power reads 12.68 uW against its row of 12 uW.
     - major
     - The comparator stays a schematic in signoff/hensd.toml until a
       shorter mirrored layout and a gated clock for comparator 1 in the
       second-order mode are in (doc/failures.rst 1.45).
     - power at tt_1v80_27 with the comparator's layout listed
     - open
   * - R45
     - The sine runs' SNDR was labelled as in 10 kHz, but on 4096 clocks it
       counts bins 4 and 14 to 16 alone.
     - minor
     - The labels name those bins.
     - make spectrum at tt_1v80_27
     - closed
