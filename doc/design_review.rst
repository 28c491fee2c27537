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
R11. The table gives each failing case, its severity, the fix, the run that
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
     - fvf_loop at every corner: 75 to 80 deg on the schematic
     - schematic closed; extracted core not drawn yet
   * - R7
     - From a low y the tap drives the loop for 60 to 170 clocks, so 32
       settling clocks left up to 7 counts of error.
     - major
     - The controller and the benches wait 64 clocks; the model starts each
       window from the transistor state.
     - testmode from the supply ramp (count 192 at tt_1v80_27)
     - bench waits 64 clocks; controller and model not built yet
   * - R8
     - A clock gate enabled by test stops on the edge that would show test
       falling, so pass stays high.
     - major
     - Synchroniser on the free-running clock, gate enabled by synchronised
       test or busy, return to idle clears pass, sout and the count.
     - selftest
     - controller not built yet
   * - R9
     - A 256-clock count depends on the integrator state at both ends by up to
       two counts, most of the 0.01 agreement limit.
     - major
     - Model windows start from the transistor run's state, with parameters
       from the same ngspice run and netlist.
     - dc3.model_error
     - model not built yet
   * - R10
     - At ss_1v62_m20 R is about 333 kOhm and vcm + 0.18 V overloads.
     - minor
     - Guaranteed range vcm +/- 0.16 V; benches stay within 0.6 of full scale.
     - linearity levels at 0.6 of full scale
     - closed in the benches; the crossing run at +/- 0.16 V is not run yet
   * - R11
     - A bound of 0.3 % of IREF T per DAC transition could not close.
     - minor
     - Up to 10 fC a transition, dump within 0.1 V of X.
     - iref_dac_tran: 0.52 fC, 0.48 fC, 0.88 fC at tt, ss, ff; dump 0.41 V
       against X 0.51 V at tt
     - closed for the DAC alone; the dump-at-vdd comparison is not run yet
   * - R12
     - The model's constant mirror ratio cannot see distortion: a bow of
       0.015 in density from M2 nearing triode at ff_1v98_85 passes dc3 but
       would hold peak SNDR under 50 dB.
     - major
     - M3's drain is held near X by a cascode, so M2 and M3 share a drain
       voltage; the model must take M3 against M2 current over the full input
       range in both DAC states, and the charge per DAC transition, from the
       corner's block run.
     - linearity at tt_1v80_27 (deviation 0.0041); model not built yet
     - circuit part closed; model part open
