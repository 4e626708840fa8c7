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
the inputs driven at the weakest legal levels. The limits below hold at every
corner, after extraction. A cell with more than one input is judged over every
input vector, and the swing of each net is its lowest V_OH less its highest
V_OL, which may come from different vectors.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
     - Note
   * - VDD − V_OH
     -
     - 40 mV
     - off side, leakage included
   * - VDD − V_OL
     - 250 mV
     -
     -
   * - Swing, V_OH − V_OL
     - 250 mV
     - 400 mV
     - a swing taken as VDD − V_OL is never reported
   * - Tail current of one unit
     - 85 µA
     - 145 µA
     - 0.28·VDD over an x1 load
   * - Drive in characterisation and sign-off
     -
     -
     - VDD − 40 mV and VDD − 250 mV

Note that the two level limits alone would admit a swing of 210 mV. The swing
limit is the stronger one and binds every cell.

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
     - Metal1 on tracks 3 to 7; an output joined only on Metal2 is pinned
       on its Metal2 track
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
in cml_buf_x1 the Z wire on track 4 has room for fingers up to 0.715 µm and
none at 0.72 µm. Both limits are tested at and one grid step past their values
by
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
     - 1.4 µm / 0.5 µm, two fingers
     - 5.6 µm / 0.13 µm, eight fingers
     - rppd 0.5 µm by 5.63 µm (3.0 kΩ)
     - 22 slices (10.56 µm)
     - 39.9 µm²
   * - cml_and2_x1
     - 1.4 µm / 0.5 µm, two fingers
     - B 17.2 µm in eight fingers, B_N 8.6 µm in four, A and A_N 15.05 µm
       in seven, 0.13 µm long, in the tall strip
     - two rppd halves 0.5 µm by 2.83 µm in series (1.05 times the x1 load)
     - 50 slices (24.00 µm)
     - 90.7 µm²
   * - cml_bias_x1
     - replica tail as cml_buf_x1
     - replica pair as cml_buf_x1
     - section 5
     - 118 slices (56.64 µm)
     - 214.1 µm²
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

In cml_and2_x1 the lower pair takes B and the upper pair A, as the ignis-cml
architecture asks in section 2.5. Its outputs are joined only on Metal2 (Z on track 5,
Z_N on track 4), so their pins and labels are on Metal2, and its inputs are
Metal1 wires on track 7. The widths come from the ignis-cml sizing study,
section 5.

The buffer's pair is sized for its swing at ss. With an ideal replica loop in
place of the bias cell it swings 257.7 mV at ss and 295.7 mV at tt
(``sh benches/review/run_review.sh``).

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
loses tail current. The figures below are printed by
``sh benches/review/run_review.sh`` (design review, section 2). In cml_buf_x1 V_OL moves by 0.77 mV (ss) to 1.04 mV (tt)
for each mV of ground rise, and at ss the swing falls below 250 mV between
10 mV and 20 mV of rise. A 0.44 µm Metal1 rail under x1 buffers needs VSS
straps tied to the bias cell's VSS at most 68 µm apart for a 2 mV rise, or
48 µm where the flipped row across the rail also holds CML cells. The largest
allowed difference is not yet set by the specification.

4.3 Link rate
-------------

The requirements name no bit rate, so the link rate is the project's own
target. The binding floor is a 2.56 Gb/s link serialised at half rate, twice
the 1.28 Gb/s lane rate of the RD53 pixel read-out chips, so the fastest clock
is 1.28 GHz. The 5.12 Gb/s uplink rate of the LHC low-power GBT, with a
2.56 GHz clock, is written as stretch rows, which are measured and printed but
gate nothing. Every row holds at every corner on extracted netlists, with
cml_bias_x1 on VBN. A swing at speed is the smallest opening over the pattern,
taken as the level change between the centres of neighbouring bits, where the
bits are bounded by the crossings of the two nets of the pair.

The rows are listed below. Inputs are driven from ideal sources at VDD − 250 mV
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
     - divides by two with Q opening 250 mV at a 1.28 GHz clock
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
``signoff sim signoff/cml.toml chain`` on the cells with the NWell band.

.. list-table::
   :header-rows: 1

   * - Figure of the cml_buf_x1 chain
     - tt
     - ss
   * - Stage-5 opening at 1.28 GHz
     - 320.7 mV
     - 260.0 mV
   * - Stage-5 opening at 2.56 GHz (stretch)
     - 234.8 mV
     - 146.6 mV
   * - Stage-1 opening at 1.28 GHz
     - 280.7 mV
     - 235.9 mV
   * - Highest rate of the list opening 250 mV
     - 2.25 GHz
     - 1.28 GHz
   * - Stage 1 swing at DC
     - 301.0 mV
     - 257.5 mV

The sizing study (ignis-cml sizing study, section 4) keeps cml_buf_x1 at one
unit with its present pairs and tail, the least current that meets the chain
floor. No stacked topology of the study meets the divider and mux floors, so
those rows are open until one does.

5 Bias cell
===========

cml_bias_x1 drives VBN for the cells of its row. A replica half-gate carries
the current of one x1 tail. Its tail, pair device (gate at VDD) and rppd load
equal those of cml_buf_x1. A five-transistor OTA with an NMOS input pair and a
PMOS mirror compares the replica's load node with 0.72·VDD from an rppd divider
and drives VBN, so the replica, and every x1 gate on VBN, swings 0.28·VDD. The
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
     - rppd 0.5 µm by 5.63 µm, 5.6 µm / 0.13 µm in eight fingers, 1.4 µm / 0.5 µm in two
     - replica load, pair device held on, tail
   * - RTOP, RBOT_A, RBOT_B
     - rppd 0.5 µm by 6.05 µm, 6.05 µm and 9.65 µm
     - divider, 0.280 of VDD across RTOP at tt and ss, heads included
   * - RNB, MNB, MNT
     - rppd 0.5 µm by 20.91 µm, 2.8 µm / 1.0 µm, 0.7 µm / 4.0 µm
     - OTA tail current, about 3 µA at ss and 4.5 µA at tt
   * - M1, M2
     - 4.2 µm / 2.0 µm in six fingers
     - OTA input pair, replica node on M1
   * - M3, M4
     - 4.0 µm / 1.0 µm and 5.0 µm / 1.0 µm
     - PMOS mirror, M4 drives VBN
   * - MC
     - 2.8 µm / 5.0 µm in four fingers
     - hold capacitor on VBN

At ss VBN sits only about 165 mV below VDD, where M4 is at the edge of saturation and
the loop gain falls to about 9 (``sh benches/review/run_bias_review.sh``,
which also runs the later ff corner). With equal mirror
devices the loop then settles about 10 mV short, and an x1 tail carries only
85.5 µA against the 85 µA limit. M4 is therefore 5/4 the width of M3, which
lifts the OTA's balanced output towards VBN at ss. The replica then swings
within 2 mV of 0.28·VDD at ss and 10 mV above it at tt. The offset costs the
later ff corner its margin, and the cell's mismatch the ss corner's (design
review, rows D1 and D2).

5.1 Limits
----------

The bias bench (benches/bias.sp) runs the bias cell with x1 buffers on VBN at
every corner. Its rows are listed below. The level rows are those of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - Replica swing
     - 250 mV to 400 mV
     - the swing limits of section 1
   * - Replica swing less 0.28·VDD
     - −15 mV to 15 mV
     - keeps the set point within 5 % of its target, so that the tail window
       is spent on the rppd corners and not on the loop
   * - Current of an x1 tail on VBN
     - 85 µA to 145 µA
     - 0.28·VDD over an x1 load across the rppd corners
   * - Settling from VBN = 0 and from VBN = VDD, within 1 %, forty x1
       buffers on VBN
     - 300 ns at most
     - a row must be biased well inside the first microsecond after power-up
   * - Overshoot of VBN after a 5 % supply step, with one and with forty x1
       buffers on VBN
     - 25 % at most
     - in this loop 25 % after a supply step marks a phase margin of about
       55° (design review, row D4)

The tail current and the buffer swing must also hold under mismatch. The
levels bench (benches/levels.sp) varies the bias cell and the cells together
over 200 samples with fixed seeds at tt and ss, and the mean less and plus
three sigma must lie within the windows above. At ss the rows of the tail and
of cml_buf_x1 fail, at 81.8 µA and 235.0 mV (design review, row D1). The rows
of cml_and2_x1 (its least swing and its VDD − V_OH) pass.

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
netlists (wire resistance included) of the cells with the NWell band of
section 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Replica swing
     - 346.1 mV
     - 303.8 mV
   * - Replica swing less 0.28·VDD
     - 10.1 mV
     - 1.4 mV
   * - Current of an x1 tail on VBN
     - 113.1 µA
     - 88.1 µA
   * - VBN
     - 823.5 mV
     - 912.8 mV
   * - Replica node less divider node
     - −9.6 mV
     - −1.4 mV
   * - Settling from VBN = 0, forty buffers
     - 43.7 ns
     - 126.9 ns
   * - Settling from VBN = VDD, forty buffers
     - 60.4 ns
     - 92.0 ns
   * - VBN step after a 5 % supply step
     - 11.6 mV
     - 10.2 mV
   * - Overshoot, one buffer
     - 1.4 %
     - 0.0 %
   * - Overshoot, forty buffers
     - 0.0 %
     - 0.0 %
   * - cml_buf_x1 swing, V_OH − V_OL
     - 301.0 mV
     - 257.4 mV
   * - cml_buf_x1, VDD − V_OH
     - 19.8 mV
     - 18.9 mV
   * - cml_buf_x1, VDD − V_OL
     - 320.8 mV
     - 276.4 mV

The rows of cml_and2_x1 on the levels bench are listed below, from the same
runs. Each is taken over the four input vectors.

.. list-table::
   :header-rows: 1

   * - Row of cml_and2_x1
     - Limit
     - tt
     - ss
   * - Least swing (and2_x1_swing)
     - 250 mV to 400 mV
     - 331.2 mV
     - 281.5 mV
   * - Greatest swing (and2_x1_swing_greatest)
     - 400 mV at most
     - 342.3 mV
     - 295.8 mV
   * - VDD − V_OH, greatest (and2_x1_voh)
     - 40 mV at most
     - 23.3 mV
     - 26.5 mV
   * - VDD − V_OL, least (and2_x1_vol)
     - 250 mV at least
     - 341.7 mV
     - 294.1 mV
   * - Least swing, mean less three sigma (and2_x1_swing_mismatch)
     - 250 mV to 400 mV
     - 299.8 mV
     - 258.9 mV
   * - VDD − V_OH, mean plus three sigma (and2_x1_voh_mismatch)
     - 40 mV at most
     - 31.0 mV
     - 33.3 mV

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
     - a straight ramp between VDD − 250 mV and VDD − 40 mV on the true pin,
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
     - charge drawn from the input source over one edge, divided by 210 mV
   * - Leakage
     - VDD times the static supply current, in each legal input state
   * - Transient
     - Gear integration, steps of at most 5 ps, one ngspice thread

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
which the output follows. The square wave is at the 1.28 GHz clock for a
buffer, which may carry the clock, and at 0.64 GHz for a gate, which carries
the half-rate data ahead of the last multiplexer (1.28 Gb/s). The Liberty
file names the rate in a comment at each output. The load is found by
bisection in ten steps between 2 fF and 200 fF, after both ends have been
run. A gate is not meant for the clock. Driven at 1.28 GHz, cml_and2_x1 opens
220.8 mV from A and 197.5 mV from B at ss into one x1 input and 5 fF
(ignis-cml sizing study, section 5), so a routed block must keep it off
clock-rate nets.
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
build/lib/ignis_cml_CORNER.json. With cml_and2_x1 the run makes 167 ngspice
runs a corner and took 405 s (tt) and 428 s (ss) on eight workers shared by
both corners. Steps of 5 ps move no table entry of cml_buf_x1 by more than
0.37 ps (1.2 %) from a run with steps of 2 ps, and take a third of its time.

.. list-table::
   :header-rows: 1

   * - Figure of cml_buf_x1
     - tt
     - ss
   * - Swing, V_OH − V_OL
     - 301.0 mV
     - 257.4 mV
   * - Tail current
     - 113.1 µA
     - 88.1 µA
   * - Delay, A to Z rising, at 60 ps and 12 fF
     - 46.2 ps
     - 51.2 ps
   * - Delay, A to Z falling, at 60 ps and 12 fF
     - 44.7 ps
     - 50.2 ps
   * - Capacitance of A
     - 11.61 fF
     - 10.54 fF
   * - Leakage (static power)
     - 135.7 µW
     - 95.1 µW
   * - Maximum toggle rate
     - 2.07 GHz
     - 1.01 GHz
   * - max_capacitance of Z and Z_N (1.28 GHz)
     - 31.8 fF
     - 10.7 fF

At ss the max_capacitance equals the input capacitance of one x1 input, so a
cml_buf_x1 driven at the weakest legal levels can drive one x1 input and no
wiring at the floor rate. Driven by a like buffer, whose levels are stronger,
the chain of section 4.3 opens 260.0 mV at ss with 5 fF on every net.

The figures of cml_and2_x1 are listed below. Its levels are taken over the
four input vectors.

.. list-table::
   :header-rows: 1

   * - Figure of cml_and2_x1
     - tt
     - ss
   * - Swing, least over the vectors
     - 331.2 mV
     - 281.5 mV
   * - VDD − V_OH, greatest
     - 23.3 mV
     - 26.5 mV
   * - VDD − V_OL, least
     - 341.7 mV
     - 294.1 mV
   * - Supply current, greatest
     - 114.7 µA
     - 91.7 µA
   * - Delay, A to Z rising and falling, at 60 ps and 12 fF
     - 75.8 ps, 66.8 ps
     - 85.6 ps, 75.9 ps
   * - Delay, B to Z rising and falling, at 60 ps and 12 fF
     - 70.8 ps, 62.6 ps
     - 78.0 ps, 67.4 ps
   * - Delay, B to Z_N falling and rising, at 60 ps and 12 fF
     - 135.1 ps, 121.8 ps
     - 161.4 ps, 141.6 ps
   * - Capacitance of A and A_N
     - 29.41 fF, 29.67 fF
     - 26.61 fF, 26.85 fF
   * - Capacitance of B and B_N
     - 29.37 fF, 16.87 fF
     - 27.87 fF, 15.20 fF
   * - Leakage (static power), mean of the vectors
     - 137.4 µW
     - 98.7 µW
   * - Maximum toggle rate of A and of B
     - 1.50 GHz, 1.31 GHz
     - 0.93 GHz, 0.76 GHz
   * - max_capacitance of Z and Z_N (0.64 GHz)
     - 61.9 fF
     - 23.3 fF

Z_N follows B more slowly than Z does. When B rises, the current that Z_N
needs must first pull down MID, which holds the sources of the upper pair and
the drains of the B device. The B_N side is half the B side (section 3), so
B_N loads its driver with 16.9 fF against 29.4 fF on B.

The levels of cml_and2_x1 in each input vector, below VDD, are listed below.

.. list-table::
   :header-rows: 1

   * - A, B
     - Z at tt
     - Z_N at tt
     - Z at ss
     - Z_N at ss
   * - 0, 0
     - 365.6 mV
     - 0.1 mV
     - 322.3 mV
     - 0.2 mV
   * - 1, 0
     - 355.3 mV
     - 10.5 mV
     - 310.1 mV
     - 12.7 mV
   * - 0, 1
     - 357.5 mV
     - 7.3 mV
     - 311.1 mV
     - 9.0 mV
   * - 1, 1
     - 23.3 mV
     - 341.7 mV
     - 26.5 mV
     - 294.1 mV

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
``signoff sim signoff/cml.toml second``. The wiring capacitance that
klayout-pex finds on Z is 1.39 fF against 2.04 fF from Magic, and its delays
are shorter by that much.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Swing, Magic and klayout-pex
     - 300.7 mV, 300.7 mV
     - 257.2 mV, 257.3 mV
   * - Delay A to Z rising, Magic and klayout-pex
     - 46.2 ps, 44.9 ps
     - 51.2 ps, 49.8 ps
   * - Largest delay difference
     - −2.9 %
     - −2.7 %
   * - Level misses
     - 0
     - 0
