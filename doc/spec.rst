=======================
ignis-cml specification
=======================

ignis-cml is a MOS current-mode logic (CML) cell library for IHP SG13G2 at a
1.2 V supply. Every logic cell steers one or more tail units of current through
NMOS differential pairs into two rppd loads, and every cell shares the bias line
VBN that the row's bias cell drives.

1 Signal levels
===============

A CML output is differential, and each of its two nets swings between V_OH and
V_OL below VDD. The swing of an output is V_OH − V_OL of one net, measured with
the inputs driven at the weakest legal levels. The limits below hold at the tt
corner (1.2 V, 25 °C) and the ss corner (1.08 V, 125 °C), after extraction.
Section 5.4 reviews ff. A cell with more than one input is judged over every
input vector, and the swing of each net is its lowest V_OH less its highest
V_OL, which may come from different vectors.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
     - Note
   * - Set point (replica swing)
     - 0.40·VDD − 15 mV
     - 0.40·VDD + 15 mV
     - 480 mV at tt, 432 mV at ss
   * - VDD − V_OH
     -
     - 40 mV
     - off side, leakage included
   * - VDD − V_OL
     - 350 mV
     -
     -
   * - Swing, V_OH − V_OL
     - 350 mV
     - 643 mV
     - mismatch included; a swing taken as VDD − V_OL is never reported
   * - Tail current of one unit
     - 87 µA
     - 146 µA
     - mismatch and ground difference included
   * - Drive in characterisation and sign-off
     -
     -
     - VDD − 40 mV and VDD − 350 mV
   * - Opening at speed
     - 250 mV
     -
     - section 4.3

Note that the two level limits alone would admit a swing of 310 mV. The swing
limit is the stronger one and binds every cell.

1.1 Reasons for the limits
--------------------------

The set point is 0.40·VDD. At 0.28·VDD an output had to settle to more than
90 % of its swing before the next cell saw a 250 mV opening, which kept the
buffer chain at 1.28 GHz at ss. A larger set point lets the pairs narrow at
the same current, and the ignis-cml sizing study, section 6, compares 0.37,
0.40 and 0.43·VDD on extracted cells at tt, ss and ff. At ss the chain reaches
2.25 GHz at 0.37 and 0.40·VDD and 2.56 GHz at 0.43·VDD, but at 0.43·VDD the
on device of the pair keeps only 9 mV over saturation at ff, and none with
four fingers, against 35 mV for the four-finger pair at 0.40·VDD. The
stacked cells, whose upper pairs already run into triode at ff, would lose
more. The set point is therefore 0.40·VDD.

The V_OL limit, which is also the weakest legal low level, is 350 mV below
VDD. A lower limit would leave the pairs less drive, and a higher one would
eat the margin of the buffer's swing under mismatch at ss, which is 366.4 mV
at the mean less three sigma (section 5.3). The opening at speed stays at
250 mV, because it is the decision margin of the next pair and not a static
level.

The swing maximum is the set point at ff (528 mV) times the largest load
factor that a cell may take (1.10 of the x1 load), times one plus three sigma
of a cell's swing at ff, plus the 15 mV set-point error. The widest spread
that the ff review bench (section 5.4) finds is that of the and2's greatest
swing, 2.7 % at one sigma, so the maximum is 528 mV × 1.10 × 1.081 + 15 mV =
643 mV.

The tail-current window is 0.40·VDD over an x1 load at the rppd and VDD
corners, widened by an allowance of 3 % for the three-sigma spread of a unit
against its replica and 2 % for the ground difference between a bias cell and
the cells it serves. The load (rppd 0.5 µm by 8.04 µm) measures 4.710 kΩ at
ss and 3.788 kΩ at ff, so the window runs from 0.432 V / 4.710 kΩ × 0.95 =
87.1 µA to 0.528 V / 3.788 kΩ × 1.05 = 146.4 µA, written as 87 µA and
146 µA. The largest ground difference follows in section 4.2.

2 Row template
==============

Cells are drawn on the kit's CoreSite (0.48 µm by 3.78 µm) with the kit's rails,
so they abut sg13g2_stdcell cells in either flip. The numbers below are
computed in ignis_cml/template.py from the rule table where a rule sets them.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Set by
   * - Horizontal track pitch
     - 0.42 µm
     - M2.a + M2.b, rounded up to 0.02 µm
   * - NMOS band (Activ)
     - y = 0.48 to 1.44 µm
     - pSD.j (0.30 µm) from the tie's pSD at 0.18 µm; NW.d below a kit NWell at 1.75 µm
   * - Gate poly limit
     - y = 1.62 µm
     - Gat.c above the band, Sal.d below the resistor band
   * - Resistor band
     - y = 1.82 to 3.42 µm
     - two rppd bodies of 0.5 µm side by side, Sal.d from a kit ntap above
   * - Bias line VBN
     - Metal2, y = 0.74 to 0.94 µm, full width
     - track 2, 0.595 µm from a 0.29 µm rail via pad
   * - Signal pins
     - Metal1 on tracks 3 to 7; a pin joined only on Metal2 is pinned on
       its Metal2 track
     -
   * - Widest finger
     - 0.77 µm
     - gate pad (Cnt.e, Cnt.a, Cnt.d above the Activ) below the gate poly limit
   * - Tall NMOS strip, widest finger
     - 2.60 µm
     - gate pad Metal1 M1.b below the VDD rail
   * - NWell band (every cell)
     - y = 3.39 to 4.17 µm, the full width and 0.24 µm past each side, with
       an ntap of whole slices under VDD (Activ y = 3.63 to 3.93 µm)
     - NW.e around the ntap; NW.d above a tall strip's Activ at 3.08 µm
   * - NWell (cells with PMOS)
     - y = 1.75 to 4.17 µm, at least 0.92 µm from a cell side
     - NW.e around the ntap under VDD; NW.b from a kit NWell that reaches
       0.30 µm past its cell's side
   * - PMOS band (Activ)
     - y = 2.18 to 3.30 µm
     - NW.c inside the NWell and Gat.b from NMOS gate poly below its gate
       pads; pSD.i and pSD.d1 from the ntap above

The NWell of a cell with PMOS covers its PMOS section only, where the
architecture draws it 0.24 µm past each side. A cell's sides then look like
those of a CML logic cell, and its rppd loads stay outside the NWell.

Every cell carries the NWell band along VDD, as the kit's cells carry their
wells up to 4.17 µm. Without it, two kit cells in rows flipped across the VDD
rail, each beside a CML cell, can leave their wells one slice apart, under
NW.b (ignis-cml design review, D8). The band merges with the band or the well
of every neighbour in either flip, so no notch is left along the rail.

The band starts at 0.48 µm, where the architecture's first figure was 0.40 µm,
because the kit's deck flags pSD.j for a gate 0.22 µm from the tie implant.
Gate contacts sit on a poly pad above the Activ, and the pad must stay below
the gate poly limit, which sets the widest finger of the template. A cell's own
wiring can bind first. Fingers step by the 0.005 µm manufacturing grid, and
in cml_buf_x1 the template's limit binds: its fingers compact at 0.77 µm and
are refused at 0.775 µm. Both limits are tested at and one grid step past
their values by
``.venv/main/bin/python -m pytest tests/test_compact.py -k finger``.

3 Cells
=======

The cells built so far are listed below with their drawn sizes. The width is
written by ``python -m ignis_cml.build --cell NAME`` and the area is the
figure ``NAME.area_um2`` of ``signoff run signoff/cml.toml``. The kit cell's
size is the SIZE line of its macro in the kit's sg13g2_stdcell.lef.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail
     - Pair, each side
     - Loads
     - Width
     - Area
   * - cml_buf_x1
     - 2.8 µm / 0.5 µm, four fingers
     - 2.8 µm / 0.13 µm, four fingers
     - rppd 0.5 µm by 8.04 µm (4.2 kΩ)
     - 26 slices (12.48 µm)
     - 47.2 µm²
   * - cml_and2_x1
     - 2.8 µm / 0.5 µm, four fingers
     - B and B_N 8.6 µm in four fingers, A and A_N 6.45 µm in three, 0.13 µm
       long, in the tall strip
     - two rppd halves 0.5 µm by 3.88 µm in series (one x1 load)
     - 42 slices (20.16 µm)
     - 76.2 µm²
   * - cml_dlat_x1
     - 2.8 µm / 0.5 µm, four fingers
     - G and G_N 11.2 µm in five fingers, D, D_N and the hold pair 4.48 µm in
       two, 0.13 µm long, in the tall strip
     - two rppd halves 0.5 µm by 3.88 µm in series (one x1 load)
     - 48 slices (23.04 µm)
     - 87.1 µm²
   * - cml_bias_x1
     - replica tail as cml_buf_x1
     - replica pair as cml_buf_x1
     - section 5
     - 127 slices (60.96 µm)
     - 230.4 µm²
   * - sg13g2_buf_1 (kit, for comparison)
     -
     -
     -
     - 4 slices (1.92 µm)
     - 7.26 µm²
   * - sg13g2_and2_1 (kit, for comparison)
     -
     -
     -
     - 5 slices (2.40 µm)
     - 9.07 µm²
   * - sg13g2_dlhq_1 (kit, for comparison)
     -
     -
     -
     - 17 slices (8.16 µm)
     - 30.84 µm²

In cml_and2_x1 the lower pair takes B and the upper pair A, as the ignis-cml
architecture asks in section 2.5. Its outputs are joined only on Metal2 (Z on
track 5, Z_N on track 4), so their pins and labels are on Metal2, and its
inputs are Metal1 wires on track 7. B_N is as wide as B, so Z_N rises and
falls through like devices. The widths come from the ignis-cml sizing study,
section 7.

In cml_dlat_x1 the clock pair is the lower level and the data pair and the
cross-coupled hold pair share the upper level, all in one tall strip of
2.24 µm fingers. The strip runs D, D_N, G, G_N and then the hold devices
whose gates are Q_N and Q, so each group shares its end diffusion with the
next. The tail node joins the tail strip on Metal2 track 3, Q_N and Q run on
Metal2 tracks 4 and 5, and the data and hold pairs' common sources (SD and
SH) share Metal2 track 6 without overlapping. Each hold gate reaches the
bridge of the output that drives it. The inputs are Metal1 wires on track 7.
The clock pair has the sizing study's 16 fingers of 0.70 µm (11.2 µm). Its
data and hold pairs of 6 such fingers (4.2 µm) are drawn as two tall fingers
of 4.48 µm, because one finger width serves the whole strip and 2.24 µm is
the narrowest that keeps the gate pads clear of straps reaching track 6.

In cml_buf_x1 the A_N half of the pair lies left of the load heads and the A
half right of them, so Z and Z_N run from their heads to their drains in
Metal1 runs of 2.16 µm and 2.44 µm. The extraction gives 1.47 fF of wiring on
Z and 1.16 fF on Z_N (``signoff extract signoff/cml.toml cml_buf_x1``), where
the first cut's Z ran 5.2 µm over its load. The four tail fingers sit in a
strip of their own under the loads, joined to the pair on Metal2 track 3. The
inputs are pinned on Metal2 (A on track 4, A_N on track 6), above which no
Metal2 of the cell runs.

4 Row and block rules
=====================

These rules bind the demonstrator row and the routed block. Neither is built
yet, and each rule is a row of signoff/pending until a check stands for it.

4.1 CML and bias nets in a routed block
---------------------------------------

A kit buffer switches near mid-supply, so on a CML net it always reads 1, and on
VBN it drives the bias to a rail. Every CML net and VBN must therefore be
dont_touch in the flow, with no port buffering, repair or clock tree on it. The
block fails if any sg13g2_stdcell pin is on such a net.

4.2 Ground between a bias cell and its cells
--------------------------------------------

VBN is set against the bias cell's own VSS, so a cell whose VSS sits higher
loses tail current, and one whose VSS sits lower gains it. The ground
difference between a bias cell and any cell it serves must stay within
3.5 mV, the largest that keeps an x1 tail within the 2 % allowance of
section 1.1. On the extracted cml_buf_x1 a rise of 5 mV takes 2.58 % of the
tail at tt and 2.09 % at ss, so 3.5 mV costs 1.8 % and 1.5 %. The mismatch
rows tail_current_ground_raised and tail_current_ground_lowered of
benches/levels.sp hold the window with the cell's VSS 3.5 mV above and below
the bias cell's.

A 0.44 µm Metal1 rail (0.135 Ω per square, 3400 ppm/K) fed from straps at
both ends rises by j·r·S²/8 in the middle of a span S, where j is the rail's
current per µm and r its resistance per µm. The densest cell is cml_buf_x1,
112.6 µA at tt and 88.5 µA at ss over 12.48 µm, so VSS straps tied to the
bias cell's VSS must lie at most 98 µm apart, or 69 µm where the flipped row
across the rail also holds CML cells. The span at ss binds, and
``.venv/main/bin/python -m pytest tests/test_hand_calculations.py -k strap``
holds both spans to a rail ladder of 72 segments.

4.3 Link rate
-------------

The requirements name no bit rate, so the link rate is the project's own
target. The binding floor is a 2.56 Gb/s link serialised at half rate, twice
the 1.28 Gb/s lane rate of the RD53 pixel read-out chips, so the fastest clock
is 1.28 GHz. The 5.12 Gb/s uplink rate of the LHC low-power GBT, with a
2.56 GHz clock, is written as stretch rows, which are measured and printed but
gate nothing. Every row holds at tt and ss on extracted netlists, with
cml_bias_x1 on VBN. A swing at speed is the smallest opening over the pattern,
taken as the level change between the centres of neighbouring bits, where the
bits are bounded by the crossings of the two nets of the pair.

The rows are listed below. Inputs are driven from ideal sources at VDD − 350 mV
and VDD − 40 mV with 30 ps edges.

.. list-table::
   :header-rows: 1

   * - Row
     - Circuit
     - Floor (binding)
     - Stretch
   * - chain
     - five cml_buf_x1 and a sixth as load, 5 fF on every net, first input a
       square wave
     - stage 5 opens 250 mV at 1.28 GHz
     - 2.56 GHz
   * - divider
     - cml_dff_x1 with Q_N fed back to D (two cml_dlat_x1 until it exists),
       Q into one x1 input and 5 fF
     - divides by two with Q opening 250 mV at a 1.28 GHz clock, and at
       0.25 GHz with clock edges of the clock pins' max_transition
     - 2.56 GHz
   * - mux
     - cml_mux2_x1 selected by a clock at half the bit rate, each data input
       at half the bit rate, Z into one x1 input and 5 fF
     - every bit of a PRBS7 pattern right and opening 250 mV at 2.56 Gb/s
     - 5.12 Gb/s

The chain bench (benches/chain.sp) runs ten periods at each rate of a fixed
list from 0.75 GHz to 3.0 GHz in steps of 0.25 GHz, with 1.28 GHz and
2.56 GHz added, and judges stage 5 over the last eight. Stage 1, which is
driven at the weakest legal levels, must also open 250 mV at 1.28 GHz (row
chain_first_stage), because the levels are closed only if a cell driven at
those levels meets them at speed. A rate at which
stage 5 does not toggle once a bit opens 0 mV. The highest passing rate of
the list is the chain's maximum toggle rate. The figures below were printed by
``signoff sim signoff/cml.toml chain`` on the cells of the second cut.

.. list-table::
   :header-rows: 1

   * - Figure of the cml_buf_x1 chain
     - tt
     - ss
   * - Stage-5 opening at 1.28 GHz
     - 453.5 mV
     - 384.3 mV
   * - Stage-5 opening at 2.56 GHz (stretch)
     - 344.1 mV
     - 241.1 mV
   * - Stage-1 opening at 1.28 GHz
     - 417.7 mV
     - 356.3 mV
   * - Highest rate of the list opening 250 mV
     - 3.0 GHz
     - 2.25 GHz
   * - Stage 1 swing at DC
     - 452.9 mV
     - 393.6 mV

At the first cut's set point of 0.28·VDD the same chain reached 2.25 GHz at
tt and 1.28 GHz at ss, and its first stage opened only 235.9 mV at ss. The
stretch rate of 2.56 GHz is met at tt and missed at ss by 8.9 mV.

The divider bench (benches/divider.sp) holds two cml_dlat_x1 as master and
slave with Q_N fed back to D, clocked from an ideal source at the weakest
legal levels with 30 ps edges, and Q into one x1 input and 5 fF, with 5 fF on
the master's outputs too. It runs ten clock periods at each rate of a fixed
list from 1.28 GHz to 3.25 GHz in steps of 0.25 GHz, with 2.56 GHz added, and
judges the last eight. A rate passes when Q crosses Q_N
once a clock period, give or take one, and every output bit opens 250 mV at
its centre. Both latches are partly open while a slow clock edge passes, so
the bench also runs a 0.25 GHz clock whose edges take 0.48 ns from 20 % to
80 %, the max_transition of the clock pins in Liberty (row
divider_slow_clock). With edges of 0.96 ns the divider fails at ss (three
times the crossings). The figures below were printed by
``signoff sim signoff/cml.toml divider --corner tt,ss`` on the extracted
cells. The kit's sg13g2_dfrbp_1 divides up to 2.5 GHz at tt and 1.5 GHz at
ss (ignis-cml architecture, section 2.7).

.. list-table::
   :header-rows: 1

   * - Figure of the cml_dlat_x1 divider
     - tt
     - ss
   * - Q opening at a 1.28 GHz clock
     - 410.3 mV
     - 350.7 mV
   * - Q opening at a 2.56 GHz clock (stretch)
     - 283.7 mV
     - 214.7 mV
   * - Q opening at 0.25 GHz with 0.48 ns clock edges
     - 397.5 mV
     - 347.5 mV
   * - Highest clock of the list opening 250 mV
     - 2.75 GHz
     - 2.0 GHz

The stretch rate is met at tt and missed at ss by 35.3 mV. The mux rows need
cml_mux2_x1. Before layout, at the second cut, the mux opens 339.1 mV at
2.56 Gb/s at ss (ignis-cml sizing study, section 8).

5 Bias cell
===========

cml_bias_x1 drives VBN for the cells of its row. A replica half-gate carries
the current of one x1 tail. Its tail, pair device (gate at VDD) and rppd load
equal those of cml_buf_x1. A five-transistor OTA with an NMOS input pair and a
PMOS mirror compares the replica's load node with 0.60·VDD from an rppd divider
and drives VBN, so the replica, and every x1 gate on VBN, swings 0.40·VDD. The
OTA's tail current is set by an rppd resistor into a diode-connected NMOS. A
MOS capacitor holds VBN. The replica's load is drawn in one piece like an x1
load, because every rppd head adds resistance. The divider's lower leg is
drawn in two pieces to share its columns with the other resistors, and the
schematic has the same two pieces. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - RREP, MRP, MRT
     - rppd 0.5 µm by 8.04 µm, 2.8 µm / 0.13 µm in four fingers,
       2.8 µm / 0.5 µm in four
     - replica load, pair device held on, tail
   * - RTOP, RBOT_A, RBOT_B
     - rppd 0.5 µm by 10.0 µm, 10.0 µm and 4.86 µm
     - divider, 0.400 of VDD across RTOP at every corner, heads included
   * - RNB, MNB, MNT
     - rppd 0.5 µm by 20.90 µm (drawn as 4.86 µm and two of 8.02 µm),
       2.8 µm / 1.0 µm, 0.7 µm / 4.0 µm
     - OTA tail current
   * - M1, M2
     - 4.2 µm / 2.0 µm in two fingers
     - OTA input pair, replica node on M1, drawn common-centroid
       (M1, M2, M2, M1)
   * - M3, M4
     - 4.0 µm / 1.0 µm in four fingers
     - PMOS mirror, M4 drives VBN, drawn interdigitated (M4, M3, M3, M4)
   * - MC
     - 2.8 µm / 5.0 µm in four fingers
     - hold capacitor on VBN

The pair of the OTA lies in two strips, each holding one finger of M1 and one
of M2, so that a gradient across the cell moves both devices alike. In the
mirror the outer drains are M4's. The left one drops to the bias line, and
the right one, which lies inside the span of the D1 bridge, joins the OTA's
output on a Metal2 bridge on track 4.

M4 equals M3. With the wider tail of the second cut VBN sits 664 mV above
VSS at tt and 719 mV at ss, far enough below VDD for M4 to stay saturated,
and a 5/4 mirror, which the first cut needed at ss, would now only add an
error of 13 mV to 19 mV to the set point (design review, row V1). The loop
gain, taken from the set point's move for 1 mV at M1's gate, is 54.6 at tt,
30.2 at ss and 70.4 at ff on the schematics
(``sh benches/review/run_bias_review.sh``, which also runs the later ff
corner), and the replica swings 4.0 mV above 0.40·VDD at tt, 1.7 mV below
it at ss and 9.3 mV above it at ff.

5.1 Limits
----------

The bias bench (benches/bias.sp) runs the bias cell with x1 buffers on VBN at
tt and ss. Its rows are listed below. The level rows are those of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - Replica swing
     - 350 mV to 643 mV
     - the swing limits of section 1
   * - Replica swing less 0.40·VDD
     - −15 mV to 15 mV
     - keeps the set point within 3.5 % of its target at ss, so that the tail
       window is spent on the rppd corners and not on the loop
   * - Current of an x1 tail on VBN
     - 87 µA to 146 µA
     - section 1.1
   * - Settling from VBN = 0 and from VBN = VDD, within 1 %, forty x1
       buffers on VBN
     - 300 ns at most
     - a row must be biased well inside the first microsecond after power-up
   * - Overshoot of VBN after a 5 % supply step, with one and with forty x1
       buffers on VBN
     - 25 % at most
     - in this loop 25 % after a supply step marks a phase margin of about
       55° (design review, row D4)

The tail current and the levels must also hold under mismatch. The levels
bench (benches/levels.sp) varies the bias cell and the cells together over 200
samples with fixed seeds at tt and ss, and the mean less and plus three sigma
must lie within the windows above. Two of its buffers sit on a VSS 3.5 mV
above and below the bias cell's (section 4.2). The tail's sigma is 1.79 µA at
ss, 2.0 % of the tail, so three sigma spends 6.1 % against the allowance of
3 %, and the rows tail_current_mismatch and tail_current_ground_raised fail at
ss (section 5.3). Every level row under mismatch passes.

The settling time is the last instant at which VBN lies outside 1 % of its
operating point. The overshoot is taken past the new settled level and given
in percent of the step that VBN takes.

5.2 Cells served
----------------

One bias cell is specified to serve at most forty x1 tail units on its VBN
line, the largest load of the overshoot row. VBN carries gate current only, so
its line drops no voltage. A larger load moves the dominant pole at VBN down,
and the step response is only shown up to forty units. The x1 cells must also
lie within the VSS strap span of section 4.2 from their bias cell, because a
ground difference moves their tail current. A row longer than forty units, or
than its strap span, takes a second bias cell.

5.3 Figures
-----------

The figures below were printed by ``signoff sim signoff/cml.toml bias`` and
``signoff sim signoff/cml.toml levels`` at each corner, on the extracted
netlists (wire resistance included) of the second cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Replica swing
     - 483.8 mV
     - 430.2 mV
   * - Replica swing less 0.40·VDD
     - 3.8 mV
     - −1.8 mV
   * - Current of an x1 tail on VBN
     - 112.6 µA
     - 88.5 µA
   * - VBN
     - 664.4 mV
     - 719.1 mV
   * - Replica node less divider node
     - −4.0 mV
     - 2.1 mV
   * - Settling from VBN = 0, forty buffers
     - 69.7 ns
     - 158.1 ns
   * - Settling from VBN = VDD, forty buffers
     - 148.4 ns
     - 189.6 ns
   * - VBN step after a 5 % supply step
     - 7.4 mV
     - 5.9 mV
   * - Overshoot, one buffer
     - 3.8 %
     - 0.3 %
   * - Overshoot, forty buffers
     - 0.0 %
     - 0.0 %
   * - cml_buf_x1 swing, V_OH − V_OL
     - 452.9 mV
     - 393.6 mV
   * - cml_buf_x1, VDD − V_OH
     - 12.0 mV
     - 12.3 mV
   * - cml_buf_x1, VDD − V_OL
     - 464.9 mV
     - 405.8 mV
   * - x1 tail on a VSS 3.5 mV above, and below, the bias cell's
     - 110.5 µA, 114.6 µA
     - 87.2 µA, 89.8 µA

The rows of cml_and2_x1 on the levels bench are listed below, from the same
runs. Each is taken over the four input vectors.

.. list-table::
   :header-rows: 1

   * - Row of cml_and2_x1
     - Limit
     - tt
     - ss
   * - Least swing (and2_x1_swing)
     - 350 mV to 643 mV
     - 467.3 mV
     - 409.5 mV
   * - Greatest swing (and2_x1_swing_greatest)
     - 643 mV at most
     - 479.6 mV
     - 430.1 mV
   * - VDD − V_OH, greatest (and2_x1_voh)
     - 40 mV at most
     - 16.6 mV
     - 21.4 mV
   * - VDD − V_OL, least (and2_x1_vol)
     - 350 mV at least
     - 470.1 mV
     - 414.0 mV

The mismatch rows are listed below with the worse of the two corners, over
200 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
   * - x1 tail, mean less three sigma (tail_current_mismatch)
     - 87 µA to 146 µA
     - 83.0 µA
     - ss, fails
   * - x1 tail on a raised VSS, mean less three sigma
       (tail_current_ground_raised)
     - 87 µA at least
     - 81.7 µA
     - ss, fails
   * - x1 tail on a lowered VSS, mean plus three sigma
       (tail_current_ground_lowered)
     - 146 µA at most
     - 123.4 µA
     - tt
   * - cml_buf_x1 swing, mean less three sigma (buf_x1_swing_mismatch)
     - 350 mV to 643 mV
     - 366.4 mV
     - ss
   * - cml_buf_x1 VDD − V_OH, mean plus three sigma (buf_x1_voh_mismatch)
     - 40 mV at most
     - 21.5 mV
     - tt
   * - cml_and2_x1 least swing, mean less three sigma (and2_x1_swing_mismatch)
     - 350 mV to 643 mV
     - 381.3 mV
     - ss
   * - cml_and2_x1 VDD − V_OH, mean plus three sigma (and2_x1_voh_mismatch)
     - 40 mV at most
     - 28.6 mV
     - ss

5.4 The ff corner
-----------------

The ff corner (mos_ff, res_bcs, cap_bcs, 1.32 V, −40 °C) stays out of the
sign-off limits until its Liberty fits the time budget, and a review bench
covers it meanwhile: ``sh benches/review/run_ff_review.sh`` runs the extracted
cells through the extracted bias cell at ff, nominal and over 200 mismatch
samples, and prints every figure against the limits of section 1. Its
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure at ff
     - Limit
     - Figure
   * - Replica swing less 0.40·VDD
     - −15 mV to 15 mV
     - 9.1 mV
   * - x1 tail, nominal
     - 87 µA to 146 µA
     - 139.6 µA
   * - x1 tail, mean plus three sigma
     - 146 µA at most
     - 151.3 µA, fails
   * - cml_buf_x1 swing, nominal
     - 350 mV to 643 mV
     - 500.0 mV
   * - cml_buf_x1 VDD − V_OH, mean plus three sigma
     - 40 mV at most
     - 26.0 mV
   * - cml_and2_x1 greatest swing, mean plus three sigma
     - 643 mV at most
     - 578.0 mV
   * - cml_and2_x1 VDD − V_OH, mean plus three sigma
     - 40 mV at most
     - 29.1 mV
   * - Vds − Vdsat of the tail, least over the cells
     - 0 mV at least
     - 222.0 mV
   * - Vds − Vdsat of the buffer's on pair device
     - 0 mV at least
     - 34.6 mV
   * - Vds − Vdsat of the and2's lower on device
     - 0 mV at least
     - −182.3 mV
   * - Vds − Vdsat of the and2's upper on device
     - 0 mV at least
     - −23.5 mV

The tails of cml_and2_x1 and cml_dlat_x1, and an x1 tail on a VSS 3.5 mV below
the bias cell's, also exceed 146 µA at the mean plus three sigma. With fast
devices at 1.32 V and 125 °C the V_OH of every cell falls below VDD − 40 mV,
which fails the limit of section 1.

The and2's lower pair works in triode at every corner, as the ignis-cml
architecture expects in section 2.5, because both of its levels take the same
input levels. Its upper pair runs 9 mV to 24 mV into triode at ff. Neither
moves a level past its limit.

6 Characterisation and models
=============================

Each logic cell is characterised on the RC netlist that
``signoff extract signoff/cml.toml NAME`` writes, with the kit's models of the
corner, by ``make characterise`` (``python -m ignis_cml.characterise``). The
cell's VBN comes from an extracted cml_bias_x1 fed from a supply node of its
own at the corner's VDD, the fixture that signoff/cml.toml gives the sign-off
checks, so the bias cell's current never counts as the cell's.

6.1 Conditions
--------------

The conditions of every table are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input drive
     - a straight ramp between VDD − 350 mV and VDD − 40 mV on the true pin,
       the opposite ramp on its complement
   * - Input slew (20 % to 80 % of the drive)
     - 10, 30, 60, 120, 240 and 480 ps
   * - Load, on each output of the pair
     - 2, 6, 12, 24 and 48 fF
   * - Delay
     - from the middle of the input drive to the middle of the output's own
       settled levels
   * - Output slew
     - 20 % to 80 % of the output's own settled levels
   * - Input capacitance
     - charge drawn from the input source over one edge, divided by 310 mV
   * - Leakage
     - VDD times the static supply current, in each legal input state
   * - Transient
     - Gear integration, steps of at most 5 ps, one ngspice thread

The tables hold for the characterisation ramps. Over a path of real cells
OpenSTA's sum differs from the path by more than 5 %, and at ss it is shorter
than the path through B of cml_and2_x1 and through D of cml_dlat_x1.

Liberty declares the drive and output levels in input_voltage and
output_voltage groups named cml, and its thresholds are 50 % for delays and
20 % and 80 % for slews. VBN is an input pin with no function, and its
capacitance is taken from an AC run at 1 MHz with VBN held at its operating
point. A CML cell draws its tail current whether it switches or not, so its
power is written as leakage and no internal_power tables are written. The
largest slew of the tables is each input's max_transition. An output's
max_capacitance is the largest load on each net of the pair at which the
output still opens 250 mV at every bit of a square wave on the input, driven
at the levels above with 30 ps edges, with the other inputs at the levels in
which the output follows. The square wave is at the 1.28 GHz clock for every
cell that opens 250 mV there and so may carry the clock, and at 0.64 GHz, the
half-rate data ahead of the last multiplexer, for a gate that does not. Both
cells built so far take the clock rate. Driven at 1.28 GHz, cml_and2_x1 opens
327.0 mV from A and 325.6 mV from B at ss into one x1 input and 5 fF
(ignis-cml sizing study, section 7). The Liberty file names the rate in a
comment at each output. The load is found by bisection in ten steps between
2 fF and 200 fF, after both ends have been run.
cml_bias_x1 is in each Liberty file with its area, its own supply current as
leakage and VBN as an output, marked dont_use and dont_touch.

The maximum toggle rate is the highest frequency of a square wave on the
input, driven at the levels above with 30 ps edges, at which each output bit
opens at least 250 mV at its centre into one cml_buf_x1 input and 5 fF. Bits
are bounded by the crossings of the two outputs, and the first two periods are
not judged. The rate is found by bisection in ten steps between 0.5 GHz and
8 GHz, after the lower end has been shown to pass and the upper end to fail.
The characteriser counts its ngspice runs and stops with an error past 2,000
runs at one corner.

The Verilog model of each cell is written from the tt Liberty file by
``make verilog``. Each specify delay is the entry of its cell_rise or
cell_fall table at an input slew of 60 ps and a load of 12 fF (index 3 of 6
and 3 of 5), which is close to a fan-out of one.

6.2 Figures
-----------

The figures below were written by ``make characterise`` to
build/lib/ignis_cml_CORNER.json. The run makes 167 ngspice runs a corner and
took 527 s (tt) and 553 s (ss) on eight workers shared by both corners, while
other studies loaded the machine. Steps of 5 ps move no table entry of
cml_buf_x1 by more than 0.37 ps (1.2 %) from a run with steps of 2 ps, and
take a third of its time.

.. list-table::
   :header-rows: 1

   * - Figure of cml_buf_x1
     - tt
     - ss
   * - Swing, V_OH − V_OL
     - 452.9 mV
     - 393.6 mV
   * - Tail current
     - 112.6 µA
     - 88.5 µA
   * - Delay, A to Z rising, at 60 ps and 12 fF
     - 51.8 ps
     - 56.9 ps
   * - Delay, A to Z falling, at 60 ps and 12 fF
     - 49.4 ps
     - 55.5 ps
   * - Capacitance of A and A_N
     - 7.33 fF, 7.90 fF
     - 6.77 fF, 7.29 fF
   * - Leakage (static power)
     - 135.1 µW
     - 95.5 µW
   * - Maximum toggle rate
     - 4.15 GHz
     - 3.11 GHz
   * - max_capacitance of Z and Z_N (1.28 GHz)
     - 55.0 fF
     - 38.2 fF

At ss the max_capacitance holds five x1 inputs. It is set by the 250 mV
opening, which is weaker than the legal levels, so one cml_buf_x1 cannot drive
the clock pins of the two latches of a divider at the floor rate (section
6.4). The delay is a little longer than the first cut's (46.2 ps at
tt), because each load is 1.41 times the resistance, and the input is 0.63
times the capacitance.

The figures of cml_and2_x1 are listed below. Its levels are taken over the
four input vectors.

.. list-table::
   :header-rows: 1

   * - Figure of cml_and2_x1
     - tt
     - ss
   * - Swing, least over the vectors
     - 467.3 mV
     - 409.5 mV
   * - VDD − V_OH, greatest
     - 16.6 mV
     - 21.4 mV
   * - VDD − V_OL, least
     - 470.1 mV
     - 414.0 mV
   * - Supply current, greatest
     - 116.6 µA
     - 95.8 µA
   * - Delay, A to Z rising and falling, at 60 ps and 12 fF
     - 72.5 ps, 62.8 ps
     - 81.4 ps, 71.4 ps
   * - Delay, B to Z rising and falling, at 60 ps and 12 fF
     - 79.4 ps, 58.7 ps
     - 87.3 ps, 64.4 ps
   * - Delay, B to Z_N falling and rising, at 60 ps and 12 fF
     - 117.6 ps, 90.6 ps
     - 137.5 ps, 106.1 ps
   * - Capacitance of A and A_N
     - 12.66 fF, 12.75 fF
     - 11.59 fF, 11.68 fF
   * - Capacitance of B and B_N
     - 16.21 fF, 15.84 fF
     - 15.41 fF, 14.58 fF
   * - Leakage (static power), mean of the vectors
     - 138.6 µW
     - 101.5 µW
   * - Maximum toggle rate of A and of B
     - 2.76 GHz, 2.60 GHz
     - 2.09 GHz, 1.96 GHz
   * - max_capacitance of Z and Z_N (1.28 GHz)
     - 44.5 fF
     - 28.7 fF

Z_N follows B more slowly than Z does. When B rises, the current that Z_N
needs must first pull down MID, which holds the sources of the upper pair and
the drains of the B device. With B_N as wide as B, B and B_N load their
drivers alike (16.2 fF and 15.8 fF at tt), where the first cut's B_N was half
of B (29.4 fF against 16.9 fF).

The levels of cml_and2_x1 in each input vector, below VDD, are listed below.

.. list-table::
   :header-rows: 1

   * - A, B
     - Z at tt
     - Z_N at tt
     - Z at ss
     - Z_N at ss
   * - 0, 0
     - 496.2 mV
     - 0.0 mV
     - 451.5 mV
     - 0.0 mV
   * - 1, 0
     - 495.4 mV
     - 0.9 mV
     - 450.0 mV
     - 1.7 mV
   * - 0, 1
     - 484.0 mV
     - 2.5 mV
     - 430.9 mV
     - 3.7 mV
   * - 1, 1
     - 16.6 mV
     - 470.1 mV
     - 21.4 mV
     - 414.0 mV

6.3 Second extraction
---------------------

``make kpex`` extracts cml_buf_x1 a second time with the 2.5D engine of
klayout-pex (RC mode). The second bench of signoff/cml.toml
(``python -m ignis_cml.characterise.second``) runs both netlists through the
bias cell at tt and ss. It drives every legal input state and checks each
output against the function of the Verilog model and against the closed
levels of section 1, and it repeats the delay runs at 60 ps and 12 fF. The
limits below are spec rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Max
   * - Outputs past the closed levels or against the function, either netlist
     - 0
     - 0
   * - Swing of the klayout-pex netlist less that of the Magic netlist
     - −2 %
     - 2 %
   * - Largest delay difference of the klayout-pex netlist from the Magic
       netlist
     - −10 %
     - 10 %

The arcs check holds the Liberty within 5 % of the Magic netlist, so an
independent extraction within 10 % bounds the Liberty's error from extraction
alone. The figures below were printed by
``signoff sim signoff/cml.toml second`` on the cells of the second cut. The
klayout-pex netlist's delays are about 3 % shorter than the Magic netlist's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Swing, Magic and klayout-pex
     - 452.9 mV, 452.9 mV
     - 393.6 mV, 393.6 mV
   * - Delay A to Z rising, Magic and klayout-pex
     - 51.8 ps, 50.3 ps
     - 56.9 ps, 55.1 ps
   * - Largest delay difference
     - −3.0 %
     - −3.3 %
   * - Level misses
     - 0
     - 0

6.4 Latch
---------

cml_dlat_x1 is characterised like the gates, with a latch group (enable G,
data D, state IQ) in Liberty and the arcs below. Its static levels and
currents come from a 3 ns transient in each state, because a closed latch has
a balanced operating point. A closed state is reached by opening on the
stored value, closing at 1 ns and turning D to its state at 1.5 ns.

.. list-table::
   :header-rows: 1

   * - Arc
     - Run
   * - D to Q and Q_N, combinational
     - G held high, D rising then falling, as for a gate input
   * - G to Q and Q_N, rising_edge
     - the latch closes on the old value, D turns, and G opens it again, once
       with D rising and once falling, 2.5 ns apart
   * - setup_falling of D against G
     - the latch is open on the old value; D turns before G falls, and passes
       when Q − Q_N has the new value's sign and at least half its open
       difference 1.5 ns after G falls
   * - hold_falling of D against G
     - D turns after G falls, and passes when Q − Q_N keeps the old value and
       never moves by more than half its open difference

Setup and hold are measured between the 50 % points of the two edges, each a
straight ramp whose slew is 60 ps, with 12 fF on Q and Q_N. Each is found by
bisection in ten steps between 600 ps and −300 ps, after the passing end has
been shown to pass and the failing end to fail, and is written as a table of
one point at 60 ps on both pins. A grid of two slews on each pin would take
192 runs a corner where the single point takes 48. The Verilog model's
$setup and $hold are the greater of the rise and fall entries. The toggle
rate and max_capacitance are those of D with G high.

The figures below were written by ``make characterise`` to
build/lib/ignis_cml_CORNER.json. The delays are at 60 ps and 12 fF.

.. list-table::
   :header-rows: 1

   * - Figure of cml_dlat_x1
     - tt
     - ss
   * - Swing, least over the states
     - 475.6 mV
     - 416.1 mV
   * - VDD − V_OH, greatest
     - 7.2 mV
     - 11.1 mV
   * - Supply current, greatest
     - 115.3 µA
     - 93.2 µA
   * - Delay, D to Q rising and falling
     - 107.0 ps, 89.9 ps
     - 119.1 ps, 102.9 ps
   * - Delay, G to Q rising and falling
     - 137.5 ps, 168.2 ps
     - 157.0 ps, 191.2 ps
   * - Setup of D rising and falling
     - 51.6 ps, 50.7 ps
     - 50.7 ps, 50.7 ps
   * - Hold of D rising and falling
     - −4.7 ps, −3.8 ps
     - −1.2 ps, −0.3 ps
   * - Capacitance of D and D_N
     - 8.96 fF, 8.98 fF
     - 8.22 fF, 8.23 fF
   * - Capacitance of G and G_N
     - 19.85 fF, 17.76 fF
     - 18.67 fF, 17.05 fF
   * - Maximum toggle rate of D
     - 2.02 GHz
     - 1.54 GHz
   * - max_capacitance of Q and Q_N (1.28 GHz)
     - 36.8 fF
     - 21.3 fF

The ss file does not bound a slow die at −40 °C, where the setup is longer and
the hold later than it gives.

The hold is close to zero, because the hold run does not let an output move
by more than half its open difference. A D that turns between about 50 ps and
5 ps ahead of the falling G still loses to the hold pair, but only after Q has
swung most of the way over, and that is counted as a failure.

The review script ``sh benches/review/run_dlat_review.sh`` runs the extracted
latch through the bias cell at tt and ss. Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Hold for 100 ns with G low and D toggling at 2.56 Gb/s, least Q − Q_N
     - 431.0 mV
     - 372.0 mV
   * - The same, VDD − V_OH and VDD − V_OL of Q and Q_N, worst
     - 26.9 mV, 456.4 mV
     - 30.7 mV, 402.4 mV
   * - Setup of D rising and falling, hand sweep in 1 ps steps
     - 51 ps, 51 ps
     - 51 ps, 50 ps
   * - Capacitance of G and G_N, 2 ns after a 30 ps edge, largest
     - 19.11 fF, 17.60 fF
     - 18.10 fF, 16.82 fF
   * - One cml_buf_x1 into the clock pins of a divider's two latches at
       1.28 GHz: opening, VDD − V_OH, VDD − V_OL at the pins
     - 304.4 mV, 86.6 mV, 390.6 mV
     - 249.6 mV, 86.3 mV, 335.4 mV

The latch holds both values for the whole 100 ns at both corners. The hand
sweep of the setup time is a second deck written apart from the
characteriser, and it lands within one of its 1 ps steps of the Liberty
figures. The gate area of the clock devices (11.2 µm by 0.13 µm, with the
oxide of the kit's sg13g2_lv_nmos model) gives 22.4 fF at tt, against 19.1 fF
simulated, which leaves out overlap and wiring and counts the whole channel.

One cml_buf_x1 cannot drive the clock pins of two latches at 1.28 GHz with the
legal levels. Each of its outputs carries one G and one G_N (about 37 fF) and
5 fF of wiring, so its high level stays 86 mV below VDD at the bit centres at
both corners, and at ss its opening falls just under 250 mV. The divider still
divides with that clock. A divider in a row therefore takes a clock buffer of
its own for each latch, or a stronger buffer, as the ignis-cml architecture
asks in section 2.7.
