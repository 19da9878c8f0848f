Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan
and the locked limits. Each finding below was worked through a concrete case, and the plan was
fixed before the first circuit. The status column gives the figures of the CI run of commit
afa3975 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - One inverting gm/gm stage driving the inverting PMOS source closes the CMFB loop with two
       inversions, so `out` latches to a rail.
     - blocking
     - Differential error amplifier against the rppd divider, non-inverting path from `out` to
       the source gate.
     - loop bench prints loop_sign_pga0 and loop_sign_pga15 at every corner; startup bench;
       planted fault that swaps the amplifier inputs.
     - met: loop sign +1 at both codes and every corner; the planted swap is caught by startup
       (445 to 800 mV at the four corners)
   * - D2
     - Self-biased inverters are three times slower at slow process, cold and low supply; gain-1
       stages gave 2.2 GHz at ss_cold against 2.8 GHz.
     - blocking
     - Poles budgeted from the device fT at each corner; a gate resistor on each gm/gm load adds
       a zero.
     - ac bench at ss_cold; attempts recorded in the design failure notes.
     - met on the drawn core at ss_cold, now 1.08 V: 2.91 GHz (CI run of commit 22e0ab0), with
       every stage on the reference (doc/headroom.md); stage poles at ss_cold 7.5 GHz (`in`),
       8.5 GHz (SIGBUF), 5.0 GHz (PDBUF) and 10 GHz (PGA into 60 ohm) on a scratch stage deck
       with the extracted blocks before PDBUF's load gate resistor was raised to 230 ohm
   * - D3
     - A 100 nF board capacitor kept `in` moving for 10 us after power-up.
     - serious
     - 2.2 nF in every bench, source connected and idle, capacitor discharged at the start.
     - startup bench at every corner and 16 mismatch samples.
     - startup met (CI run, README); the tt eye with the source idling at level 0 misses: RLM
       0.712 and 16% wander in the usual record, 0.941 after 450 ns of data, so the benches idle
       the source at the level mean, and the datasheet makes DC-balanced data with the source
       idling at the level mean an operating condition (design failure notes)
   * - D4
     - The CMFB budget contradicted itself: 20 dB of loop gain with a 300 ns filter gave 3.4% of
       baseline wander and up to 27 mV of static error.
     - serious
     - 30 dB or more, unity gain near 1 MHz, the RC filter as the dominant pole, its capacitor
       split between vdd and vss.
     - loop bench prints dc_gain_db and ugf_mhz; eye bench prints baseline_wander_pct.
     - phase margin 72.7 to 83.2 deg (CI run); unity gain below the 0.8 MHz budget at ss_cold
       and ss_hot (0.49 to 0.68 MHz, CMFB document); wander 0.93 to 1.32% of the outer swing on
       the drawn core, over the 1% budget at tt, ss_cold and ff_cold, with the PDBUF gate
       coupling added (CI run)
   * - D5
     - Modulation was budgeted as PGA current, not junction current.
     - serious
     - Code 15 sized for about 6 mApp of junction current at ss_hot.
     - imod bench at ss_hot.
     - met on the drawn core (5.23 mApp at ss_hot, CI run); junction over PGA current 0.801 at
       ss_hot, 6.53 mApp of PGA current for 5.23 of junction current (one-off probe deck on the
       tree of commit 5ea4f12, recentred PDBUF)
   * - D6
     - No pga code reached 5.0 mApp, so the eye rows had no run.
     - serious
     - Margin of D5, and the search falls back to code 15 and prints its modulation.
     - pytest of the trim search where no code qualifies; eye at ss_hot.
     - pytest passes; the eye at ss_hot chose pga 15 (CI run)
   * - D7
     - The VCSEL model was undefined below threshold, so every start-up run failed.
     - serious
     - Smoothly clamped polynomials, smooth current above threshold, diode law below turn-on.
     - pytest sweeps the compiled model from -0.5 V to 2.6 V; startup at every corner.
     - pytest passes; startup from vdd at 0 at every corner and 16 samples in CI
   * - D8
     - 3-bit codes with 1.33% steps and a drifting static read could not reach RLM 0.92.
     - serious
     - Smaller steps centred on the typical compression, palindromic read 1, 3, 0, 2, 2, 0, 3, 1.
     - pytest of the level reader against an integrating drift; eye bench prints static_rlm and
       prbs_rlm at the chosen pair.
     - pytest passes; 64-pair maps of the previous sizing in the PDBUF document (schematic); on
       the drawn core static and PRBS7 RLM differ by 0.001 (ss_hot), 0.008 (tt), 0.014 (ff_cold)
       and 0.042 (ss_cold) in the CI run, see R3
   * - D9
     - A level forced at `in` is restored by CMFB, so an operating-point read gives 0.6 mApp.
     - serious
     - The imod bench reads its levels with the same quasi-static holds as the eye trim.
     - imod bench; comparison with the eye's step-3 modulation at tt.
     - imod bench at tt 7.497 mApp (tree of commit 5ea4f12) against 7.498 mApp from the eye's
       step-3 read at pga 15 (eye run on commit 66ff902), both on the drawn core with the
       recentred PDBUF

Review of the first cut and of the revised PDBUF
------------------------------------------------

The first cut was read as landed, with the 64-pair maps and eye runs of its signoff run. Its
findings R1 to R6 follow, with D10 and D11 from the review of the revised PDBUF, D12 on the
model's PDBUF fit, and the two cases C1 and C2 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - beta trims nothing that alpha leaves: 3 ES1 + 3 ES2 stayed between 2.10 and 2.18 at all 64
       pairs of every corner, lowest at beta 0, so the RLM was capped near 0.94 and mismatch
       reached 0.913.
     - blocking
     - PDBUF driver gates coupled through cap_cmim and biased through rppd from replica legs;
       alpha shifts both gate biases together, beta pulls them apart.
     - 64-pair static maps at tt, ss_cold and ss_hot; eye at every corner and 8 samples.
     - partly fixed: beta moves the two inner levels together (3 ES1 + 3 ES2 by 0.03 to 0.065 a
       step since it was recentred) and alpha apart (about 0.75% a step); the chosen pairs
       (4, 3), (2, 1), (3, 1) and (4, 2) at tt, ss_cold, ss_hot and ff_cold and (4, 3) or (4, 4)
       over 8 samples lie inside the code range; PRBS7 RLM 0.942 to 0.979 at the corners and
       0.969 to 0.990 over the samples with zero symbol errors on the drawn core (CI run); the
       0.95 target is missed at ss_cold (0.942, static 0.984; R3, listed)
   * - R2
     - The ss_cold bandwidth had 7% margin (3.00 GHz against 2.8) before the new PDBUF's coupling
       capacitors and the extracted wiring loaded the path.
     - serious
     - ac bench at ss_cold after each PDBUF change and on the extracted core; peaking printed at
       every corner. The gate resistor of each gm/gm load is a zero-pole load impedance.
     - ac bench (bw_ghz, peaking_db).
     - met on the drawn core after SIGBUF was widened: 3.01 GHz at ss_cold (CI run), peaking 0.49
       and 1.95 dB at tt and ff_cold with the recentred PDBUF (ac bench runs of commit 567c849);
       PDBUF's own stage row reads 4.90 GHz against 5.6 GHz and is listed
   * - R3
     - Static and PRBS7 RLM differed by 0.02 to 0.03 at ss_cold and ss_hot, so the statically
       chosen pair might not be the best one dynamically.
     - serious
     - Cause found and recorded; the chosen pair compared with the PRBS7 RLM of its neighbours.
     - one-off neighbourhood run, recorded in the design failure notes.
     - open, listed: on the reference-biased core the chosen pair reads static and PRBS7 RLM
       0.988 and 0.987 at tt, 0.977 and 0.976 at ss_cold and 0.990 and 0.993 at ss_hot, but 0.984
       and 0.945 at ff_cold, where PDBUF's load gate resistor peaks most, and up to 0.018 apart
       over the 8 tt samples (CI run of commit 0710a46; design failure notes)
   * - R4
     - A start-up transient at ff_cold, pga 0, from 0 V stopped with 'timestep too small' in the
       VCSEL model.
     - serious
     - Rerun from 0 V with several steps, methods and cathode orders; the case stays in the
       startup bench.
     - startup bench at every corner (pga 0 and 15); reruns in the design failure notes.
     - did not recur in any rerun; the bench starts every corner from vdd at 0 with pga 0
   * - R5
     - The CMFB filter precharge came from a capacitor that follows vdd, so a 10 us ramp left
       `out` 200.8 mV off at ss_hot.
     - serious
     - Precharge held by a supply detector and released by a timer charged from the bias.
     - startup bench case with a 10 us ramp at every corner; one-off run with the cathode supply
       after vdd.
     - fixed: the 10 us ramp reads 0.8 to 8.1 mV at the corners and 3.2 to 6.2 mV over the 16
       samples (CI run); with the cathode
       supply after vdd, `out` needs 1.9 us after the cathode at pga 15, so the cathode-first order
       stands (CMFB document)
   * - R6
     - The loop bench repeated the board and its own cathode search.
     - minor
     - The loop bench uses the shared board, DUT and trim includes, broken at the CMFB sense pin.
     - loop bench at every corner.
     - fixed
   * - D10
     - A fixed-volt or fixed-share gate bias cannot hold the driver overlap near 0.6 of the gate
       swing over the threefold spread of the kit's natural overdrive.
     - blocking
     - Gate biases from replica legs whose current is set by a reference, trimmed by beta about
       +/-20% in eight steps.
     - 64-pair maps at tt, ss_cold and ss_hot; the eye at the cold low-supply crossing.
     - replaced by P1: the legs now take the reference current, so W follows the reference's
       NMOS overdrive and is not held in volts (bias deck); the eye at ss_cold, now 1.08 V,
       reads 0.976 with zero symbol errors at alpha 2, beta 4 (CI run of commit 22e0ab0)
   * - D11
     - A gate time constant of 200 ns stacks on the 220 ns board tail and moves the PDBUF output
       by 10 to 18 mV between 1 and 2 us.
     - serious
     - Gate R C at most 130 ns with wcs passives.
     - bias_startup at every corner and 16 samples; wander printed by the eye at ff_cold.
     - met: gate R C about 100 ns at tt with the recentred sizing (106 and 102 ns with wcs
       passives at 85 C on the previous sizing); bias_error_mv 4.9 to 5.3 at the corners; wander
       1.09% of the outer spacing at ff_cold (CI run)
   * - D12
     - In a DC sweep the PDBUF coupling capacitors are open and its gates stay at their bias, so
       a model fitted from DC sweeps gets a flat PDBUF and a record with one level.
     - serious
     - The model testbench reads PDBUF from quasi-static holds, its input swing high-passed by
       the coupling time constant from an AC run, and the model carries that high-pass.
     - model testbench at tt: fitted PDBUF gain at alpha 4 and beta 4 against the transistors'
       holds and AC gain; model_rlm.
     - met: slope at the idle point -0.703 against -0.701 from the AC run, secant over the outer
       holds -0.7384 fitted and read; model_rlm 0.0062 (CI run of commit 2246f22). Once SIGBUF's
       and the PGA's PMOS gates were coupled too, the same held for them: the model reads both
       against the swing about a low-pass, and the PGA fit steps `out` from VDD/2; model_rlm
       0.0088 (CI run of commit 0710a46; design failure notes)
   * - C1
     - The startup bench named no codes. At pga 15 the board tail reaches `out` with a gain of
       about 3, and a 1 MHz loop leaves 25 to 37 mV at 1 us, so a bench at the eye code passes
       a driver that misses 30 mV.
     - serious
     - The startup bench runs pga 0 and 15 with beta 7 and alpha 0 and 7 in one deck and prints
       the worst.
     - startup bench at every corner and 16 samples.
     - fixed: worst out_error_mv 11.2 over the four cases at the corners (ff_cold, pga 15) and
       8.3 over 16 samples (CI run), with the CMFB's fast-settle bypass
   * - C2
     - Setting the cathode voltage per mismatch sample trimmed out the CMFB offset (up to 0.5 mA
       at the 30 mV limit), so the mismatch rows never saw it.
     - serious
     - The cathode is set once per corner on a reference VCSEL alone, its anode held at VDD/2
       through its bond wire, and every bench and sample uses it.
     - eye, imod and startup benches; eye over 8 samples.
     - fixed: the trim prints ivcsel_ref_ma 6.0 and the operating current of the driver
       (6.06 mA at tt on the schematic, ac bench)

Review of the built PDBUF bias
------------------------------

The PDBUF was built with a gate-bias reference that differs from the plan: the mirror master
current is a 25:75 blend of a trip-point replica current and an rppd resistor current, instead of
a reference that holds the driver overdrive in volts. That change was reviewed by a reviewer with
no part in it, given only the specification, the plan and a one-page description of the change.
The reviewer rebuilt the bias chain from its sizes in ngspice (single sg13_lv devices, one thread)
and worked the cases below. The figures in the failing cases are the reviewer's rebuild, not the
project's netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - The blend does not hold the overlap W in volts. At the mid code W is 31 to 107 mV over the
       four corners (63 mV at tt, 31 mV at ss_hot, 104 mV at ff_cold), a 3.4 to 1 spread, and the
       beta windows at ss_hot (12 to 42 mV) and ff_cold (82 to 118 mV) do not overlap. What it
       holds is W over the load's natural overdrive, 0.38 to 0.55.
     - serious
     - State the rule that is built (W a fixed share of the natural overdrive, because the
       termination, SIGBUF and the PDBUF load compress in proportion to their own overdrive, as
       the first attempt of the design failure notes shows), or build the volt reference.
     - A bias deck printing W and the natural overdrive at every corner and crossing.
     - open, listed: with the legs fed from the reference the bias deck reads W at 47 to 67 mV
       (NMOS) at beta 4 over the corners, following the reference's NMOS overdrive, neither in
       volts nor near D10's 105 mV (schematics, PDBUF's second pass); the PDBUF document states
       the rule as built
   * - P2
     - The best beta lies at or past the low end at ss_hot (beta 0, sum 2.04 still falling 0.015 a
       step) and beta 4 is optimal at no corner (best beta 2, 2, 0 and 1 at tt, ss_cold, ss_hot
       and ff_cold). One sigma of mismatch moves the sum by about half a beta step.
     - serious
     - Recentre beta so that code 4 carries about 0.8 of today's mid current, with 9% steps, or
       add a bit on the expansive side.
     - Static maps at the four corners and over the 8 ss_hot samples.
     - fixed: with the stages on the reference the modulation row has margin (5.93 mA at
       ss_hot), so the beta legs were halved and code 4 carries the old code-1 current; the eye
       chose beta 4, 4, 3 and 3 at tt, ss_cold, ss_hot and ff_cold and 3 to 6 over the 8 tt
       samples (CI run of commit 22e0ab0); the ss_hot samples were not rerun
   * - P3
     - At ss, 1.08 V, -10 C the trip share collapses (6 uA against 53 uA at tt) and PDBUF
       compresses at every beta code (sum 2.10 to 2.41 against 1.74 to 1.98 at ss_cold), which
       points to a static RLM near 0.85 there.
     - serious
     - Extend the expansive end of beta (with P2), or list the crossing.
     - The eye at the ss 1.08 V -10 C crossing (make crossings).
     - fixed: the crossing is now the corner ss_cold, and with every stage on the reference it
       reads static and PRBS7 RLM 0.977 and 0.976 at alpha 2, beta 4, 2.91 GHz and bias_error_mv
       within its row (CI run of commit 22e0ab0)
   * - P4
     - With bcs cmim at ff_cold the coupling capacitors are 6.4 and 6.7 times the gate capacitance
       at the alpha extremes (Miller counted), a swing loss of 13 to 14% against the 11% budget.
     - minor
     - 3.8 pF with 22.5 kohm on the PMOS gate and 1.9 pF with 46 kohm on the NMOS gate.
     - AC ratio from `in` to each driver gate at alpha 0 and 7, ff_cold.
     - fixed: NMOS coupling 2.17 pF with 41 kohm; the bias deck reads 8.0 and 8.3 times the gate
       (NMOS) and 9.0 and 9.3 (PMOS) at ff_cold
   * - P5
     - Wide single-finger sg13_lv devices leave the model's range (a 205 um PMOS gives 97 uA with
       one finger against 5.7 mA with 20), and the 1/5 replica ratio holds only at equal finger
       widths.
     - minor
     - Fingers of 10 um or less, the replica's finger width equal to the driver's.
     - A check of w/ng on every sg13_lv instance.
     - mostly fixed: no sg13_lv finger is over 10 um, and each replica has its driver's finger
       width (4.3 and 5.66 um); the NMOS alpha legs keep 1.28 um fingers, which carry 50 to 78%
       of the driver's current density (matching them cost 3% of modulation at ss_hot)

Review of the headroom route
----------------------------

When ss_cold moved to 1.08 V, the stages were moved to currents from a reference (doc/headroom.md).
Before sizing, the route was given with the specification and the plan to a reviewer with no part
in it, who worked the cases below in small ngspice decks of single sg13_lv devices and the
termination and SIGBUF sized from the route. H2 and H5 are the plan's own findings on the same
change, and L1 to L4 are repairs to the landed design that were found in its review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H6
     - With the board capacitor discharged, a termination whose PMOS is a current source of
       about 0.65 mA charges 2.2 nF at 0.24 V/us, so `in` still moves 182 mV between 1 and 2 us
       at ss_cold (31 mV at ff_cold) against the 10 mV of bias_startup; a plain source at vbp
       with a 50 ohm NMOS alone still moves 33 mV.
     - blocking
     - A large-signal pull-up at `in` that is idle at its DC point.
     - startup bench at ss_cold and ff_cold with the board capacitor discharged (bias_error_mv
       covers `in` and n1); the ss 1.20 V -10 C crossing.
     - fixed: a charger holds `in` at the DC of a replica of the termination's fixed part for about
       0.8 us after power-up, then turns off for good. The hold is now linear (a hold switched by
       logic cycled for the whole 0.8 us and cost the CI 20 minutes a startup run; design failure
       notes); bias_error_mv 7.51 mV at ss_cold and 0.20 to 3.6 mV at the other corners on the
       drawn core (CI run of commit 0710a46)
   * - H7
     - n2 sits at the NMOS Vgs, 0.611 V at ss_cold, so 450 mVpp at n2 leaves the driver PMOS
       0.244 V of Vsd at the top of the swing, where it loses 26% of its current against 15% for
       the NMOS at the bottom: even-order compression set by the supply.
     - serious
     - Hold n2 nearer VDD/2, or cut the swing at n2 with a wider PGA, or budget the compression
       inside alpha's range.
     - eye at ss_cold with alpha's chosen code not at either end of its range.
     - budgeted in alpha: n2 sits about 60 mV above VDD/2 at ss_cold, and the eye trim picks alpha 2
       there, 3 at tt and ff_cold and 4 at ss_hot, inside the range (drawn core, one-off runs
       on the trees of commits bfc48b8 and 6d490f4)
   * - H8
     - A diode-connected replica PMOS sits at its own Vsg while the path's PMOS sit at vdd minus
       the NMOS Vgs; at equal gate voltage the path current is 0.90 of the replica's at ss_cold
       and 1.28 at ff_cold, a 1.43 to 1 spread on that alone, more than the route's budget for
       the whole reference.
     - serious
     - Servo vbp so that a replica PMOS with its drain on an NMOS diode of the path's density
       carries the reference current.
     - an operating point at the four corners with each stage's current over the reference
       current.
     - fixed: vbp is servoed on a replica PMOS whose drain sits on an NMOS diode of the path's
       density; path current over reference current 1.01 to 1.05 at the four corners (scratch
       operating points of the first cut of the reference, doc/headroom.md)
   * - H9
     - Self-biased cascodes in the reference need two PMOS Vsg of 0.55 V each at ss_cold, more
       than the 1.08 V supply.
     - blocking if self-biased
     - No stacked self-biased cascodes; long channels instead.
     - the reference's current over vdd from 0 to 1.32 V and its start-up at ramps from 10 ns
       to 1 ms.
     - fixed: the constant-gm core has long channels and no stacked diodes; alone it starts at
       ramps of 10 ns, 100 ns, 10 us and 1 ms at ss_cold and ff_cold and settles to its
       operating point (scratch runs of the first cut of the reference)
   * - H2
     - A 100 mV overdrive floor for PDBUF's drivers would remove beta's expansive codes.
     - serious
     - The floor applies to the linear stages only; the drivers keep D10's W range.
     - bias deck's W at every corner; the 64-pair static map at ss_cold.
     - partly met, listed: the drivers keep their split gates and beta's range (chosen beta 3 or 4
       at every corner), but W follows the reference's NMOS overdrive, 47 to 67 mV at beta 4,
       and is not held in volts (P1 in signoff/pending)
   * - H5
     - A well bias can only add current and forward-biases the wells at power-up.
     - serious
     - No well bias is used; every stage current comes from the reference.
     - none needed, as no well bias is built (netlists).
     - closed: no well bias in the design
   * - L1
     - PDBUF's coupling capacitors sat about 100 um from the gates they drive, so the gate nets
       carried long wires on their highest-impedance nodes.
     - serious
     - Capacitors beside the gates they drive.
     - extracted gate-net capacitance before and after; pdbuf_bandwidth at ss_cold.
     - fixed: the coupling capacitors sit at the ends of their driver rows; extracted gn 42.9 to
       32.7 fF and gp 47.7 to 39.1 fF (first redraw, `signoff extract`); pdbuf_bandwidth 5.76 GHz
       at ss_cold (one-off run of the layout configuration on the tree of commit 6d490f4)
   * - L2
     - `out` goes below vss at power-up with the cathode on (about -0.2 V), which forward-biases
       the drain junctions on `out` lightly; nothing showed it.
     - serious
     - The startup bench prints the lowest `out` in every case, and the project row out_floor
       holds it above -0.3 V at every corner.
     - startup bench, row out_floor.
     - fixed: a 100 um NMOS clamp with gate and source on vss (CMFB) holds `out` at -0.295 V at
       ss_cold, -0.270 V at ss_hot, -0.225 V at tt and -0.177 V at ff_cold (one-off run on the
       tree of commit bfc48b8); without it ss_cold read -0.317 V
   * - L3
     - The eye bench kept three pair searches that only comparison runs used.
     - minor
     - The fitted search stays, with the full 64-pair map for one-off runs (SAWLM_SEARCH=full);
       the grid and coordinate searches and their tests are removed.
     - pytest of the full map and the fitted search.
     - fixed
   * - L4
     - `make eye` printed nothing for minutes on a clean clone.
     - minor
     - The eye testbench writes a line to progress.log in its run folder after each step
       (bias, pga code, pairs, PRBS7 record), and `make eye` follows it.
     - `make eye` on a clean clone.
     - fixed: `make eye` on the working tree of this change (not a clean clone) showed the bias
       line 2 min 14 s after the testbench started and the pga line 1 min 34 s later, each as
       its step ended, with other runs sharing the cores

Modes
-----

The plan's Modes section was reviewed with the plan (H1, H3 and H4). The supervisor is built as a
block of its own and judged by signoff/sawlm_modes.toml; the disable pin and the regulation of
`out` without the VCSEL are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - With the cathode at its trimmed voltage and `out` at 0 V the VCSEL still carries 41 to
       392 uA over the corners, so holding `out` at vss does not bring its current to zero.
     - serious
     - The disable budget is a junction current below 0.4 times the threshold at the corner's
       temperature, with `out` held at vss and never below; the datasheet says that a module
       needing the off-transmitter level switches its cathode supply.
     - disable testbench at every corner (junction current, time to the bound, lowest `out`).
     - open: the dis pin and its testbench are not built (laser_disable in signoff/pending)
   * - H3
     - The CMFB's supply detector follows the MOS threshold (0.68 to 0.90 V over the corners)
       and has no hysteresis.
     - serious
     - sawlm_supervisor compares a divided vdd with a bandgap made of two npn13G2 banks and adds
       about 30 mV of hysteresis by shorting part of the divider while ok is high.
     - supervisor testbench: slow sweeps of vdd up and down at every corner, 16 mismatch samples
       at ss_cold and ff_cold, 100 ns and 100 us power-up ramps; planted fault (half of the large
       bank left out).
     - met on the block alone: trips 0.997 to 0.998 V rising and 0.967 to 0.969 V falling, 29 to
       30 mV of hysteresis at the four corners, mean plus or minus three sigma within 0.940 to
       1.029 V over 16 samples (CI run of commit d4eae25; doc/supervisor.md); not yet wired
       into the driver (supervisor_wiring in signoff/pending)
   * - H4
     - Before the VCSEL conducts, a source-only CMFB cannot hold `out`, which sits 220 to 360 mV
       above VDD/2 until the cathode arrives.
     - serious
     - A sink leg on the CMFB's error amplifier, and a soft start of its source so that the
       junction current stays under 12 mA.
     - a supply-order testbench with the cathode 2 and 5 us after vdd at every corner; the
       startup testbench's ivcsel_peak_ma.
     - open: a first cut on branch modes-cmfb meets the late-cathode figures 1 us after the
       cathode (2.9 to 5.7 mV) and peaks at 10.0 mA, but its loop hunts between 0 V and vdd
       before the cathode arrives, so it is not merged (supply_order and vcsel_peak in
       signoff/pending; design failure notes)


Reference share
---------------

At ff, 1.32 V, 85 C the path was fast enough to ring the VCSEL at its lowest level, and the
reference gained a second share of the stage current (doc/headroom.md). One reviewer, given only
the specification, the plan and the proposed change, worked cases through the change on the kit's
models. G1 to G3 are its findings. The change as built differs from the one reviewed, which
copied vbn onto the resistor with an amplifier servo.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - PRBS7 RLM 0.906 at ff, 1.32 V, 85 C, as the 4.38 GHz path rings the VCSEL at its
       lowest level.
     - serious
     - A nearly constant share of the stage current.
     - eye testbench at ff_hot.
     - Met: 0.956 at ff_hot (CI run of commit 261826a).
   * - G1
     - The amplifier servo that copied vbn onto the resistor had 40 to 46 dB of loop gain, because
       it sensed a 40 kohm resistor, and with the vbp servo's 15 um capacitor it oscillated at 65
       to 75 MHz at every corner after power-up (reviewer's decks, block alone).
     - blocking
     - The share is a local two-transistor loop (xc1 sets the Vgs, xc2 carries it over R3) with
       its one slow node at y, and no amplifier.
     - bias_loop testbench at every corner (bias_share_pm, at least 60 deg); startup testbench
       at every corner and 16 samples.
     - Met: bias_share_pm 73.9 to 81.5 deg, bias_error_mv 8.37 at ss_cold at most (CI run of commit 261826a).
   * - G2
     - With the kit's rppd a vbn-over-R share stays near 13.8 uA at every corner, so the figures
       quoted from the change's first run with ideal copies did not hold for kit parts.
     - minor
     - Figures are quoted from runs of the share as built; the share is 40% of the ss_cold
       current rather than 27%.
     - eye testbench at ff_hot; ac testbench at ss_cold.
     - Met: ff_hot PRBS7 RLM 0.956, ss_cold 2.91 GHz (CI run of commit 261826a).
   * - G3
     - The vbp servo opened alone has 53 to 59 deg of phase margin at the five corners.
     - minor
     - None. Its 30 um capacitor, proposed by the review, took bias_error_mv at ss_cold from
       9.75 to 12.6 (design failure notes), and in the core, with the blocks' gate networks on
       vbp, the servo reads far more margin.
     - bias_loop testbench at every corner (bias_servo_pm, at least 60 deg).
     - Met in the core: bias_servo_pm 145 to 153 deg (CI run of commit 261826a); 53 to 59 deg alone.
