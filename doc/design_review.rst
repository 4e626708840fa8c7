=======================
ignis-cml design review
=======================

Every ignis-cml logic cell steers a tail current, set on VBN by the replica
bias cell cml_bias_x1, through NMOS pairs into rppd loads, and each figure of
the specification rests on that loop, on the closed signal levels and on the
row template. Each fault below was shown by a concrete case worked against
the specification, and it is kept here with its fix and the check that covers
it now.

1 Findings
==========

Severity is high where a case breaks a shipped cell, medium where it breaks a
limit of the specification, and low where it affects only a report. The
findings are listed in the table below. The letter names the occasion: the
architecture before design work (R), the second review (S), the link-rate
review (L), the first cell's departures from the plan (B), the probes of the
first cell's checks (C), the bias cell (D), characterisation (E), the sizing
study (F) and its review (G), cml_and2_x1 (H), the repairs after the
review of the landed work (K), the review of the second cut's plan (V), the
review of the second cut's drawn cells (W) and the build of the second cut
(M).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - cml_and2_x1 at ss with A = B = 1, 8 µm pairs and the replica set
       point at 0.25·VDD drew 81 µA and swung 215 mV. The swing also shrank
       along a chain, because cells were characterised with a stronger
       drive than any cell can produce.
     - high
     - The set point is 0.28·VDD. The level limits are closed, and inputs
       are characterised at VDD − 40 mV and VDD − 250 mV. Stacked lower
       pairs start at 160 µm per mA, which S2 replaces.
     - The levels bench (benches/levels.sp) with the spec rows
       buf_x1_swing, buf_x1_voh and buf_x1_vol at tt and ss, through
       cml_bias_x1 on VBN; tests/test_levels_bench.py; signoff logic on
       cml_buf_x1 at tt and ss with the closed levels, and the
       characteriser's drive at the same levels (ignis-cml specification, section 6).
       Pending: the five-stage chain bench.
   * - R2
     - The platform grid places Via1 and Via2 stacks on the rails under
       each stripe, with Metal2 pads 0.29 µm tall. With the bias line on
       track 1 the pad came 0.175 µm from it, below M2.b (0.21 µm), in any
       CML cell under a VSS stripe.
     - high
     - The bias line is moved to track 2 (y = 0.74 to 0.94 µm), 0.595 µm
       from the pad, and signal pins start at track 3.
     - tests/test_template.py (bias line clear of a 0.29 um rail via pad in
       both row orientations); routed block with a CML cell under a stripe
       (not built).
   * - R3
     - With a tail of 0.25·VDD/R the three-level gate drew 78.9 µA at ss and
       122 µA at ff against an 80 to 125 µA window. The study load of
       5.2 µm was 2.78 kΩ and not 3.0 kΩ.
     - medium
     - The load is drawn 5.63 µm long (3.0 kΩ typical) and the window is
       taken from 0.28·VDD/R over the resistor corners with margin (85 to
       145 µA).
     - The bias bench (benches/bias.sp) with the spec rows tail_current
       (85 to 145 µA) and replica_swing at tt and ss;
       tests/test_bias_bench.py (the tail current against 0.28·VDD over the
       kit's rppd at each corner, within 8 %).
   * - R4
     - A bias cell fed from the same VDD source as the cell under test adds
       the replica current to the leakage figure. An x1 cell then showed
       240 µW against 120 µW, a ratio of 2.0 where 1.35 is allowed.
     - medium
     - The fixture's bias cell has a supply node of its own at the corner's
       VDD, VBN is declared an open bias port, and the characteriser uses
       the same fixture.
     - signoff arcs on cml_buf_x1 at tt and ss, where the leakage of both
       states is 135.5 µW (tt) and 95.0 µW (ss), the cell's own tail alone;
       tests/test_hand_calculations.py (leakage against VDD times 0.28·VDD
       over the kit's rppd).
   * - R5
     - An NMOS band starting at y = 0.36 µm left a full-band finger's
       Gat.c end cap 0.03 µm from the tie Activ (Gat.d is 0.07 µm). A Via1
       tap on the track 1 bias line put Metal1 0.095 µm from the VSS rail
       (M1.b is 0.18 µm).
     - high
     - The band starts at y = 0.40 µm (later 0.48 µm, see B1). The bias
       line on track 2 needs no tap next to the rail.
     - the compactor's own check (Gat.d) and kit DRC on cml_buf_x1 in
       signoff run; tests/test_template.py (band edges against the rule
       table).
   * - R6
     - Inside the NWell band the resistor band held a single rppd region,
       so the two loads lay end to end. An x1 cell needed 28 slices or
       more, and an and2 with 8 µm pairs about 41.
     - medium
     - CML logic cells carry no NWell. Both load bodies sit side by side in
       one region from y = 1.82 to 3.42 µm, so an x1 cell needs 14 slices
       or more. A double-height template is kept in reserve for a stacked
       x1 cell over 40 slices.
     - kit DRC on cml_buf_x1 in signoff run; cell width in the closing table
       of the ignis-cml specification.
   * - R7
     - The kit deck stores the Metal2 to Metal5 rules once under Mn names.
       A test that rejects every unknown name therefore fails on M2.a and
       M2.b of a correct table.
     - low
     - An explicit map from the Metal2 to Metal5 names to the deck's Mn
       names, with a test of its own.
     - tests/test_rules.py (Mn map test and a made-up rule name that must
       fail).
   * - R8
     - In a device row the Metal1 strap spacing is set by the gate and
       Cnt.f (0.35 µm). Lowering M1.b to 0.175 µm can therefore leave every
       GDS unchanged and never reach DRC.
     - low
     - The rule-table test is the named catch. DRC is named only where a
       cell shows Metal1 spacing binding, and no cell is altered to make it
       bind.
     - [[fault]] m1_spacing_rule_table in signoff/cml.toml, caught by
       tests/test_rules.py.
   * - R9
     - cml_dlat_x1 keeps its state on Q and Q_N, and a pulse on an internal
       net only strengthens it. A fixed-step bisection with no bracket check
       then returns its upper end as a critical charge, and the cell passes
       the margin regardless.
     - medium
     - Every storage net is struck, ports included, in both states and both
       clock phases with D opposite to the state. The upper end must upset
       the cell first, and a node that does not upset is reported as no
       upset up to that charge.
     - pending: hardening bench (next release).
   * - R10
     - Full 5 by 5 tables over every sensitised side state and 5 by 5
       constraint tables at two corners came to about 85 minutes of
       characterisation on two cores.
     - medium
     - Scalar setup and hold, ten bisection steps from a checked bracket,
       a ceiling of 2,000 ngspice runs a corner, one signoff run in CI and
       a stage budget printed by the CI script.
     - the stage times printed by .ci/run, with a characterisation stage of
       its own; the run count that the characteriser prints for each corner
       (52 for cml_buf_x1 and cml_bias_x1, 127 s on two cores, projected
       past the budget for the whole library and pending as
       ignis:budget:characterisation); tests/test_characterise.py
       (the ceiling at and one past its count, and the bracket at both
       ends).
   * - S1 (second review)
     - The OpenROAD flow can place sg13g2 buffers on CML and VBN nets by
       port buffering, repair of slow or high-fan-out nets, or clock-tree
       synthesis. A kit buffer switches near mid-supply, so on a CML net
       it always reads 1 and on VBN it drives the bias to a rail, while
       LVS, DRC and timing still pass. The routed block is not built yet,
       and nothing was simulated.
     - high
     - The block must set dont_touch on every CML and VBN net and keep port
       buffering and clock-tree synthesis off them. The block fails if any
       kit cell's pin is on such a net.
     - pending row for the routed block (not built).
   * - S2 (second review)
     - The closed levels allow V_OH − V_OL of 210 mV, but every output must
       swing 250 mV. At ss with the weakest legal drive the and2 with 16 µm
       pairs gives VDD − V_OL of 266.6 mV and V_OH − V_OL of only 229.8 mV,
       so a bench that takes swing as VDD − V_OL passes it. The 24 µm and2
       gives 249.1 mV, and 32 µm is the first width that meets both levels
       and 250 mV (259.7 mV). cml_buf_x1 swings 257.7 mV at ss and 295.7 mV
       at tt. The figures are in section 2.1.
     - medium
     - Swing is measured as V_OH − V_OL. Stacked x1 cells start from 32 µm
       lower and upper pairs, about 290 µm per mA of typical tail current,
       in place of 16 µm.
     - Swing is V_OH − V_OL everywhere in the project, as the spec rows
       state. The cml_and2_x1 width row is pending at 32 µm pairs.
   * - S3 (second review)
     - VBN is set against the bias cell's VSS, so a cell whose local VSS
       sits dV higher loses tail current. In cml_buf_x1 V_OL rises by
       1.04 mV per mV of dV at tt and by 0.77 mV per mV at ss. At ss the
       swing falls below 250 mV and the tail current below 85 µA between
       10 and 20 mV of rise. A 0.44 µm Metal1 rail under x1 buffers rises
       2.32 mV at tt between straps 75.6 µm apart (one row). The figures
       are in sections 2.2 and 2.3.
     - medium
     - VSS straps tied to the bias cell's VSS must lie no more than 68 µm
       apart to keep the rise under 2 mV, or 108 µm for 5 mV. Where the
       row across the rail also holds CML cells the spacings are 48 µm and
       76 µm.
     - pending: the bias cell's forty-cell bench with rail resistance, and a
       strap-spacing rule in the ignis-cml specification.
   * - S4 (second review)
     - No limit holds the library to a rate of several Gb/s. The divider
       study of the architecture (ignis-cml architecture, section 2.6) kept
       250 mV at ss only with a 1 GHz clock.
     - low
     - The specification states the project's own link rate (ignis-cml specification, section 4.3): a 2.56 Gb/s floor with a 1.28 GHz clock, and
       5.12 Gb/s as stretch rows.
     - spec rows chain_floor, divider_floor, mux_floor and mux_bits, with
       their stretch rows; the divider and mux rows are pending until
       their cells exist.
   * - L1 (link-rate review)
     - With the pair held at 5.6 µm the buffer swung 257.7 mV at one unit,
       242.9 mV at 1.5 and 231.0 mV at two, at ss. With widths scaled to
       hold the levels, a five-stage chain at 2.56 GHz opened 196 mV at one
       unit and 245 mV at four, before extraction.
     - medium
     - Pair widths scale with the unit, and a larger unit shortens R·C only
       in its fixed wiring part. The floor is 2.56 Gb/s with a 1.28 GHz
       clock, and 5.12 Gb/s stands as stretch rows.
     - the chain bench (benches/chain.sp) with chain_floor and
       chain_stretch at tt and ss; the ignis-cml sizing study.
   * - L2 (link-rate review)
     - cml_mux2_x1 at one unit needs 16.8 µm pairs to close its levels at
       ss. With its select at 2.56 GHz it swung 138 mV at ss, and an
       isolated 0 after a run of 1s reached only VDD − 215 mV while the
       peak-to-peak swing over the PRBS7 pattern read about 305 mV.
     - medium
     - Every speed row takes the smallest opening over the pattern at the
       centre of each bit. The mux's floor is 2.56 Gb/s and 5.12 Gb/s is
       stretch.
     - the chain post script (ignis_cml/characterise/chain.py) and
       tests/test_chain_bench.py, where one short bit fails a rate whose
       peak-to-peak swing passes; the mux bench is pending with its cell.
   * - L3 (link-rate review)
     - A cml_buf_x1 driving two 16 µm clock pairs and 5 fF gave 128 mV at
       the pins at ss and 2.56 GHz, and 208 mV at 1.28 GHz. A divider
       clocked from it would measure the buffer.
     - medium
     - The divider row drives its clock pins from an ideal source. The
       demonstrator row clocks each latch from a buffer it does not
       overload, and each buffer's Liberty max_capacitance is set where its
       output stops reaching the legal levels at the floor rate.
     - the divider bench (pending with cml_dlat_x1); the max_capacitance of
       cml_buf_x1 in views/lib (ignis-cml specification, section 6.1).
   * - L4 (link-rate review)
     - The requirements name no bit rate, yet a draft stated 5.12 Gb/s as
       the link's rate and every speed row rested on it.
     - low
     - The rate is stated as the project's own target with its reason,
       twice the RD53 lane rate as the floor and the low-power GBT uplink
       rate as stretch.
     - ignis-cml specification, section 4.3.

   * - B1 (first cell)
     - With the NMOS band at y = 0.40 µm the kit's deck flags pSD.j: 18
       gates lie 0.22 µm from the tie's pSD (ending at 0.18 µm), where
       0.30 µm is required. It also flags M1.e, because the tail bus then
       runs 0.20 µm from the 0.44 µm VSS rail over 8.3 µm (0.22 µm
       required), and M1.e was in neither the rule table nor the
       compactor's own check.
     - high
     - The template derives the band's lower edge from pSD.j as well as
       Gat.d, which gives 0.48 µm. M1.e (with its 0.30 µm width and 1 µm
       run qualifiers) is in the rule table and the own check. The buffer
       stays 22 slices wide. The finger limit is row C6.
     - tests/test_template.py (band edge against pSD.j and Gat.d);
       tests/test_compact.py (M1.e cases either side of 0.22 µm and of a
       1 µm run); kit DRC on cml_buf_x1 in signoff run.
   * - B2 (first cell)
     - The loads' pSD and EXTBlock started 0.44 µm from the cell side.
       sg13g2_buf_2, buf_8, slgcp_1 and decap_4 carry pSD 0.16 µm past
       their own side at those heights, which left 0.28 µm against pSD.b
       and EXTB.c (0.31 µm). decap_4 is a filler the platform inserts. The
       abutment check's default sample of kit cells did not include them.
     - high
     - The template keeps pSD and EXTBlock 0.48 µm from a cell side
       (0.16 µm of kit overhang plus 0.31 µm, on the 0.02 µm grid). The
       sign-off configuration names the kit cells that come closest to
       their sides in library.abuts.
     - signoff abutment with library.abuts (39 junctions in 11 rows);
       tests/test_template.py (the kit's largest pSD overhang, read from
       its GDS, and the keep-out against it).
   * - B3 (first cell)
     - The and2's swing at ss is set by its upper (A) pair, not its lower
       one. With the ideal replica loop, a 1.4 µm by 0.5 µm tail and a
       buffer and 5 fF as load, an upper pair of 16.8 µm gives 230.3 mV with
       a lower pair of 16.8 µm and 225.4 mV with 48.3 µm. An upper pair of
       32.2 µm with a lower one of 16.8 µm gives 251.2 mV (section 4.1).
       With 0.70 µm fingers the pairs need about 140 fingers, far past 40
       slices.
     - medium
     - None yet, because cml_and2_x1 is not built. Its pending row states
       the upper pair of about 32 µm, and the double-height template is to
       be decided before the stacked cells are drawn.
     - pending (cml_and2_x1).
   * - B4 (first cell)
     - At ss the tail of cml_buf_x1 works in the triode region (0.385 V
       across it) with VBN at 0.914 V, and its current falls by 18.7 %
       when the inputs' common level moves from VDD − 40 mV to VDD −
       250 mV (section 4.2). Every level limit still holds.
     - low
     - None in the buffer. The bias cell's OTA must drive VBN to within
       166 mV of VDD at ss, and its bench must show it. A 4.2 µm tail
       halves the drop at ss (9.1 %) but only lowers it from 7.4 % to
       5.7 % at tt, at a cost of about 8 slices.
     - pending (the bias cell's bench).
   * - C1 (probe)
     - The own check grew gates with ``sized(0, 180)``, which KLayout reads
       as a size of 0 in mode 180, so nothing was grown. Gates with end caps
       of 0.18 µm, 0.175 µm and none all passed Gat.c.
     - medium
     - Gates are grown in y only, with the mode given. A horizontal gate is
       refused even with its end caps, and the compactor draws none.
     - tests/test_check.py (Gat.c at 0.18 µm, at 0.175 µm, flush, poly
       ending inside the Activ, horizontal).
   * - C2 (probe)
     - Most rules of the own check had no case at their value and one grid
       step past it. Such cases then showed three misses. Two 0.44 µm lines
       0.215 µm apart over 1.2 µm passed M1.e, because each wide line
       shielded the other. A contact on Activ that overlapped gate poly
       passed Cnt.f. A contact on neither Activ nor GatPoly passed every
       rule.
     - medium
     - M1.e runs unshielded. Cnt.f also flags overlap, and Cnt.g (contact
       within Activ or GatPoly) and Cnt.j (no contact on a gate) are added
       under the kit's names.
     - tests/test_check.py (every rule at its value and one grid step past
       it, and a test that reads every rule name from the check's source
       and fails on one without both cases).
   * - C3 (probe)
     - The LEF writer wrote a pin with no Metal1 or Metal2 shape as an
       empty PORT block, added VBN, VDD and VSS whether drawn or not, and
       wrote a cell of width 0 as SIZE 0 BY 3.78.
     - medium
     - The writer stops with an error that names the pin without metal or
       the size that is not positive, and writes no file.
     - tests/test_lef.py (each port without metal, sizes of 0 and below,
       one slice written).
   * - C4 (probe)
     - run_chain.sh read figures inside printf's arguments, where a failed
       substitution does not stop the script. An ngspice that printed every
       figure but the stage 5 ones gave ``stage5_swing_mv 0.0`` and exit 0.
     - medium
     - Every figure is read into a variable first. A figure that is
       missing, not a number or printed twice stops the script.
     - tests/test_review.py (a stand-in ngspice with a missing, a garbled
       and a repeated figure, and the stage 1 toggle swing at and just past
       90 % and 110 % of its DC swing).
   * - C5 (probe)
     - run_review.sh reported the first passing and2 width in list order,
       so the list reversed gave 48 µm in place of 32 µm.
     - low
     - The least passing width is taken by value.
     - tests/test_review.py (widths in both orders, with three sets of
       passing widths).
   * - C6 (probe)
     - The ignis-cml specification stated a 0.70 µm finger limit. The compactor refused a
       finger only above 0.77 µm, and in cml_buf_x1 the Z wire on track 4
       binds first (0.71 µm compacts, 0.72 µm is refused).
     - low
     - The widest finger is a template number, derived from the gate pad
       and the gate poly limit. ignis-cml specification, section 2 gives both figures
       and the command that shows them.
     - tests/test_template.py (the derived 0.77 µm, and a template whose
       pads leave no finger); tests/test_compact.py (0.77 µm and 0.775 µm,
       and the buffer at 0.71 µm and 0.72 µm).
   * - C7 (probe)
     - B3 and B4 quoted figures that no deck in the repository produced,
       ignis-cml specification, section 4.2 quoted run_review.sh without naming it, the
       kit buffer's size named no source, and R8 named a fault that the
       sign-off configuration calls m1_spacing_rule_table.
     - low
     - The decks and2_split.sp and tail_drive.sp are committed with
       run_first_cell.sh, and B3 and B4 give their figures (section 4).
       They differ from the old figures by 0.1 to 0.3 mV, and the 4.2 µm
       tail halves the drop at ss only. Every other figure names its
       command.
     - tests/test_first_cell_review.py (the drops of both levels against
       the tail current times the kit's rppd resistance at tt and ss, K1; a
       missing figure and a missing kit fail).
   * - C8 (probe)
     - tests/test_lef.py compared the committed LEF with a fresh write,
       which sign-off's rebuilt check does in every run.
     - low
     - The test is removed.
     - signoff rebuilt.
   * - C9 (probe)
     - Sign-off extracted capacitance only, so wire resistance was left
       out of every simulated netlist.
     - medium
     - The library is extracted with ``parasitics = "rc"``. Magic's
       resistance extraction runs on cml_buf_x1, and drc, lvs, pex and the
       faults pass with it. The chain moved by 0.3 to 1.1 mV (section 3).
     - signoff pex and lvs on every cell; section 3.
   * - D1 (bias cell)
     - Mismatch of the bias cell and the buffers together at ss, over 200
       samples with fixed seeds, gives an x1 tail of 81.7 µA and a buffer
       swing of 234.8 mV at the mean less three sigma, under 85 µA and
       250 mV. The review's split of the spread put most of it in the
       divider and replica resistors and in the replica tail against the
       x1 tail, with the buffer's own pair adding to the swing.
     - medium
     - None yet. Wider resistors of the same squares, a replica of several
       half-gates in parallel and larger OTA devices would narrow it, as
       would a wider x1 tail, which the sizing study decides.
     - spec rows tail_current_mismatch and buf_x1_swing_mismatch (levels
       bench), pending.
   * - D2 (bias cell)
     - At ff (planned later) the 5/4 mirror sets the replica swing 16.6 mV
       above 0.28·VDD and the x1 tail at 142.4 µA against 145 µA, on the
       schematic (``sh benches/review/run_bias_review.sh``).
     - medium
     - None yet. The mirror ratio is set for ss, where the tail runs in
       triode. The ff corner enters the limits with the sizing study.
     - pending: ignis:corner:ff.
   * - D3 (bias cell)
     - No row bounded the set point. An OTA with M4 twice M3 sets the swing
       35.5 mV above 0.28·VDD at tt and 30.1 mV at ss, and passed every
       row (``sh benches/review/run_bias_review.sh``).
     - low
     - A row bounds the replica swing less 0.28·VDD to 15 mV either way.
     - spec row swing_from_target; tests/test_bias_bench.py (the figure's
       sense on a stand-in that swings 0.30·VDD).
   * - D4 (bias cell)
     - The overshoot limit was given as a 45° phase margin. In the review's
       loop-gain runs, which are not in the repository, capacitance added on
       the replica node gave a loop of about 53° that failed the 25 % row.
       A cell with its OTA inputs swapped passes the overshoot row.
     - low
     - The reason is restated as about 55° in this loop. The swapped cell
       fails the swing and settling rows.
     - spec rows overshoot_one_cell, overshoot_forty_cells, replica_swing
       and settle_from_supply.
   * - D5 (bias cell)
     - Settling was measured with one buffer on VBN. With forty it takes
       102.7 ns from VBN = 0 at ss on the schematic, against 27.7 ns with
       one (``signoff sim signoff/cml.toml bias --schematic``).
     - low
     - The settling rows run with forty buffers.
     - spec rows settle_from_ground and settle_from_supply.
   * - D6 (bias cell)
     - The ignis-cml specification gave the OTA gain at ss as about 20. The loop gain at
       ss is 8.9, from the set point's move for 1 mV at M1's gate
       (``sh benches/review/run_bias_review.sh``).
     - low
     - The text is corrected.
     - ignis-cml specification, section 5; tests/test_review.py (the script's loop
       gain on a stand-in, and a failure where the offset has no effect).
   * - D7 (bias cell)
     - The replica's pair device has its gate at VDD, a stronger drive than
       the weakest legal level, so the replica carries a little more than
       an x1 tail at the weakest drive.
     - low
     - None. A gate at VDD − 40 mV would raise VBN at ss further, where M4
       has no room left.
     - spec row tail_current, which measures a real x1 buffer.
   * - D8 (bias cell)
     - CML cells carry no NWell at VDD. In the abutment check's array with
       the bias cell at 111 slices (a run of a first layout, which the
       current width no longer reproduces), sg13g2_nand2b_2 and
       sg13g2_dlhq_1 in rows
       flipped across the VDD rail, each beside cml_buf_x1, left their
       NWells 0.42 µm apart, under NW.b (0.62 µm). The pair alone at
       0.47 µm is flagged too. At 118 slices the array no longer meets
       the case, but a placer can.
     - medium
     - Every cell now carries an NWell band along VDD (y = 3.39 to 4.17 µm,
       0.24 µm past each side) with an ntap under the rail (ignis-cml
       specification, section 2). The case came back in the abutment check
       once cml_and2_x1 joined the array, with two kit wells 0.48 µm apart
       across the rail beside it, and passes with the band.
     - signoff abutment; ``pytest tests/test_compact.py -k nwell_band``.
   * - D9 (bias cell)
     - A first layout drew the replica load as two 2.815 µm pieces and
       the divider's lower leg as 6.05 µm and 9.95 µm. LVS merges series
       resistors, so it passed, but each extra pair of heads adds
       resistance. After extraction an x1 tail carried 83.9 µA at ss and
       the buffer swung 247.4 mV, both under their limits.
     - high
     - The replica load is drawn whole like an x1 load. The lower leg keeps
       two pieces, which the schematic now has too, at 6.05 µm and
       9.65 µm for a ratio of 0.280 with heads.
     - spec rows tail_current and buf_x1_swing on the extracted netlist;
       tests/test_schematic.py (the divider's pieces).
   * - E1 (characterisation)
     - The rise and fall tables of cml_buf_x1 differ by less than 2 ps at
       most points (46.1 ps and 44.6 ps at 60 ps and 12 fF, tt), inside the
       arcs check's tolerance. A Liberty writer that swapped cell_rise and
       cell_fall would therefore pass signoff.
     - low
     - None in the cell, whose edges are near-symmetric by design. The
       writer is tested with tables whose every entry differs.
     - tests/test_models.py (round trip and specify entries with distinct
       tables); tests/test_characterise.py (an output moving against its
       arc's sense fails).
   * - E2 (characterisation)
     - A cml_bias_x1 netlist left in build/extracted from an earlier layout
       gave the buffer a tail of 106.5 µA and a swing of 287 mV at tt,
       against 112.9 µA and 300.7 mV from the current layout. A Liberty
       built on it would describe another circuit.
     - medium
     - ``make extract`` runs before ``make characterise`` in ``make test``
       and in .ci/run, so every characterisation reads the netlists of the
       layout just built.
     - signoff arcs, which extracts the layout again and compares; the
       order of stages in .ci/run.
   * - F1 (sizing study)
     - With upper pairs of 32.2 µm a unit, the width that closes the and2's
       levels at ss, no stacked topology met the divider or the mux floor.
       At ss and one unit the three-level stack opened 148.8 mV at a
       1.28 GHz clock and 126.7 mV at 2.56 Gb/s, and a source-follower
       variant lost its swing to the followers' shift.
     - medium
     - Each stacked cell is sized on its own (G1, G2). The chosen latch
       meets the divider floor before layout, and the mux floor stays open.
     - ``sh benches/study/run_stack_study.sh``; pending rows
       cml:spec:divider_floor, cml:spec:mux_floor and cml:spec:mux_bits.
   * - F2 (sizing study)
     - At ss the x1 tail of 1.4 µm by 0.5 µm runs in triode (drain at
       385 mV against a saturation voltage of 504 mV).
     - low
     - None. The replica has the same tail, so the loop holds the current,
       and a saturated 2.8 µm tail gains 2.7 mV of swing.
     - ``sh benches/study/run_buffer_study.sh``; spec row tail_current.
   * - G1 (review of the sizing study)
     - The study's divider used the and2's 32.2 µm data pairs, which load
       each latch output with about 46 fF. A latch with a 16.8 µm clock
       pair, a 5.6 µm data pair, an 8.4 µm hold pair and loads 1.10 times
       the x1 load divides at a 1.28 GHz clock with 259.9 mV at ss, before
       layout, and holds its levels at ss, tt and ff.
     - medium
     - The study runs that latch (260.9 mV at ss, 314.9 mV at tt) and takes
       it as the latch of cml_dlat_x1.
     - ``sh benches/study/run_stack_study.sh``; the divider bench on the
       extracted cml_dlat_x1 (pending with the cell).
   * - G2 (review of the sizing study)
     - 32.2 µm is not the narrowest upper pair that closes the mux's levels
       at ss. 16.8 µm closes them at the x1 load (256.9 mV), and 11.2 µm
       does with loads 1.08 times the x1 load (258.4 mV). The limit is the
       lower pair's on device in triode, with 79 mV across it at ss.
     - medium
     - The study runs both mux widths. Neither meets the mux floor (183.3 mV
       at ss at best), so the mux rows stay open.
     - ``sh benches/study/run_stack_study.sh``; pending rows
       cml:spec:mux_floor and cml:spec:mux_bits.
   * - G3 (review of the sizing study)
     - cml_buf_x1 driven at the weakest legal levels into one x1 input and
       5 fF opens 235.7 mV at 1.28 GHz at ss after extraction. The chain
       passes at stage 5 only because its inner stages are driven by like
       stages and swing about 292 mV. With the bias cell at its −3σ swing
       the chain opens 232.9 mV at stage 5 before layout. To open 250 mV a
       quarter period after its crossing from a swing of 257.8 mV the output
       needs a time constant under 56 ps, and it has about 75 ps.
     - high
     - None yet. A new spec row (chain_first_stage) judges stage 1. A load
       of about 1.08 times the x1 load on the cells (not the replica) gives
       251.9 mV at stage 1 before layout, but a like-driven chain then swings
       395.5 mV at ff, at the edge of the 400 mV limit, and the ff corner is
       not in the limits yet.
     - pending row cml:spec:chain_first_stage; the chain bench at tt and ss.
   * - G4 (review of the sizing study)
     - Bits bounded by crossings count a double crossing at an isolated bit
       as a short bit whose centre sits at the crossing level. The 24/46 mux
       at tt opens 13.6 mV with every bit right, and 157.7 mV once crossings
       closer than a quarter bit are merged.
     - low
     - None in the chain bench, whose square wave has no isolated bits, and
       the figure can only read low. The mux bench judges each bit on the
       bit grid when its cell is drawn.
     - pending rows cml:spec:mux_floor and cml:spec:mux_bits.
   * - G5 (review of the sizing study)
     - The study counts one slice for each 0.70 µm finger, but the
       template's tall strip takes 2.60 µm fingers, so a stacked cell may be
       narrower and its scaled wiring smaller. The 16.8 µm and 11.2 µm mux
       at 1.08 times the x1 load opens 182.3 mV with the study's wiring and
       201.3 mV with 2 fF.
     - low
     - None. The verdicts do not change, and each cell's width comes from
       the compactor when it is drawn.
     - the width printed by ``python -m ignis_cml.build`` for each cell.
   * - H1 (cml_and2_x1)
     - The sizing study's and2 (32.2 µm upper pairs in 0.70 µm fingers),
       drawn in the tall strip as 15 and 8 fingers of 2.15 µm, closes the
       levels at ss with 13.4 mV under the V_OH limit after extraction but
       loads A with 55.7 fF, and its delay from A into a like input is
       189.2 ps at tt. Tall fingers switch with less overdrive, so the study's
       widths do not carry over.
     - medium
     - The and2 was sized again on extracted layouts (ignis-cml sizing study,
       section 5).
     - ``PYTHONPATH=. .venv/main/bin/python benches/study/and2_tall.py``.
   * - H2 (cml_and2_x1)
     - No and2 of that study opens 250 mV at 1.28 GHz at ss into one x1
       input and 5 fF (201.0 mV at best), so the search for max_capacitance
       at 1.28 GHz had no passing end and the characteriser stopped.
     - medium
     - A gate's max_capacitance is taken at 0.64 GHz, the fastest pattern of
       the half-rate data ahead of the last multiplexer, and the Liberty file
       names the rate (ignis-cml specification, section 6.1).
     - ``make characterise``; the rate table of the characteriser and its
       test.
   * - H3 (review of cml_and2_x1)
     - Gating the 1.28 GHz clock with an and2 (clock on B) opens 184.8 mV at
       ss into one x1 input and 5 fF, and 214.6 mV into 2 fF, on the 9/8 and2
       with loads of 1.05.
     - high
     - The and2 is a gate for half-rate data only (ignis-cml specification,
       section 6.1). The routed block must refuse an and2 pin on a net that
       toggles at the clock rate, and no block exists yet.
     - pending: ignis:block:and2_clock.
   * - H4 (review of cml_and2_x1)
     - VDD − V_OH of Z at ss is 42.9 mV at the mean plus three sigma of 200
       mismatch samples on the 9/8 and2 with loads of 1.05. About 7.4 µA
       leaks into Z through the B_N device while the B device runs with
       59 mV across it.
     - high
     - The B_N side of the lower pair is cut to four fingers. It conducts only
       while Z sits low, and half its width halves the leakage. The chosen
       and2 (7 upper, 8 and 4 lower fingers, loads of 1.05) has 26.4 mV at ss
       before mismatch.
     - spec rows and2_x1_voh_mismatch and and2_x1_swing_mismatch.
   * - H5 (review of cml_and2_x1)
     - At ff (mos_ff, res_bcs, −40 °C, 1.32 V) loads of 1.05 times the x1
       load swing 409.8 mV at the mean plus three sigma on the 9/8 and2, over
       the 400 mV limit. The chosen and2 swings at most 386.5 mV at ff
       before mismatch.
     - low
     - None yet. The ff corner is not in the limits, and the load window
       that meets ss and ff together is narrow.
     - pending: ignis:corner:ff.
   * - H6 (cml_and2_x1)
     - The tables stopped at a 240 ps input slew, under the slew that the
       and2 gives into its own input (284 ps at tt), so the datasheet's
       lookup at a fan-out of one left the table.
     - low
     - A 480 ps row is added, and each edge is given 2.5 ns to settle.
     - ``make characterise``; ``make datasheet``.
   * - H7 (cml_and2_x1)
     - The compactor gave a Metal2 wire of a pin net a Metal1 pin shape with
       the wire's geometry. Its own check refused the and2 (Pin.e).
     - low
     - A pin shape takes the layer of its wire, and a pin joined only on
       Metal2 is labelled there.
     - ``pytest tests/test_compact.py -k pin``.
   * - H8 (review of the NWell band)
     - The band along VDD (D8) has no slack against NW.d from the tallest
       strip: its Activ can reach 3.08 µm and the band starts at 3.39 µm,
       exactly 0.31 µm above. A band snapped down to the 0.02 µm template
       grid (3.38 µm) fails NW.d. A tap or fill slice without the band,
       beside a kit cell in the flipped row, leaves a 0.48 µm gap, and an
       ntap pulled in from the cell sides by the Activ edge margin fails
       Act.b against a kit cell's ntap.
     - low
     - The template refuses a band within NW.d of the tallest strip, and
       the band and the ntap are drawn by the cell frame, the full width and
       past each side, so every compacted cell carries them, taps and fills
       included.
     - ``pytest tests/test_template.py -k nwell_band`` and
       ``pytest tests/test_compact.py -k nwell_band``; signoff abutment.
   * - K1 (review of the landed work)
     - tests/test_first_cell_review.py asserted VBN + headroom = VDD, the
       drop as (high − low) / high and the and2 swing as V_OL − V_OH, the
       formulas that tail_drive.sp and and2_split.sp print, and
       tests/test_review.py did the same for stack_levels.sp. With the
       buffer's pair wired so that Z_N cannot fall (V_OL of 0 mV) and with
       the and2 loads cut to 1.2 µm (58.8 to 63.1 mV at ss) every test
       passed.
     - medium
     - Each row's two drops must add up to the tail current times the
       kit's rppd resistance at the same corner (2998.4 Ω at tt, 3336.5 Ω
       at ss) within 3 %, V_OL must be at least 0.8 and the swing 0.6 of
       that product, and the buffer's tail must lie within 5 % of
       0.28·VDD over the replica load. The plants named fail at both
       corners: the buffer's drops are 12.1 mV against 334.6 mV at tt.
     - ``pytest tests/test_first_cell_review.py tests/test_review.py``
       (the real decks, and copies with each plant).
   * - K2 (review of the landed work)
     - tests/test_levels_bench.py compared the deck's own minimum and
       maximum arithmetic, and an and2 inequality that holds for any
       numbers. With buffer loads of 1.0 µm (56.8 mV at ss) and and2
       halves of 0.5 µm it passed at both corners.
     - medium
     - The worst V_OH plus the worst V_OL of each cell must lie within 3 %
       of its supply current times its load, the rppd bodies being read
       from the view netlist in series from each output to VDD. On the
       views the sums agree within 0.2 %. Both plants fail by a factor of
       four or more.
     - ``pytest tests/test_levels_bench.py`` (the views, and copies with
       each plant).
   * - K3 (review of the landed work)
     - The characteriser's runner and the tests' bench runner read NAN,
       -NAN, INF and -INF, which ngspice prints, as figures. A stand-in
       ngspice printing ``supply = -NAN`` passed the bias cell's static run,
       and the Liberty came out with ``cell_leakage_power : nan;``.
     - medium
     - Both runners refuse a figure that is not finite.
     - ``pytest tests/test_characterise.py tests/test_bench.py -k finite``
       (eight spellings each) and the bias cell's static run with -NAN, INF
       and -INF.
   * - K4 (review of the landed work)
     - The second extraction's bench took the middle of the slew list,
       which moved from 60 ps to 120 ps when the 480 ps slew was added,
       while its spec rows and the specification still named 60 ps. At
       120 ps it printed 49.1 ps and 47.6 ps for A to Z rising at tt and a
       largest difference of −3.2 % at ss.
     - low
     - The bench takes the table point that the characteriser names as
       the one near a fan-out of one (60 ps, 12 fF). It prints 46.2 ps and
       44.9 ps and −2.9 % at tt, and 51.2 ps, 49.8 ps and −2.7 % at ss,
       the figures of the specification's section 6.3.
     - ``pytest tests/test_models.py -k condition`` (the condition against
       the limits file and the specification); signoff second.
   * - K5 (review of the landed work)
     - The Verilog writer wrote cml_buf_x1 with an empty specify block
       from a Liberty whose timing groups were cut, and dropped
       cml_and2_x1 as if it were the bias cell when its input directions
       were cut, exiting 0 both times.
     - medium
     - An output with a function and no timing group is refused, and so is
       a cell without inputs that the characteriser does not declare as
       having no logic. Nothing is written when any cell is refused.
     - ``pytest tests/test_models.py -k "timing or inputs or logic"``.
   * - K6 (review of the landed work)
     - The template's NW.c check of the PMOS Activ and NW.d check of the
       NWell against the NMOS band compared values that were built from
       those rules, so they could never fire.
     - low
     - Both clauses and their tests are removed. The compactor's own check
       measures NW.c and NW.d on the drawn shapes, and a planted NWell
       grown 5 nm towards the bias cell's tall strip fails NW.d.
     - ``pytest tests/test_compact.py -k planted``.
   * - K7 (review of the landed work)
     - The specification and the finger limit test put the buffer's limit
       at 0.71 µm, but fingers step by 0.005 µm and 0.715 µm compacts
       clean.
     - low
     - The limit is tested at 0.715 µm and at 0.72 µm, and the
       specification's section 2 says 0.715 µm.
     - ``pytest tests/test_compact.py -k buffer_finger_limit``.
   * - K8 (review of the landed work)
     - Tests repeated the rebuilt check (the committed LEF of cml_buf_x1
       and the committed Verilog against a fresh write) and part of the
       lef check (the bias cell's pins), and the review and bench tests
       stopped ngspice after 60 s to 600 s, so a loaded machine could fail
       a correct run.
     - low
     - The three tests are removed. No run has a time limit. The decks
       are bounded by their stop time and step, and the review decks state
       ngspice's iteration limits.
     - signoff rebuilt and lef; ``pytest tests/test_review.py
       tests/test_first_cell_review.py``.
   * - K9 (review of the landed work)
     - ``make`` built one venv and three netlists and exited 0, because the
       Makefile's first target was ``spice``, while the README says it
       builds every view and runs sign-off.
     - medium
     - ``all`` is the default goal, and it runs each stage as a timed make
       of its own.
     - ``pytest tests/test_makefile.py`` (the default goal and the stages
       of ``all`` and ``test`` read from ``make -pn``; a missing and a wrong
       kit fail).
   * - K10 (review of the landed work)
     - .ci/run called the prerequisites of ``make test`` one by one, so a
       change to ``test`` would not reach CI.
     - low
     - .ci/run calls ``make test``, and the Makefile prints each stage's
       time.
     - ``pytest tests/test_makefile.py -k ci``; the stage lines of every CI
       run.
   * - K11 (review of the landed work)
     - The rail rise of the second-review script was tested by the
       script's own formula, j·r·S²/8, so a wrong factor would pass.
     - low
     - The rise is compared with a second simulation, a ladder of 72
       rail segments between two straps, within 1 %.
     - ``pytest tests/test_review.py -k ladder`` (the four rows, and a rail
       fed from one end, which rises four times as far).
   * - K12 (review of the landed work)
     - The datasheet gave no legal levels, max_capacitance, restriction on
       use or bias cell, left the bias cell's power out of each logic
       cell's, compared the cells only at their own fan-out of one (11.6 fF
       for cml_buf_x1 against 2.26 fF for sg13g2_buf_1) and printed the
       kit's leakage as 0.00011 µW.
     - low
     - The datasheet gives each cell's pins, levels, max_capacitance at
       each corner with its rate and the and2's restriction to half-rate
       data, the bias cell's supply current (276.9 µA at tt, 215.2 µA at
       ss) and its share of 1/40 a tail unit in each logic cell's power,
       the delays at 60 ps and 12 fF beside the kit's, and leakage in nW.
       With the share the buffer's crossover moves from 9.28 GHz to
       9.85 GHz at tt.
     - ``pytest tests/test_datasheet.py`` (the 12 fF delay and the bias
       share against hand calculations, limits in both orders, a Liberty
       without max_capacitance or its rate and a report without the bias
       current fail).
   * - K13 (review of the landed work)
     - Limits claimed at unnamed corners, table lookups read as chain or
       path delays, and only the buffer's ff tail named.
     - low
     - The documents state the corners and these bounds.
     - no test (documents only).
   * - V1 (review of the second cut's plan)
     - An x1 buffer through the resized bias cell, 500 samples: at ff the
       mean plus three sigma of its tail was 155.9 µA, and at ss with the
       cell's VSS 10 mV above the bias cell's the mean less three sigma was
       81.8 µA, against a window of 85 µA to 145 µA with no allowance for
       mismatch or ground difference. A 5/4 mirror added 12.8 mV to
       19.2 mV of set-point error once the wider tail lowered VBN.
     - medium
     - M4 equals M3, drawn interdigitated, and the OTA pair is drawn
       common-centroid. The window is derived from the rppd and VDD corners
       with 3 % for the spread of a unit against its replica and 2 % for
       the ground difference, 87 µA to 146 µA, which sets the largest ground
       difference at 3.5 mV and the VSS straps at 98 µm, or 69 µm with CML
       in both rows (specification, sections 1.1 and 4.2). The tail's
       spread is still 6.1 % at three sigma, so the rows
       tail_current_mismatch (83.0 µA at ss) and tail_current_ground_raised
       (81.7 µA at ss) stand on signoff/pending.
     - spec rows tail_current_mismatch, tail_current_ground_raised and
       tail_current_ground_lowered of ``signoff run`` (200 samples at tt and
       ss); ``sh benches/review/run_ff_review.sh``; ``pytest
       tests/test_hand_calculations.py -k strap``.
   * - V2 (review of the second cut's plan)
     - A latch with loads of 1.10 times the x1 load swung 629.7 mV at ff
       at the mean plus three sigma, over the draft's 560 mV maximum.
     - medium
     - The maximum is the set point at ff times the largest load factor,
       times one plus three sigma of a cell's swing at ff, plus the
       set-point error, 643 mV (specification, section 1.1).
     - spec rows and2_x1_swing_greatest, buf_x1_swing_mismatch and
       and2_x1_swing_mismatch; ``sh benches/review/run_ff_review.sh``
       (the and2's greatest swing at ff, 578.0 mV at the mean plus three
       sigma).
   * - V3 (review of the second cut's plan)
     - cml_buf_x1 with three-finger pairs at ff, 1000 samples: VDD − V_OH
       was 41.7 mV at the mean plus three sigma.
     - medium
     - The buffer takes four-finger pairs, and a buf_x1_voh_mismatch row
       holds it.
     - spec row buf_x1_voh_mismatch (21.5 mV at tt);
       ``sh benches/review/run_ff_review.sh`` (26.0 mV at ff).
   * - V4 (review of the second cut's plan)
     - The set-point study's latch and mux ran on an eight-finger replica
       pair, which the library does not build, and overstated their upper
       pairs' headroom at ss and ff.
     - low
     - The latch, mux and xor2 are run again before layout with the x1
       replica at tt, ss and ff (sizing study, section 8).
     - ``sh benches/study/run_second_stack.sh``.
   * - V5 (review of the second cut's plan)
     - An ff Liberty for every cell would add half again to the
       characterisation stage, which is already projected over its budget.
     - low
     - ff stays out of the limits until build step 10. A review bench covers
       it, and ignis:corner:ff stands on signoff/pending with its figures.
     - ``sh benches/review/run_ff_review.sh``; the stage times that
       .ci/run prints, measured on two cores.
   * - W1 (review of the second cut's drawn cells)
     - cml_buf_x1 through the extracted bias cell, 200 samples: the tail's
       three sigma is 6.6 % at ss, 8.1 % at tt and 8.8 % at ff, against the
       allowance of 3 %. At ss the mean less three sigma is 82.4 µA, under
       87 µA, and at ff the mean plus three sigma is 151.5 µA for the
       buffer and 155.6 µA for the and2, over 146 µA. The unit alone
       spreads by 1.21 µA and the bias cell alone by 1.61 µA at ss.
     - high
     - None yet. The window keeps the allowance of the ignis-cml
       architecture, section 2.8, and the devices must be made to meet it
       (a longer tail with W/L held, and larger OTA devices). The rows
       stand on signoff/pending with their figures, and the set-point study
       gives the longer tail's figures (sizing study, section 6).
     - spec rows tail_current_mismatch and tail_current_ground_raised of
       ``signoff run``; ``sh benches/review/run_ff_review.sh``.
   * - W2 (review of the second cut's drawn cells)
     - At ss the tails run in triode (Vds − Vdsat of −76 mV in the buffer,
       −52 mV in the replica, −31 mV in the and2 with B = 1), so each
       follows its own tail node. Against the replica's 90.6 µA the buffer
       carries 88.5 µA (−2.3 %) and the and2 in vector 0 95.8 µA (+5.7 %).
     - medium
     - None yet. A tail of twice the width at 0.5 µm would be saturated at
       ss without changing its spread, and doubles the load on VBN. Every
       level row passes with the offset, and the row
       ignis:bias:replica_tracking on signoff/pending holds it open.
     - the tail headroom of the set-point study (sizing study, section 6)
       and of ``sh benches/review/run_ff_review.sh``.
   * - W3 (review of the second cut's drawn cells)
     - At ff the replica swings 537.1 mV, 9.1 mV above 0.40·VDD, and
       549.0 mV at the mean plus three sigma, over the 543 mV that the
       15 mV set-point window allows. The offset grows with VDD, because
       the OTA's gain is low (M2 has 177 mV across it at ss).
     - low
     - None yet. ff is a review corner, and the row ignis:corner:ff carries
       the figure.
     - ``sh benches/review/run_ff_review.sh`` (replica swing under
       mismatch).
   * - W4 (review of the second cut's drawn cells)
     - The swing maximum was written as 610 mV, although its own derivation
       gave 613 mV, and its factor of 1.03 was under the measured three
       sigma of a cell's swing at ff (8.1 % for the and2's greatest swing).
     - low
     - The maximum takes the measured spread and is 643 mV (specification,
       section 1.1).
     - spec rows of the greatest swing; ``sh benches/review/run_ff_review.sh``.
   * - M1 (build of the second cut)
     - ``sh benches/review/run_bias_review.sh`` failed on every corner,
       because it ran the levels bench's body, which instantiates
       cml_and2_x1 since that cell landed, without the and2's view. Its tests
       ran it with a stand-in ngspice only.
     - low
     - The script includes every cell of the body.
     - ``pytest tests/test_review.py -k includes``; the script's run for
       specification section 5.

2 Second-review simulations
===========================

The figures of S2 and S3 are printed by ``sh benches/review/run_review.sh``,
which runs each deck with ngspice on one thread at tt (mos_tt, res_typ,
1.20 V, 25 °C) and ss (mos_ss, res_wcs, 1.08 V, 125 °C). cml_bias_x1 is not
built, so each deck stands in for it with a replica loop. The replica is an
x1 half-gate (tail sg13_lv_nmos 1.4 µm by 0.5 µm in two fingers, a 5.6 µm pair
device held on at VDD and an rppd load of 0.5 µm by 5.63 µm), and an ideal
amplifier drives VBN until the replica's load node sits at VDD − 0.28·VDD.
Inputs are at the weakest legal levels, VDD − 40 mV for a 1 and VDD − 250 mV
for a 0.

2.1 Output levels
-----------------

cml_buf_x1 has the tail above, pairs of 5.6 µm in eight fingers and rppd loads
of 0.5 µm by 5.63 µm. The and2 has the same tail and loads, A = B = 1, and
lower and upper pairs of equal width in 1 µm fingers. Levels are given in mV
below VDD in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Tail (µA)
     - V_OH
     - V_OL
     - V_OH − V_OL
     - VDD − V_OL
     - Closed levels and 250 mV
   * - ss
     - cml_buf_x1
     - 88.5
     - 18.9
     - 276.6
     - 257.7
     - 276.6
     - pass
   * - ss
     - and2, 16 µm
     - 90.9
     - 36.8
     - 266.6
     - 229.8
     - 266.6
     - fail
   * - ss
     - and2, 24 µm
     - 92.6
     - 30.0
     - 279.1
     - 249.1
     - 279.1
     - fail
   * - ss
     - and2, 32 µm
     - 93.6
     - 26.3
     - 286.0
     - 259.7
     - 286.0
     - pass
   * - ss
     - and2, 48 µm
     - 94.8
     - 22.5
     - 293.7
     - 271.2
     - 293.7
     - pass
   * - tt
     - cml_buf_x1
     - 111.0
     - 18.6
     - 314.3
     - 295.7
     - 314.3
     - pass
   * - tt
     - and2, 16 µm
     - 112.1
     - 31.5
     - 304.6
     - 273.1
     - 304.6
     - pass
   * - tt
     - and2, 24 µm
     - 112.9
     - 22.9
     - 315.7
     - 292.8
     - 315.7
     - pass
   * - tt
     - and2, 32 µm
     - 113.4
     - 18.5
     - 321.5
     - 303.0
     - 321.5
     - pass
   * - tt
     - and2, 48 µm
     - 114.0
     - 14.4
     - 327.5
     - 313.1
     - 327.5
     - pass

Note that the tail current differs from cell to cell at ss (88.5 µA in the
buffer, 90.9 to 94.8 µA in the and2). The tail device runs with little drain
voltage at ss, so its current follows the drain, which sits higher in a
stacked cell.

2.2 Local ground rise
---------------------

The bias loop runs on an ideal VSS while the buffer's own VSS (tail source,
every bulk and the resistor substrate) is raised by dV. The buffer's levels
against dV are listed below in mV below VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - dV (mV)
     - Tail (µA)
     - V_OH
     - V_OL
     - V_OH − V_OL
   * - tt
     - 0
     - 111.0
     - 18.6
     - 314.3
     - 295.7
   * - tt
     - 5
     - 109.0
     - 17.7
     - 309.1
     - 291.3
   * - tt
     - 10
     - 107.0
     - 16.9
     - 303.8
     - 286.9
   * - tt
     - 20
     - 103.0
     - 15.4
     - 293.4
     - 278.1
   * - tt
     - 38
     - 96.0
     - 12.8
     - 274.9
     - 262.1
   * - ss
     - 0
     - 88.5
     - 18.9
     - 276.6
     - 257.7
   * - ss
     - 5
     - 87.2
     - 18.2
     - 272.6
     - 254.4
   * - ss
     - 10
     - 85.8
     - 17.6
     - 268.7
     - 251.2
   * - ss
     - 20
     - 83.1
     - 16.3
     - 260.9
     - 244.6
   * - ss
     - 38
     - 78.3
     - 14.3
     - 247.1
     - 232.8

The least-squares slope of V_OL over the five points is 1.04 mV per mV at tt
and 0.77 mV per mV at ss.

2.3 VSS rail between straps
---------------------------

The Metal1 sheet resistance is 0.135 Ω per square in the kit's technology LEF,
which is the maximum of the range 85 to 135 mΩ per square (110 mΩ typical) in
the SG13G2 Process Specification, section 2.13. At ss it is scaled to 125 °C
with that section's 3400 ppm/K from 27 °C. The rail is 0.44 µm wide and
carries one x1 buffer (22 slices, 10.56 µm) per cell pitch, at 112 µA at tt
and at the simulated 88.5 µA at ss. Between two straps at spacing S that both
tie VSS to the bias cell's VSS, the worst rise is I·R/8 of the span. Where the
flipped row across the rail also holds CML cells the current doubles. The rise
at the platform's TopMetal1 stripe pitch (75.6 µm) and the spacings for 2 mV
and 5 mV are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rows on the rail
     - Sheet resistance (Ω/sq)
     - Rail current per cell pitch (µA)
     - Rise at 75.6 µm (mV)
     - S for 2 mV (µm)
     - S for 5 mV (µm)
   * - tt
     - one
     - 0.135
     - 112.0
     - 2.32
     - 70.1
     - 110.9
   * - ss
     - one
     - 0.180
     - 88.5
     - 2.45
     - 68.3
     - 108.0
   * - tt
     - two
     - 0.135
     - 224.0
     - 4.65
     - 49.6
     - 78.4
   * - ss
     - two
     - 0.180
     - 177.1
     - 4.90
     - 48.3
     - 76.4

3 First-cell simulations
========================

The chain below is printed by ``sh benches/review/run_chain.sh`` after
``signoff extract signoff/cml.toml cml_buf_x1``. Six extracted buffers are
chained at ss, each net carries 5 fF of wiring, and the bias comes from the
same replica loop as in section 2. The first input is driven at the weakest
legal levels. The operating point of the first stage is given below for the
capacitance-only extraction and for the extraction with wire resistance
(``parasitics = "rc"``), which sign-off now uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - C only
     - RC
   * - VBN
     - 914.0 mV
     - 914.0 mV
   * - Tail drain of stage 1
     - 384.6 mV
     - 384.5 mV
   * - VDD − V_OH, stage 1
     - 18.9 mV
     - 19.1 mV
   * - VDD − V_OL, stage 1
     - 276.6 mV
     - 277.1 mV
   * - Swing, stage 1
     - 257.7 mV
     - 258.0 mV
   * - Swing, stage 5
     - 293.8 mV
     - 294.5 mV

The swing grows along the chain, because each stage drives the next harder than
the weakest legal levels. The wire resistance in series with each load raises
the swing slightly. With a square wave of 30 ps edges on the first input, the
swing of Z over the last two of twelve periods is listed below.

.. list-table::
   :header-rows: 1

   * - Toggle rate
     - Stage 1, C only
     - Stage 5, C only
     - Stage 1, RC
     - Stage 5, RC
   * - 1.5 GHz
     - 259.7 mV
     - 257.0 mV
     - 260.2 mV
     - 258.0 mV
   * - 1.6 GHz
     - 257.6 mV
     - 247.2 mV
     - 258.1 mV
     - 248.3 mV

At 1.6 GHz the fifth stage falls below 250 mV with either extraction. The
script fails if the first stage's toggling swing differs from its DC swing by
more than 10 %.

4 First-cell decks
==================

The figures of B3 and B4 are printed by ``sh benches/review/run_first_cell.sh``,
which runs and2_split.sp and tail_drive.sp at tt and ss on one thread each,
with the ideal replica loop of section 2 and inputs at the weakest legal
levels.

4.1 and2 pair widths
--------------------

The and2 has a 1.4 µm by 0.5 µm tail, 0.70 µm fingers and A = B = 1, and its
outputs drive a buffer input and 5 fF each. Its levels are listed below in mV
below VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper pair (µm)
     - Lower pair (µm)
     - Tail (µA)
     - V_OH
     - V_OL
     - V_OH − V_OL
   * - tt
     - 16.8
     - 16.8
     - 112.0
     - 30.9
     - 305.0
     - 274.1
   * - tt
     - 16.8
     - 48.3
     - 113.0
     - 33.4
     - 305.5
     - 272.1
   * - tt
     - 32.2
     - 16.8
     - 112.4
     - 21.2
     - 315.9
     - 294.7
   * - ss
     - 16.8
     - 16.8
     - 90.6
     - 36.0
     - 266.4
     - 230.3
   * - ss
     - 16.8
     - 48.3
     - 92.9
     - 42.3
     - 267.7
     - 225.4
   * - ss
     - 32.2
     - 16.8
     - 91.5
     - 27.1
     - 278.3
     - 251.2

The and2 of section 2.1 has 1 µm fingers, wider than the template allows, so
its figures are pre-layout only. At 16.8 µm in 0.70 µm fingers the and2 swings
230.3 mV at ss, against 229.8 mV at 16 µm in 1 µm fingers.

4.2 Buffer tail against input level
-----------------------------------

cml_buf_x1 is biased by a replica whose tail matches its own. The tail current
is taken with A = 1 at the weakest legal levels, and with both inputs at
VDD − 40 mV and at VDD − 250 mV. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail width (µm)
     - VBN (mV)
     - VDD − VBN (mV)
     - Tail (µA)
     - Both at VDD − 40 mV (µA)
     - Both at VDD − 250 mV (µA)
     - Drop
   * - tt
     - 1.4
     - 817.3
     - 382.7
     - 111.0
     - 113.0
     - 104.6
     - 7.4 %
   * - tt
     - 4.2
     - 586.3
     - 613.7
     - 111.2
     - 113.1
     - 106.6
     - 5.7 %
   * - ss
     - 1.4
     - 914.0
     - 166.0
     - 88.5
     - 92.7
     - 75.4
     - 18.7 %
   * - ss
     - 4.2
     - 620.5
     - 459.5
     - 89.7
     - 91.7
     - 83.4
     - 9.1 %
