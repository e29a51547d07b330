Design review
=============

The plan was reviewed before any design work, by reading and hand calculation
against the requirements and the npn13G2 model card. A second review of the
plan and the specification followed, also by reading alone. The first cut was
then reviewed by rerunning it at every corner, and the ground plan that
followed was reviewed by reading and by a trial split on the schematic. The
drawn and extracted amplifier was then rerun as an integrator would wire it,
and the plan revised for it was reviewed once more by reading. Each finding below
gives the failing case, its severity, the fix taken and the test or run that
covers it. Where no test covers a finding yet, the table says so and the item
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q1's C_bc (about 22 fF with a Miller factor near 2) shunts the base and
       halves Re(Z(b1)), so S11 sits near -9 dB at 64 GHz and worse at slow.
     - serious
     - Le1 and Lb1 sized from a simulated Z(b1) sweep with C_bc and wire load,
       at typical and slow.
     - Row s11_band at every corner; the Z(b1) sweep ``sweeps/stage1_zb1_typical.sp`` and
       ``sweeps/stage1_zb1_slow.sp``,
       recorded in the design notes.
   * - R2
     - A damping resistor in the only vcc bypass sits in both coil returns and
       makes K negative near 56 GHz.
     - serious
     - vc1 and vc2 each have their own undamped cap_cmim, fed through rppd,
       and a separate damped bulk RC sits across vcc.
     - Rows k_min and delta_max at every corner, every bench fed through
       0.5 ohm and 0.5 nH, and the crossing run with a 1 nH feed at every
       corner (``make crossings``, case e), recorded in the design notes.
   * - R3
     - One vcas net with small caps couples the two cascode bases, K falls to
       0.83 (typical) and -0.25 (fast).
     - serious
     - Each cascode base has its own cap_cmim of 2 pF or more, fed from the
       divider tap through about 1 kohm.
     - Row k_min at every corner.
   * - R4
     - A series resistor at a cascode base damps the stage inside the band and
       adds noise (0.9 dB at slow for 20 ohm).
     - serious
     - No resistor over 5 ohm in series with a cascode base.
     - Rows s21_band and nf_60ghz at slow.
   * - R5
     - One L-section cannot match Q4's collector (about 285 ohm with 50 fF)
       across the band, S22 reaches only -7.1 dB (typical).
     - serious
     - An rppd shunt Rq at c4 lowers the Q so that Lc2 and Cout match.
     - Row s22_band at every corner.
   * - R6
     - At slow the gain falls below 10 dB at 64 GHz, and the compression
       estimate had counted the output swing twice.
     - serious
     - Stage 2 at 6 mA with its own reference, tanks centred near 62 GHz.
     - Row s21_band at slow, row ip1db at typical.
   * - R7
     - A resistor's ``temp=`` reads 27 K high in ngspice 45 .noise, so a
       290 K source reads 317 K and the noise figure reads low.
     - serious
     - The source and load resistors are noiseless, and the 290 K source
       noise is computed from the simulated gain.
     - ``tests/test_noise.py``: a matched 3 dB attenuator reads 3.01 dB at
       290 K and 3.49 dB at 85 C, and a budget with an empty group fails.
   * - R8
     - S-parameters cannot show an oscillation whose poles sit in the right
       half-plane.
     - serious
     - The power bench idles 50 ns after the supply ramp and prints the
       peak-to-peak of rfout over the last 2 ns.
     - Row quiet_after_power_up at every corner.
   * - R9
     - The coil model's series R acts at DC in the emitters and lowers the
       stage current by 8 to 20 percent.
     - serious
     - Each reference emitter carries rppd ballast of N times the DC
       resistance of its stage's emitter coil.
     - Stage currents printed by the power bench at every corner.
   * - R10
     - The noise budget lines were optimistic (F - 1 of 1.50 against 1.14).
     - minor
     - Budget redone, Q2 swept, 2.5 dB allowed for slow and extraction.
     - Row nf_60ghz and the per-device budget of ``make nf``.
   * - R11
     - Reference-to-stage area mismatch spreads the current ratio by about
       12 percent and costs up to 2.1 dB of gain.
     - minor
     - 3 dB of gain margin at typical and a separate reference per stage.
     - Row s21_mismatch (10 fixed-seed samples).
   * - R12
     - The stages' base currents come out of ibias and lower the stage
       currents by 3 to 6 percent.
     - minor
     - Carried in the current budget.
     - Stage currents printed by the power bench.
   * - R13
     - A reference source tied to ground hides its power.
     - minor
     - The benches source ibias1 and ibias2 from the bench supply.
     - Row power.
   * - R14
     - A 0.5 pF cascode base cap is 32 ohm at 10 GHz, not a short.
     - minor
     - 2 pF or more at each cascode base.
     - Row k_min from 1 GHz.
   * - R15
     - The hand formulas for Rs,opt and fT were loose.
     - minor
     - Sizes come from simulated sweeps.
     - The sweeps in ``sweeps/``, recorded in the design notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rows that the specification sets on extracted transistors are held
       by a configuration of kind models, so a core that fails LVS, or whose
       extracted noise figure is 2 dB worse, still passes.
     - serious
     - A configuration of kind analog for lna_core, with the coils in its
       benches, holds the S-parameter, noise, K, delta and model-agreement
       rows at every corner once the core is drawn.
     - signoff/elavo_core.toml (kind analog): DRC, LVS and the locked row
       core_s21_band on the extracted core with its coils. The models
       configuration lists lna_core with its layout, so every locked row is
       judged on the extracted core at every corner.
   * - S2
     - Capacitance-only extraction hides the series resistance of the via
       stacks at a cascode base and in the b1 and e1 wiring, where 20 ohm
       costs about 0.9 dB of noise figure at slow.
     - serious
     - The layout must extract resistance on b1, e1, the Q1-Q2 node and each
       cascode base and capacitor return, or add resistors computed from the
       drawn wires and vias.
     - The strap bench (``make strap``) computes each critical strap's R
       and L from the drawn geometry, and the project rows strap_b1,
       strap_e1, strap_e3 (1 ohm) and strap_vcas1, strap_vcas2 (5 ohm) hold
       them at every corner.
   * - S3
     - The noise figure was checked only at 60 GHz, while the specification
       holds it from 57 to 64 GHz.
     - serious
     - The noise bench sweeps 57 to 64 GHz and prints the highest value as
       nf_max_db.
     - Row nf_band (at most 7.0 dB at every corner) in the project's own
       configuration.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The IP's ground port was named gnd, which ngspice ties to node 0 in
       every subcircuit, so the amplifier had an ideal ground. Fed through
       3 pH from the ports' ground, K fell to 0.67 at fast, and 10 pH drove
       S11 and S22 above 0 dB.
     - serious
     - Three ground pins, vss1 and vss2 for the stages' RF loops and vsub
       for the substrate, and no net named gnd. Every testbench feeds each
       pin through 5 pH and joins them through 1 pH shared.
     - Rows k_min, delta_max, s11_band, s22_band and quiet_after_power_up
       at every corner with those feeds, the crossing at 10 pH on each pin
       with 2 pH shared (case f), and the planted fault lc2_on_vc1 (Lc2
       returned to stage 1's supply node), which row k_min catches.
   * - G2
     - Compression steps of 15 periods were shorter than the settling of
       the base and cascode feeds, so the figure read 0.3 dB better than a
       settled one, and the margin was 0.5 dB.
     - serious
     - Steps of 60 periods, which a doubling to 120 moves by 0.02 dB. The
       margin comes from lower gain (the substrate decoupling cap and the
       recentred output), not from stage 2's headroom: a lower vcas2 tap
       moved the figure by 0.01 dB. The settled figure is -16.4 dBm on the
       extracted core.
     - Row ip1db at typical, and the doubling run recorded in the design
       notes.
   * - G3
     - At slow the gain peaked near 56 GHz, so the lowest in-band S21 was
       4.3 dB below the peak, and extracted wiring pulls every tank lower.
     - serious
     - The coils were recentred on the extracted core for the highest
       lowest in-band S21 at slow (13.8 to 14.9 dB).
     - Row s21_band at slow on the extracted core, and the sweep recorded
       in the design notes.
   * - G4
     - Capacitance-only extraction hides the resistance and inductance of
       the b1, e1, b3, e3, cascode base and ground straps.
     - serious
     - The strap bench computes them from the drawn widths, lengths and via
       counts. The b1, e1, b3 and e3 straps ride in their coil models, and
       the pins of the coils sit at their devices.
     - Rows strap_b1, strap_e1, strap_e3, strap_vcas1 and strap_vcas2 at
       every corner, and the planted layout fault thin_emitter_strap, which
       row strap_e1 catches.
   * - G5
     - The noise budget put 12 percent of F - 1 under "other" and counted
       re as base resistance.
     - minor
     - Emitter resistance, collector resistance and parasitic base have
       their own groups, and every group but "other" must be nonempty.
     - ``tests/test_noise.py``.
   * - G6
     - Sweep decks were copied once per corner, and eight were committed
       without a rerun.
     - minor
     - One deck a sweep, with the corner chosen at run time by
       ``make sweep``. Every deck was rerun.
     - The sweep runs recorded in the design notes.
   * - G7
     - The rppd voltage warnings at slow were not traced.
     - minor
     - Traced to a discarded Newton iterate of the operating-point search
       on high-impedance reference and divider nets. No fix is needed.
     - The design-notes entry with the rerun under ``noopiter``.

Review of the ground plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G8
     - Stage 2's substrate on vss1 sends c4's swing through stage 1's
       return, and K fell to 0.82 at fast with 15 pH on each pin.
     - serious
     - Only vsub carries substrate ties and substrate terminals. The
       extraction puts every wire's capacitance to substrate on vsub, where
       c4's share drove vsub's own feed, so K fell to 0.13 at fast on the
       extracted core. A 5 pF cap from vsub to vss1 in the core returns
       that current, and c4 runs on TopMetal1 to keep its share small.
     - Row k_min at every corner on the extracted core, and the crossing at
       10 pH on each pin.
   * - G9
     - A per-pin allowance alone lets an integrator join the pins and share
       3 pH, which is the one-ground case again.
     - serious
     - The benches feed each pin through 5 pH and join them through 1 pH
       shared, and the README's pin table states both limits.
     - Every row at every corner with those feeds, and the crossing at
       10 pH on each pin with 2 pH shared.
   * - G10
     - A strap resistance that the ballast does not copy runs the stage
       current low (1 ohm on e3 runs Q3 12 percent low).
     - serious
     - The e1 and e3 straps ride in their coil models, and each ballast is
       N times the DC resistance of coil and strap together.
     - Row strap_e3 (1 ohm) and the stage currents of the power bench. At
       slow they run 1.6 percent under 3 mA and 3.4 percent under 6 mA, the
       base-current loss that R12 budgets.

Review of the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The output match was centred on 5 pH a ground pin. With a better
       ground S22 reached -7.06 dB at fast (0.01 pH a pin, 1 pH shared), and
       -5.19 dB with the pins tied through 3 pH.
     - serious
     - The ground is a range (0.1 to 10 pH a pin, 0.1 to 2 pH shared, or
       tied with 2 pH a pin and 3 pH shared). Le2 is 28 pH, so vss2's feed
       moves stage 2 less, stage 2 runs at 8.3 mA, and Lc1, Lb2, Lc2, Cout
       and Rq were set for the largest worst-case margin over the range.
     - Rows ground_range_k_min, ground_range_s11, ground_range_s22,
       ground_range_s21 and ground_tie_* at every corner.
   * - H2
     - vc1 and vc2 sat 148 and 166 um from c2 and c4, so Lc1 and Lc2 could
       not be built between their pins, and Lb2 spanned 23 um.
     - serious
     - Every coil's two pins sit side by side on the bottom edge, at most
       2.5 um apart. vc1's and vc2's 5 pF caps sit at their pins.
     - Row coil_gap (10 um) from the strap bench's coil_gap_max_um.
   * - H3
     - The substrate ties were Metal1 islands, and the substrate cap reached
       vsub through one tie 130 um from stage 1. With 30 ohm between that
       tie and vsub, K fell to 0.63 at fast.
     - serious
     - vsub is one metal net that joins every tie, both substrate caps' tie
       rows and the pin. The substrate cap is split beside each stage.
     - Row ties_on_vsub (0) from a trace of the drawn GDS, rows strap_vsub
       and strap_vsub_ph, the rsub = 30 ohm cases of the ground rows, and
       the review's case rerun on the new core (K 2.41 at fast), recorded in
       the design notes.
   * - H4
     - c2, c4 and Rq's return carried inductance that neither the
       extraction nor the strap table held, and the two cascodes of a pair
       reached c4 by runs a factor of two apart.
     - serious
     - Every RF path is recorded as it is drawn. c2 and c4 ride in Lc1 and
       Lc2, in3 and b3 in Lb2, and the discharge pins in Lesd. Both
       cascodes are tapped on the pair's axis.
     - ``tests/test_coil_parameters.py`` and the inductance rows
       strap_vc1_ph, strap_vc2_ph, strap_vss1_ph, strap_vss2_ph,
       strap_rq_ph, strap_vcas1_ph, strap_vcas2_ph and strap_vsub_ph.
   * - H5
     - rfin had no discharge path, and a discharge at the pad reached Q1's
       base through Cin.
     - serious
     - Lesd (380 pH, Q of 15) from rfin to vss1 ahead of Cin, folded into
       the input match. It costs 0.02 to 0.07 dB of noise figure.
     - Every row with Lesd in place, and the pin table (9.7 ohm from rfin
       to vss1).
   * - H6
     - The shipped model is the typical fit, which reads S21 3.9 dB high in
       band at slow.
     - serious
     - The fit of every corner ships in model/lna_cards.lib, one library
       section a corner, generated by ``make cards`` from the sign-off run.
       The README shows how to load a corner.
     - Row model_card holds each shipped card within 0.5 dB of the
       transistors' S21 at 60 GHz at every corner (0.03 to 0.09 dB in the
       sign-off run of 8fba305).
   * - H7
     - The model's noise is fitted at 50 ohm only, so it reads 0.7 and
       1.1 dB off with 25 and 100 ohm sources.
     - serious
     - The noise sources are fitted to Fmin, Rn and Gamma_opt from
       two-port noise rescaled to 290 K, with a conductance and a
       capacitance that give the correlation its real and reactive parts.
       A noise value left on a bound fails the fit.
     - Rows model_nf_25ohm and model_nf_100ohm at every corner (at most
       0.021 and 0.014 dB, slow), the printed noise_correlation_real and
       noise_correlation_imag, and the fit's tests.
   * - H8
     - The model's intercept follows from its tanh limit and is not
       measured on the transistors.
     - minor
     - benches/two_tone.sp on the extracted core at reltol 1e-6, vntol
       1e-9 and abstol 1e-13 in whole 0.1 ps steps. It reads -4.72 dBm at
       typical with the products rising 3.04 dB per dB. The review's
       -6.89 dBm came from variable steps, whose error lands on the
       product bins. The datasheet compares the model's intercept with it.
     - Row two_tone_third_order at every corner, and the datasheet's
       intercept table, model minus transistors at each corner (the model
       bench no longer repeats the transistors' run).
   * - H9
     - Compression was judged at typical only, and ``make p1db`` ignored
       CORNER.
     - minor
     - ``make p1db`` runs at the corner given.
     - Row ip1db_corners at every corner (worst -15.07 dBm, slow_cold).
   * - H10
     - Density was never run. Metal5 reached 64.9 percent against 60.
     - minor
     - The densities and the fill blockage of the RF nets are recorded,
       and the datasheet's integration notes state them.
     - The DRC run with density on, recorded in the design notes.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - A tie of the ground pins at 0.1 pH a pin cannot be drawn.
     - serious
     - The tied case is 2 pH a pin and 3 pH shared.
     - Rows ground_tie_k_min, ground_tie_s11, ground_tie_s22 and
       ground_tie_s21 at every corner.
   * - J2
     - Le2 returns through vss2, so vss2's feed is part of stage 2's
       degeneration.
     - serious
     - Le2 at 28 pH with its 5 pH strap keeps 10 pH on vss2 to 23 percent
       of the degeneration. Every row holds over the whole range, so no
       narrower range on vss2 is given.
     - The ground range rows at every corner.
   * - J3
     - 30 ohm in vsub's feed was tried only at the nominal ground.
     - serious
     - rsub of 0 and 30 ohm is crossed with every ground case.
     - The rsub cases of ground_range_k_min, ground_range_s11,
       ground_range_s22 and the ground_tie rows (worst K 1.29, fast, 10 pH
       a pin, 2 pH shared).
   * - J4
     - Strap values reached lna.sp by hand copy, and Lb2 drawn in the core
       would merge in3 and b3.
     - serious
     - in3 and b3 stay a pin pair 1.2 um apart. A test fails when the strap
       parameters in lna.sp differ from the drawn table by more than 2
       percent.
     - ``tests/test_coil_parameters.py`` and the inductance rows.
   * - J5
     - Judging model_agreement on committed cards would change what it
       measures.
     - moderate
     - model_agreement stays on the fresh fit. A project row holds each
       shipped card against the transistors.
     - Rows model_agreement (fresh fit, at most 0.10 dB) and model_card
       (shipped card, at most 0.09 dB), both at every corner.

Review of the low-gain step
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - One shunt at c2 cannot give 15 dB of step for 0.5 dB of high-gain
       cost. An 18 um switch gave 10.0 dB at typical for 0.05 dB, a 40 um
       one 14.4 dB for 0.78 dB.
     - serious
     - The step is split. An 18 um sg13_lv_nmos behind a 0.5 pF DC block
       shunts c2 to vss1, set by its on-resistance alone, and Nx = 8 dumps
       beside the Nx = 4 cascodes take 8/12 of stage 2's current. The split
       was set by a sweep at every corner (design notes, Split sweep). On
       the drawn core the high-gain cost is 0.86 to 1.01 dB of in-band S21
       and up to 0.37 dB of NF, over the budget after three recorded
       attempts (design notes, Drawn step and its high-gain cost).
     - Row step (15 to 25 dB) and the rows low_* at every corner. Rows
       step_cost_s21_* and step_cost_nf_* are open in ``signoff/pending``
       with their best figures.
   * - K2
     - The compression deck ends at -8 dBm and its step length was proven
       for the high-gain state only.
     - moderate
     - The low-gain rows run the compression deck with gain_low at vddl
       from -26 dBm to +1 dBm, the low-gain state's absolute maximum
       input, and read the step length from the deck's log. Doubling the
       step at slow_cold moved the figure from -9.52 to -9.79 dBm (1 to
       2 ns) and to -9.91 dBm (4 ns), so 2 ns steps are used and the
       figure is not proven to 0.05 dB.
     - Rows low_ip1db and low_vce_peak at every corner. The step length is
       open in ``signoff/pending`` (low_ip1db_step).
   * - K3
     - Default bridges clock the controller twice and drive the switch's
       gate at 1.0 V instead of vddl.
     - moderate
     - The switching bench's adc_bridge has in_low equal to in_high at half
       of vddl, and its dac_bridge drives vddl with 0.1 ns edges through
       1 kohm. The wrapper flags any unknown controller port, and the post
       script fails the run on it after reset.
     - Rows switch_settle and switch_ready at every corner, and rows
       logic_bench and logic_reset.
   * - K4
     - The new transients would take about half of CI's time.
     - moderate
     - The switching bench runs at a 0.5 ps maximum step and raises
       gain_req during reset, 73 ns a corner, and each new bench was timed
       once at slow on the extracted core (README, bench table). The model
       bench no longer repeats the transistors' two-tone run, whose
       intercept the two_tone bench already gives.
     - CI's time.

Review of the drawn core's reliability
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Stage 2's supply, vc2, e3 and c4 metal carries two to three times
       the kit's current density (5.75 mA/um on the vcc bus at typical).
     - serious
     - vcc, e1, e3, c4 and vc2 leave the core on TopMetal1, the vcc bus
       to stage 2 is TopMetal1, stage 1's bus is 6 um of Metal4, the e3 bar
       has Metal3 over it, the c4 bar has Metal4 under it and its tap is
       6 um. Every DC segment of the strap table names its current, and the
       em bench prints the highest ratio to its layer's limit (0.746 at
       fast with rdc = 0.05, on the c4 tap).
     - Row current_density (at most 1.0) at every corner at rdc = 0.05 and
       1, and again in the runs at both ends of the range.
   * - L2
     - A 2 kV discharge at rfin puts -2.63 V on Q1's base-emitter junction
       through the 9.7 ohm of the Lesd model, and nothing requires a
       low-resistance Lesd.
     - serious
     - Lesd gets a DC resistance of its own (``lesd_dc``), and the README
       and the datasheet require at most 2 ohm with its pad route, 1.3 A
       for 150 ns and a tap at the pad. The discharge bench applies 2 kV
       through 100 pF, 1.5 kohm and 7.5 uH in both polarities. Its pulse
       rises in 8.6 ns. The fastest edge that the standard allows (2 ns)
       is an open point (design notes, Discharge at rfin).
     - Rows discharge_q1_vbe and discharge_vbe (at most 0.7 V reverse,
       30 percent under BVEBO) and discharge_cin (at most 10.5 V, 30
       percent under BVMIM), in both polarities at every corner.
   * - L3
     - Above -9 dBm of input at fast the cascodes pass the model card's
       vce_max of 1.6 V, and no maximum input is stated.
     - moderate
     - The absolute maximum input is -12 dBm (high gain), the highest whole
       dB at which every Vce peak stays at or below 1.6 V at every corner
       and both ends of the coil DC-resistance range. The compression
       sweep ends there. The supply is rated at 2.7 V.
     - Row vce_peak (at most 1.6 V) at every corner.
   * - L4
     - The ballasts copy the coil model's 60 GHz loss as DC resistance,
       which no real coil has.
     - moderate
     - The coil model keeps a share rdc of its 60 GHz loss at DC, from
       0.05 to 1, with the rest in a branch that a small inductance
       bypasses, so Q and noise at 60 GHz are unchanged
       (tests/test_coil.py). The ballasts copy rdc = 0.525.
     - Every row, in the runs of the whole configuration at rdc = 0.05 and
       1 (``make check``).
   * - L5
     - With the drawn paths cut in, Q4's 17.4 pH base path gives K of -2.48
       at typical.
     - serious
     - xcb4 wide and shallow, 10.5 pH from the bases.
     - Rows paths_k_min and paths_delta_max, signoff/elavo_paths.toml.
   * - L6
     - With slow's drawn paths in every bench, band S21 at slow is 9.37 dB.
     - minor
     - Strap cell per corner; Q2's collector plate and a retune; 9.53 dB,
       open.
     - Row strap_s21_band_slow, signoff/elavo.toml.
   * - L7
     - At fast, with drawn paths, Q2's 21.1 pH base path oscillates near
       243 GHz.
     - serious
     - xccas wide and shallow, 13.2 pH from the bases. Q4's path still
       gives K under 1 above 120 GHz.
     - Kick and wide K rows of signoff/elavo_paths.toml.
