Design review
=============

The plan of ilomix was read by reviewers who had no part in it, working
concrete cases by hand from the requirements and the plan alone. Each fault
they could show is listed here with the test or run that now covers it. A
second reading of the plan added DR-10 and DR-11, and a reading of the
revised plan and of whole-mixer two-tone runs of the first cut added DR-12
to DR-16. No limit of the specification was eased for any of them.

Every figure named in the last column is printed by the bench given there,
on the schematic, at the corners that ``signoff/ilomix.toml`` runs (tt,
slow_cold, fast_hot) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With a gain of -4 the LO amplifier swings 2.5 V peak to peak at
       0 dBm. On an HBT cascode or follower that swing puts 2.3 to 3.05 V
       across an npn13G2, and a single-ended limiter whose emitters follow
       the base spans 1.7 V at +6 dBm.
     - Blocks the design (npn_breakdown fails at every corner)
     - The swing sits on the drain of an sg13_hv NMOS cascode. R2 returns
       through a MIM block so the output rests near mid-supply, and a 3:1
       capacitive divider keeps the limiter base within 0.5 V peak.
     - Row npn_breakdown (lo_drive at +6 dBm). lo_drive also prints the
       limiter base swing (limiter_swing_v) and the largest reverse VBE
       (vbe_reverse_max_v).
   * - DR-2
     - A chain on a diode-lifted rail has 2.0 V of span at slow_cold
       against 1.8 V of VTn plus VTp. Its edges take 280 to 425 ps against
       a 187 ps half period at 2.68 GHz, so the switches barely turn on.
     - Blocks the design (gain_2g7 fails at slow_cold)
     - VSSL is regulated to the higher of VSS and VDD - 3.05 V, so the span
       stays near 3.0 V. Eight stages at fanout near 1.35 give edges within
       140 ps.
     - Row gain_2g7 at slow_cold. mixer_2g7 prints the edge time
       (gate_edge_ps). Rows lo_gate_edge_2g7 and lo_gate_edge_2g7_ss_hot
       hold the quad gate edge of lo_path at 2.68 GHz at every corner and
       at ss, 3.0 V, 90 C.
   * - DR-3
     - Complementary phases cross at mid-span (2.0 to 2.1 V) while a switch
       with its source at VCM turns on at 2.17 to 2.30 V. All four switches
       are off for 24 to 160 ps at each crossing, so the RF nodes float and
       spike.
     - Fails the gain rows at slow_cold and the model agreement
     - The gates are AC-coupled and biased from VG0 = VCM + VT + 0.3 V,
       where VT comes from a replica switch at the same source-to-body
       voltage.
     - mixer_2g0 prints the smallest overlap margin (overlap_margin_v) at
       every corner, held by the row mixer_overlap_2g7 for mixer_2g7. Rows
       lo_overlap_2g7, lo_overlap_2g7_ss_hot and lo_overlap_mismatch hold
       lo_path at 2.68 GHz at every corner, at ss, 3.0 V, 90 C and over 8
       mismatch samples. The sf and fs crossing runs of lo_path.
   * - DR-4
     - The output common mode of a bleeder TIA follows VDD while VCM does
       not, and a 3:1 bleed multiplies a tail error by four. At slow_cold
       the output common mode rises 0.47 V and 2.3 mA a side flows back
       through Rf and the switches.
     - Blocks the design at slow_cold
     - VCM = VBE + 0.45 V, and a replica half-TIA servo sets the bleeder
       gates so the output common mode equals VCM at every corner. Tail and
       bleeders have L of at least 1 um.
     - Rows bias_loop_phase_margin and bias_startup. tia_twotone prints
       the DC current per switch (switch_dc_ma) and the output common-mode
       offset (ifcm_offset_mv). The ff 3.6 V -40 C crossing run.
   * - DR-5
     - A balun with k = 0.9 and Q = 10 loses 2.4 to 4.3 dB across the band,
       and the gain budget counted Ron twice. Recomputed gain at slow_cold
       was +1.5 dB at 0.7 GHz.
     - Loses margin (gain_0g7 fails together with DR-2 or DR-6)
     - The balun is stated as k = 0.95 and Q = 20 at 2 GHz, with a loss
       budget of 1.5 dB mid-band and 2.5 dB at 0.7 GHz. The gain budget
       was redone.
     - Rows gain_0g7 and gain_2g7. mixer_0g7 and mixer_2g7 print the
       balun loss (balun_loss_db).
   * - DR-6
     - An npn13G2 pair at 3 mA per NX (NX = 4 a side) has an open-loop
       gain near 31 dB and 1.15 nV/sqrt(Hz) of input noise, so the SSB
       noise estimate reaches 13.5 to 14.3 dB.
     - Fails nf_ssb_2g0 and loses gain
     - At least 32 NX a side as separate instances, at most 2.2 mA per NX
       at typical.
     - Row nf_ssb_2g0. tia_loop prints the open-loop gain at 20 MHz
       (open_loop_gain_db). lo_drive prints the largest current per NX
       (icnx_max_ma).
   * - DR-7
     - The process specification states the 3.3 V gate limit for gate
       lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the switches
       and chain use 0.45 um.
     - Asks for margin
     - Not adopted as proposed. The kit's own 3.3 V I/O level shifters use
       sg13_hv at 0.45 um with full gate swing. The chain's gates see its
       3.05 V span and their edges' overshoot in normal operation.
     - Rows hv_gate_stress and lo_gap_gate_stress at every corner, 3.6 V at
       fast_hot.
   * - DR-8
     - The OIP3 row with 8 mismatch samples and no corners was judged at
       typical only.
     - Row coverage
     - Split into tia_oip3 (every corner) and tia_oip3_mismatch
       (8 samples).
     - The locked limits.
   * - DR-9
     - lo_drive runs three whole-mixer transients in series, the longest
       path of CI.
     - CI time
     - Kept. Each whole-mixer run lasts 75 ns and records its last 50 ns,
       and lo_drive is the first bench of the configuration.
     - The wall time printed at the end of ``.ci/run``.
   * - DR-10
     - With the supply on and no LO, the chain latches with one phase at
       each rail and every quad gate settles at VG0. The first edge after
       the LO starts is a full 3.05 V step, and a coupling capacitor of ten
       times the gate capacitance passes 2.77 V of it, so the gate reaches
       about VT + 3.07 V above the channel.
     - Breaks the gate oxide limit at every LO start
     - The coupling capacitor is 0.9 pF against 0.24 to 0.66 pF of gate
       capacitance, a ratio near 0.58, so the first edge lifts a gate by
       about 1.8 V. A block run that started latched gave at most 3.00 V at
       slow_cold.
     - Every lo_drive run starts from the operating point without LO, where
       the chain sits at its threshold (a half-span first edge), and lo_gap
       stops the LO for 20 ns and starts it again. Both count in vgs_max_v
       (rows hv_gate_stress and lo_gap_gate_stress).
   * - DR-11
     - At 3.6 V and 90 C a follower with one diode in series with its
       collector rests at 1.4 V collector to emitter, so a modest RF input
       takes it past 1.6 V. lo_drive stated no RF level, so a small gain
       test tone passed the breakdown row.
     - Fails npn_breakdown at a normal input level
     - The maximum RF input is two tones of -15 dBm each (peak envelope
       -9 dBm). lo_drive applies a single tone at that peak level. Each
       follower collector is held by an npn cascode whose base is driven
       by a PMOS output stage to 1.05 times VCM plus 1.4 VBE and 0.52 V, or
       to VDD where the supply is lower, so the two share VDD - VCM.
     - Row npn_breakdown with the maximum input applied. Rows
       dr12_tia_min_vce and tia_overload_vce.
   * - DR-12
     - The TIA's inputs and outputs both sit at VCM and its collectors one
       follower VBE above the output, so pair and cascode share two VBE. An
       offset that reverse-biases the pair comes out of the cascode, and at
       the maximum input a cascode at fast_hot falls to 0.17 V of VCE with
       its base-collector junction forward-biased.
     - Blocks the design (saturation at the maximum input)
     - The cascode base is driven by a buffer with a PMOS output from a
       reference one VBE and 0.1 V above VCM, so a saturated cascode cannot
       drag it down. The tail and follower sinks run from the VCM reference.
     - tia_twotone prints the smallest VCE of any TIA npn13G2 at the
       maximum input (vce_min_v), held by rows dr12_tia_min_vce at every
       corner and dr12_tia_min_vce_mismatch over 8 samples at tt. lo_drive
       prints the same figure over the whole-mixer record at the maximum
       input (tia_vce_min_v, row dr12_tia_vce_min).
   * - DR-13
     - The power budget undercounted the bias block and the LO amplifier,
       and the chain's switched capacitance at fanout 1.35 with 300 um
       switches draws about 51 mA at 1.98 GHz, 317 mW in all.
     - Fails supply_power
     - The chain is budgeted at 42 mA from its switched capacitance and the
       total at 86 mA (283 mW).
     - Row supply_power at tt (mixer_2g0). lo_path prints the chain current
       at 1.98 GHz.
   * - DR-14
     - The follower-cascode base must sit within about 0.1 V of VDD at
       3.0 V and -40 C and below about 3.24 V at 3.6 V and 90 C. A follower
       buffer with 0.2 V of dropout brings back the first cut's clipping.
       VG0 lies only 0.12 V below VDD at 3.0 V and -40 C.
     - Loses margin, blocks the design if the base is driven by a follower
     - A two-stage buffer with a PMOS common-source output and a gain of
       1.05 sits 0.05 V below VDD at 3.0 V and -40 C and reaches VDD once
       its reference drops out at a lower supply.
     - tia_twotone prints the smallest follower current at the maximum
       input (follower_min_ma, row dr14_follower_current). tia_overload
       prints the largest VCE at the absolute maximum input (row
       tia_overload_vce). lo_path prints the VG0 headroom below VDD.
   * - DR-15
     - The whole mixer's IIP3 at tt falls from +12.7 dBm at -16 dBm a tone
       to +3.5 dBm at -13 dBm a tone, because the TIA output stage starts to
       limit at the maximum input. The IIP3 is then set by clipping, not by
       the TIA's cubic term.
     - Fails iip3_2g0 once the model is held to the transistors
     - The output stage no longer cuts off at the maximum input (sinks of
       7.5 mA from the VCM reference, wider bleeders), and Rf near 150 ohm
       lowers the conversion gain toward +5 dB.
     - tia_twotone prints the intercept at two levels 6 dB apart and at
       the maximum input (row tia_oip3_level_spread). mixer_2g0 prints how
       far the gain at the maximum input lies below the small-signal gain
       (row max_input_compression, at most 0.2 dB). The model bench takes
       the TIA's curvature at the maximum input (row iip3_2g0).
       ``make iip3-transistor`` runs the whole mixer with two tones at tt at
       -21, -15 and -9 dBm a tone and prints the IIP3 and the IM3 slopes,
       for comparison with the model's.
   * - DR-16
     - With one tone only, the IF phase still drifts after 100 ns of
       settling, which puts skirts at -56 dBc (slow_cold) and -63 dBc (tt)
       in the bins 5 MHz from the tone. Any IM3 product below them is the
       floor.
     - Gives a wrong IIP3 from any whole-mixer two-tone record
     - Two-tone runs settle for 150 ns, and an IM3 product counts only where
       it stands at least 10 dB above a one-tone run's level in the same
       bin.
     - ``make im3`` runs the one-tone floor beside every two-tone run and
       prints each product's clearance above it. ``make iip3-transistor``
       runs each tone alone beside the two tones and takes both tones'
       records off the two-tone one, so the skirts leave the IM3 bins.

A finding of the model comparison, outside the table because no row holds
it: ``make iip3-transistor`` at tt gave the whole mixer +23.3 dBm of IIP3 at
two tones of -15 dBm and +21.0 dBm at -21 dBm, where the model gives
+27.8 dBm at both. The model reads 4.5 to 6.8 dB high, and the cause was not
found. The datasheet, under Behavioural model, names what the model leaves
out.

Minor notes from the same reading. The held-state noise estimate does not
see the higher TIA noise gain during overlap (about 1 dB). The TIA followers
clip near +1 dBm output, so two-tone levels stay well below that. The TIA
loop bench sees the balun near a short at the loop's crossover, which is
conservative.

Reading of the eight-stage chain
--------------------------------

The LO chain has eight stages where the plan has seven, so it was read on
its own, case by case, from the plan, the specification, the chain, quad,
limiter and top netlists, the layout script and the LO benches, with short
LO-path runs where a case needed a figure. The table gives each finding and
what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C-1
     - With stages 5 and 8 AC-coupled, the inputs of stage 8 reach 3.53 to
       3.56 V of gate stress when the LO stops: the DC-coupled stages turn
       the front's slow drift into single edges, and a coupled input that
       has settled at its threshold is carried a whole coupled span past a
       rail.
     - Blocks the design
     - Open after three attempts (doc/failures.rst). DC coupling behind the
       front stages removed the case but stalled the chain under mismatch at
       ss, 3.0 V, 90 C, so the coupled chain is kept.
     - lo_gap stops the LO for 20 ns and starts it again (row
       lo_gap_gate_stress at every corner, open on ``signoff/pending``).
   * - C-2
     - At ss, 3.0 V, 90 C the chain misses cycles for about 10 ns after the
       LO starts, and a coupled stage-8 input reached 3.30 V.
     - Loses margin
     - None yet. The case is the start from idle at the speed corner.
     - lo_gap at ss, 3.0 V, 90 C (doc/crossings.rst).
   * - C-3
     - chain_edge drives the chain with 1 V peak to peak, while the
       limiter's collector loads swing 0.7 V, so its edges read fast.
     - Loses margin on that row
     - The stand-in swings 0.7 V.
     - Row chain_gate_edge of ``signoff/lo_chain.toml``.
   * - C-4
     - The chain's rails were Metal1 2 um wide over 187 um, about 10 ohm end
       to end with 20 mA a chain, above the kit's 1 mA/um for Metal1.
     - Loses margin, and electromigration
     - Rails of 8 um Metal1 with a Metal2 strap, 23 mA at the kit's 1 and
       2 mA/um. The extraction holds capacitance only, so the rails' drop is
       not simulated.
     - DRC and LVS of ``signoff/lo_chain.toml``.
   * - C-5
     - Without LO every inverter of the old chain idled at its threshold and
       drew 41 mA at tt and 55 mA at ff, 3.6 V, -40 C.
     - Note, current without LO is not specified
     - None. The chain's current late in an LO pause is printed for the
       datasheet.
     - lo_gap prints it (pause_chain_current_ma).
   * - C-6
     - The routes from the chain to the quad are drawn in neither block and
       carried no wire load.
     - Note
     - 20 fF on each of LOP and LON in the top level and in lo_path.
     - Every whole-mixer bench.
   * - C-7
     - The chain idles at its threshold, 0.09 to 0.17 V below mid-span, and
       the self-bias time constants are 5 to 10 ns, not the plan's few ns.
     - Note
     - The netlist and README say threshold. The front stages keep 8 kohm
       for the operating point at slow_cold, and stages 5 and 8 need their
       slow self-bias for the first LO pulse after idle.
     - lo_path settles within its record at every corner.

No fault was found in the parity: with eight stages LIMP drives LOP and LIMN
drives LON, still in antiphase, so only the IF polarity differs from a
seven-stage chain, and no bench depends on that sign. The stage ratios lie
between 1.33 and 1.38. In the reading's runs the duty of LOP and LON lay
near 54 % at slow_cold and at ss, 3.0 V, 90 C, and the two phases differed
by 0.3 % or less, a shift common to both that adds overlap rather than skew.
Mismatch of the overlap margin is judged at tt only, while ss, 3.0 V, 90 C
is where skew matters most, and an idle chain is a high-gain amplifier for
any interference on its input. These stay notes.

Review of the plan for modes and the drawn core
-----------------------------------------------

After the corners closed and the model landed, the plan changed again: a
DC-coupled back for the LO chain, a push-pull rail regulator, an EN shutdown
mode, an LO amplifier that clips without saturating, a model that commutes
each switch by its own overdrive, and a drawn core. One reviewer with no part
in it read the specification, the revised plan, the findings above and the
cells, and worked cases by hand at the limits and the mode changes. Each
finding is listed with what covers it now. DR-17 and DR-20 belong to the EN
mode, and DR-22 and DR-23 to the model's per-switch commutation, neither of
which is built yet, so their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-17
     - EN low at 3.6 V lets VSSL rise toward VDD while the shunt's gate
       sits near VSS, so the 2000 um shunt, the error amplifier's PMOS on
       TAP and an unreferenced follower see about 3.6 V across a gate.
     - Blocks the EN mode
     - Not built yet: ilomix has no EN input so far. The plan gives the
       shunt and the error amplifier's output an sg13_hv cascode with its
       gate at VDD and ties the follower's gate to VSSL in shutdown.
     - None yet; listed as ``en_mode`` on ``signoff/pending``.
   * - DR-18
     - A span allowed to reach 3.2 V puts a DC-coupled gate at about 3.37 V,
       and a stage coupled at 0.5 whose driver rests through a 1 us gap
       reaches 3.34 V. The rail reference lay below its zero-TC point, so
       the span rose 40 to 90 mV at -40 C.
     - Fails a row (gate stress in lo_gap)
     - Behind the AC-coupled front every chain stage is DC-coupled or
       coupled at a ratio of 0.35. The rail reference sits near its zero-TC
       point and the regulator is push-pull, so the span holds within
       3.10 V.
     - lo_gap pauses the LO for 20 ns at every corner (rows
       lo_gap_gate_stress and lo_gap_span), with both rows again at ss,
       3.0 V, 90 C and at ff, 3.6 V, -40 C. rail_step steps a stand-in
       chain load from 40 to 10 mA and back (rows rail_step_span and
       rail_step_span_fast_cold). ``make lo-gap-long`` pauses the LO for
       1 us at the same five points, outside CI, because the chain runs
       free in a pause (``signoff/pending``).
   * - DR-19
     - At +6 dBm with R2/R1 = 4 and a 50 ohm match the loop asks the LO
       amplifier for 5.06 V pp against 2.55 to 3.15 V of room. A
       common-emitter npn has no current limit at its bottom clip, so it
       saturated (0.09 V of VCE).
     - Blocks the design (saturation at every corner)
     - The LO amplifier is an emitter-coupled npn13G2 pair that steers a
       limited tail, with base clamps that take the input current beyond
       it, and R2 is four units of R1.
     - lo_path prints the pair's smallest VCE, its largest forward VBC and
       the LO-port S11 at 0.68 and 2.68 GHz and -3, 0 and +6 dBm (rows
       loamp_vce_lo_path and lo_port_s11), and lo_drive the same VCE over
       its three LO powers (row loamp_vce_lo_drive). lo_amp_loop prints
       both unity-gain crossings of the new loop (rows lo_amp_phase_margin
       and lo_amp_phase_margin_lower).
   * - DR-20
     - With EN low and the LO at +6 dBm, the LO amplifier's resistor
       references either draw about 16 mA or, cut, leave the base swinging
       to a reverse VBE past 1.0 V.
     - Fails a row once the EN mode exists
     - Not built yet. The plan shorts the amplifier's base to VSS through
       an sg13_hv NMOS of about 10 ohm in shutdown.
     - None yet; listed as ``en_mode`` on ``signoff/pending``.
   * - DR-21
     - A whole-mixer transient costs about 3 CPU s per simulated ns, so an
       EN bench on the whole mixer or a slow duty loop would add hours of
       CPU to CI.
     - Blocks CI's 30 minutes
     - The chain's back is sized for its duty without a loop, and its two
       coupled stages at 0.35 reset the duty. Every bench prints its
       simulated span (sim_span_ns) and its CPU time (cpu_s, from ngspice's
       own analysis time through measure.cost).
     - The CI time printed at the end of ``.ci/run``; sim_span_ns and cpu_s
       of every bench in the sign-off run's values.
   * - DR-22
     - The model commutes by the LO voltage alone and reads 4.5 dB above
       the transistors' IIP3 at tt and below them at slow_cold.
     - Fails iip3_2g0 as a statement about the circuit
     - Not built yet. The plan commutes each switch by its own gate-to-
       channel overdrive.
     - None yet; listed as ``model_per_switch`` on ``signoff/pending``.
   * - DR-23
     - At -21 dBm a tone the transistor IM3 products lie 32 dB below the
       one-tone residue taken off them, so a few per cent of difference
       between the runs sets them.
     - Gives a wrong transistor intercept
     - Not built yet. The plan reruns one level at a ten times tighter
       tolerance and prints the IM3 slope.
     - None yet; listed as ``model_per_switch`` on ``signoff/pending``.
   * - DR-24
     - A 1 us supply ramp at fast_hot gives replica follower XQRF 2.36 V
       of VCE and catch mirror XMQM 3.53 V gate to drain.
     - Fails device limits
     - Bleeder boost, replica cascode clamp, mirror cascode on VSSL.
     - Rows startup_npn_vce and startup_gate_stress.
   * - DR-25
     - A 1 to 10 us supply ramp lifts the chain span to 3.51 V, and
       LO amplifier XQB to 1.91 V of VCE with ss at 3.6 V, 90 C.
     - Fails device limits
     - Supply ramp stated as 20 us or slower.
     - Rows startup_span, startup_lo_npn_vce and their crossings.
