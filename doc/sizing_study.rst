=========================
ignis-cml sizing study
=========================

The study sizes the unit tail current, the pairs and the tail device of
cml_buf_x1, and the topology of the stacked cells (and2, mux2 and a
divide-by-two of two latches), against the level limits and the link-rate
rows of the ignis-cml specification (sections 1 and 4.3). The first cut's
decks are pre-layout and are run at tt and ss by the two commands below,
which print every figure of sections 1 to 4.

.. list-table::
   :header-rows: 1

   * - Command
     - Cells
     - Runs
     - Time on three ngspice processes
   * - ``sh benches/study/run_buffer_study.sh``
     - buffer chain
     - 1088
     - 10 to 11 min
   * - ``sh benches/study/run_stack_study.sh``
     - and2, mux2, divider
     - 450
     - 16 min

The and2 was sized again on extracted layouts once the tall strip was taken
for it. That study is section 5.

Sections 1 to 5 hold the first cut, at a set point of 0.28·VDD with the
weakest low level at VDD − 250 mV. Sections 6 to 9 hold the second cut, at
0.40·VDD with the weakest low level at VDD − 350 mV (ignis-cml architecture,
section 2.8): the set point, the and2, the latch, mux and xor2 before layout,
and the cells before and after the change.

1 Conditions
============

Every input is driven from an ideal source at VDD − 250 mV and VDD − 40 mV
with 30 ps edges. The bias is an ideal replica loop set to 0.28·VDD and scaled
with the unit. A unit of k takes k times the tail and a load of k times the
rppd width, so the swing stays at 0.28·VDD. Devices carry the junction areas
and perimeters of the extracted cml_buf_x1 for each 0.70 µm finger, and each
output carries the wiring capacitance that the extraction gives on Z (2.0 fF),
scaled with the cell's width. Every net between cells carries a further 5 fF.
Transients use Gear integration with steps of at most 5 ps.

Openings are judged by the project's characteriser code
(ignis_cml/characterise/cells.py), as the smallest level change between the
centres of neighbouring bits over all but the first two periods. A rate
passes when the opening is at least 250 mV and the output toggles once a bit.
Rates are those of a list from 0.5 GHz to 4.0 GHz in steps of 0.25 GHz, with
1.28 GHz and 2.56 GHz added. The buffer study's highest passing rate is taken
over the whole list, and the divider's highest clock over the steps of
0.25 GHz alone, with the openings at 1.28 GHz and 2.56 GHz given apart.

The present buffer run through the buffer deck swings 256.5 mV at ss against
257.2 mV after extraction, and draws 88.6 µA against 88.0 µA. Its input
capacitance is 1.7 fF below the extracted figure, because the deck puts no
wiring on A, so the deck's openings are a little optimistic.

2 Buffer and unit
=================

Candidates are named kK_pP, where K is the unit and P the pair fingers of
0.70 µm for each unit on each side, with the present tail of 1.4 µm by 0.5 µm
for each unit. The table below gives the main figures at ss, with the stage-5
opening at tt beside them. The swing is that of stage 1 at the weakest drive.
A width marked ~ is an estimate, because the compactor refused the variant.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Supply (µA, ss)
     - Swing (mV, ss)
     - C of A (fF, ss)
     - Delay (ps, ss)
     - Opening at 1.28 GHz (mV, tt / ss)
     - Opening at 2.56 GHz (mV, tt / ss)
     - Chain rate (GHz, tt / ss)
     - Slices
   * - k1_p8 (present)
     - 88.6
     - 256.5
     - 8.87
     - 55.5
     - 316.9 / 267.3
     - 245.6 / 170.7
     - 2.25 / 1.5
     - 22
   * - k1_p12
     - 88.8
     - 268.2
     - 12.95
     - 69.9
     - 299.7 / 252.8
     - 204.3 / 131.2
     - 1.75 / 1.28
     - ~32
   * - k1_p16
     - 89.0
     - 274.2
     - 16.97
     - 84.2
     - 278.9 / 233.1
     - 157.7 / 91.9
     - 1.5 / 1.0
     - ~42
   * - k1_p24
     - 89.2
     - 280.0
     - 24.90
     - 112.0
     - 237.9 / 191.3
     - 99.1 / 49.3
     - 1.0 / 0.75
     - ~62
   * - k1.5_p8
     - 131.9
     - 256.8
     - 13.08
     - 52.2
     - 320.4 / 271.7
     - 256.1 / 185.1
     - 2.56 / 1.5
     - ~42
   * - k2_p8
     - 175.2
     - 257.0
     - 17.29
     - 48.2
     - 324.1 / 276.7
     - 268.2 / 202.3
     - 2.75 / 1.75
     - ~44
   * - k3_p8
     - 261.8
     - 257.1
     - 25.71
     - 45.8
     - 326.1 / 279.7
     - 275.5 / 212.8
     - 3.0 / 1.75
     - ~66

Every candidate meets the level limits at both corners. Inside the chain each
stage is driven by a like stage, whose levels are stronger than the weakest
legal ones, so stage 5 swings about 292 mV at DC at ss against 256.5 mV at
stage 1. The opening at speed is then set by the time constant and not by the
swing. Wider pairs raise the swing of stage 1 but add input capacitance, and
the opening at ss and 1.28 GHz falls from 267 mV to 191 mV as the pair grows
from 5.6 µm to 16.8 µm a unit. A larger unit helps only through the fixed
wiring, as design review L1 found. No candidate opens 250 mV at 2.56 GHz at
ss, and only k1.5_p8 and larger units do at tt.

At ss the tail of 1.4 µm a unit runs in triode (its drain at 385 mV against a
saturation voltage of 504 mV), and a tail of 2.8 µm is saturated. The wider
tail gains 2.7 mV of swing and 1.4 mV of opening at 0.9 µA more. The replica
has the same tail, so the loop holds the current either way.

3 Stacked cells
===============

Two topologies were run. T1 is the three-level stack of the architecture,
with a lower pair on B, S or the clock and upper pairs on A, on D0 and D1, or
on the latch's data. T2 drives the lower pair through NMOS source followers of
2.8 µm a unit, each with its own current source on VBN, so that the lower and
upper pairs can stay at 5.6 µm. Pair widths are given as lower/upper in
fingers of 0.70 µm (24/46 is 16.8 µm and 32.2 µm), the hold pair of the latch
in fingers (h), and a load longer than the x1 load as its factor (x1.10 is
6.19 µm), which raises the cell's swing over the replica's 0.28·VDD. Widths are
estimates of one slice a finger and two a load head.

The first four candidates of each cell were the study's own, with upper pairs
of 32.2 µm a unit, the width that closes the and2's levels at ss. The review
of the study (ignis-cml design review, G1 and G2) showed narrower upper pairs
and longer loads, and the last candidates of each cell were run after it. The
table below gives the main figures at ss, with the speed figure at tt beside
it.

.. list-table::
   :header-rows: 1

   * - Cell and case
     - Supply (µA, ss)
     - Swing (mV, ss)
     - Levels closed at ss
     - Input C (fF, ss)
     - Speed figure (tt / ss)
     - Slices
   * - and2 T1 k=1 24/46
     - 94.1
     - 251.0
     - yes
     - A 45.6, B 24.9
     - delay A 186 / 210 ps
     - ~146
   * - and2 T1 k=1 24/24
     - 94.1
     - 230.1
     - no
     - A 24.0, B 26.2
     - delay A 114 / 130 ps
     - ~102
   * - and2 T2 k=1
     - 33.8
     - 46.3
     - no
     - A 5.8, B 1.7
     - delay A 55 / 71 ps
     - ~48
   * - mux2 T1 k=1 24/46
     - 91.8
     - 271.0
     - yes
     - D 46.3, S 22.8
     - opening at 2.56 Gb/s 13.6 / 126.7 mV
     - ~238
   * - mux2 T1 k=2 48/92
     - 181.4
     - 271.1
     - yes
     - D 92.2, S 45.3
     - opening at 2.56 Gb/s 14.4 / 137.2 mV
     - ~476
   * - mux2 T1 k=1 24/24
     - 90.8
     - 256.7
     - yes
     - D 24.6, S 23.4
     - opening at 2.56 Gb/s 205.8 / 3.1 mV
     - ~150
   * - mux2 T1 k=1 24/16 x1.08
     - 89.7
     - 258.2
     - yes
     - D 17.0, S 23.9
     - opening at 2.56 Gb/s 228.3 / 183.3 mV
     - ~118
   * - mux2 T2 k=1
     - 29.9
     - 47.4
     - no
     - D 5.8, S 1.7
     - opening at 2.56 Gb/s 82.2 / 34.0 mV
     - ~64
   * - divider T1 k=1 24/46 h=24
     - 91.8
     - 273.4
     - yes
     - D 47.1, G 21.8
     - opening at 1.28 GHz 198.1 / 148.8 mV, highest clock 0.75 / 0.5 GHz
     - ~194
   * - divider T1 k=2 48/92 h=48
     - 181.4
     - 273.7
     - yes
     - D 93.8, G 43.1
     - opening at 1.28 GHz 208.7 / 159.8 mV, highest clock 0.75 / 0.5 GHz
     - ~388
   * - divider T1 k=1 24/24 h=24
     - 91.4
     - 275.0
     - yes
     - D 25.2, G 23.3
     - opening at 1.28 GHz 233.8 / 187.1 mV, highest clock 1.0 / 0.75 GHz
     - ~150
   * - divider T1 k=1 24/16 x1.08 h=16
     - 90.3
     - 282.3
     - yes
     - D 17.5, G 24.0
     - opening at 1.28 GHz 277.9 / 229.7 mV, highest clock 1.5 / 1.0 GHz
     - ~118
   * - divider T1 k=1 24/8 x1.1 h=12
     - 89.2
     - 270.2
     - yes
     - D 9.1, G 26.2
     - opening at 1.28 GHz 314.9 / 260.9 mV, highest clock 2.0 / 1.25 GHz
     - ~94
   * - divider T1 k=1 24/8 x1.1 h=16
     - 90.3
     - 285.3
     - yes
     - D 9.1, G 26.8
     - opening at 1.28 GHz 309.8 / 256.8 mV, highest clock 1.75 / 1.25 GHz
     - ~102
   * - divider T2 k=1 h=8
     - 30.3
     - 3.2
     - no
     - D 5.8, G 1.7
     - divides at no clock of the list
     - ~64

The upper pairs that the and2 needs at ss load each input with 46 fF, four
times the input of cml_buf_x1, and doubling the unit gains about 2 % of delay,
because the widths and the wiring grow with it. A latch needs far less. The
clock pair's off side feeds the hold pair, whose current reinforces the stored
state, so the data pair can stay at 5.6 µm, and a load of 1.10 times the x1
load lifts the swing to 270 mV at ss. That latch divides at 1.28 GHz at both
corners. The mux keeps the wide select pair in its path, and none of its
candidates opens 250 mV at 2.56 Gb/s at ss (183.3 mV at best). In T2 the
followers shift the lower input down by about 0.6 V at ss through the body
effect, the tail node falls to 20 mV to 80 mV, and the swing collapses.

The opening of the 24/24 mux at ss (3.1 mV) and of the 24/46 mux at tt
(13.6 mV) with every bit right comes from double crossings at isolated bits,
each pair of which bounds a short bit whose centre sits at the crossing level
(ignis-cml design review, G4). The figure is conservative, and merging crossings
closer than a quarter bit gives 157.7 mV for the 24/46 mux at tt.

4 Choice
========

The buffer keeps one unit of 112 µA at tt, pairs of 5.6 µm and the tail of
1.4 µm by 0.5 µm. It is the candidate with the least supply current that meets
the chain floor at both corners, and it is the present cell, so cml_buf_x1 is
not resized. The tail-current window stays at 85 µA to 145 µA. After
extraction the chain opens 320.3 mV at tt and 259.7 mV at ss at 1.28 GHz
(ignis-cml specification, section 4.3). Driven at the weakest legal levels, a
single stage opens only 235.7 mV at ss, which the row chain_first_stage holds
open (ignis-cml design review, G3).

The stacked cells keep the three-level stack (T1) at one unit, with the pairs
of each cell sized on their own. The latch takes a clock pair of 16.8 µm, a
data pair of 5.6 µm, a hold pair of 8.4 µm and loads of 6.19 µm (1.10 times
the x1 load). Its divider opens 260.9 mV at ss and 314.9 mV at tt at a
1.28 GHz clock before layout, at an estimated 94 slices and 89.2 µA at ss. The
and2 keeps upper pairs of 32.2 µm, the only width of the study that closes its
levels at ss. No mux candidate meets its floor. The best, 16.8 µm and 11.2 µm
pairs with loads 1.08 times the x1 load, opens 183.3 mV at ss, so the mux rows
stay open. The stretch figures of the latch are 203.4 mV at tt and 2.6 mV at
ss at a 2.56 GHz clock.

Every chosen stacked cell is wider than 40 slices in one strip of 0.70 µm
fingers. The tall strip of the template, whose fingers reach 2.60 µm, is the
first remedy, and a double-height template is not taken, because a
single-height latch meets the divider floor. Topologies that the study did not
run include a larger set point for the mux within the 400 mV limit, lower-level
inputs taken from drivers at other levels, and tails steered separately, which
need PMOS mirrors and an NWell in the cell.

5 The and2 in tall fingers
==========================

cml_and2_x1 is drawn in the template's tall strip. One diffusion runs
Z, B_N, Z, A_N, MID, B, MID, A and Z_N in fingers of 2.15 µm, and each load is
folded into two rppd halves beside the strip, with the tail under the Z load.
Fingers of 2.15 µm switch with less overdrive than the 0.70 µm fingers of
section 3, so narrower pairs close the levels. The pairs were therefore sized
again, on layouts that the compactor draws and signoff extracts. The upper
finger count must be odd and the lower counts even for the diffusion to run
from Z to Z_N without a break. The B_N side of the lower pair may be narrower
than the B side. A load of 1.05 or 1.10 is that factor times the resistance of
one x1 load, with the four heads of the halves counted (halves of 2.83 µm and
2.98 µm against 2.68 µm).

The command ``PYTHONPATH=. .venv/main/bin/python benches/study/and2_tall.py``
builds and extracts every case and runs it through the extracted cml_bias_x1
at tt and ss, with the inputs at VDD − 250 mV and VDD − 40 mV. It gives the
levels over the four input vectors, the opening of Z into one cml_buf_x1 input
and 5 fF with A or B a square wave with 30 ps edges, and the delay and input
capacitance of A and B into the same input of a second and2. It made 322
ngspice runs in 5.4 min on eight workers. The main figures are listed below,
at ss except the delay at tt beside it.

.. list-table::
   :header-rows: 1

   * - Upper / lower (B, B_N) fingers, load
     - Slices
     - Swing (mV)
     - VDD − V_OH (mV)
     - Opening of A, B at 1.28 GHz (mV)
     - Opening of A, B at 0.64 GHz (mV)
     - Delay of A, tt / ss (ps)
     - Input C of A, B (fF)
   * - 15 / 8, 8, x1.00
     - 71
     - 276.3
     - 26.6
     - 168.0, 148.6
     - 237.6, 228.4
     - 189.2 / 215.2
     - 55.7, 29.1
   * - 11 / 8, 8, x1.00
     - 62
     - 271.1
     - 29.9
     - 179.2, 169.2
     - 243.9, 239.1
     - 141.4 / 161.4
     - 40.7, 29.7
   * - 9 / 8, 8, x1.00
     - 58
     - 266.7
     - 32.8
     - 184.4, 179.3
     - 245.2, 242.4
     - 117.8 / 134.9
     - 33.2, 30.1
   * - 7 / 6, 6, x1.00
     - 50
     - 257.2
     - 37.4
     - 195.2, 190.6
     - 245.0, 242.2
     - 93.3 / 107.1
     - 25.5, 22.7
   * - 5 / 4, 4, x1.00
     - 41
     - 241.6
     - 45.0
     - 201.0, 196.9
     - 236.3, 234.6
     - 69.9 / 80.2
     - 17.9, 15.2
   * - 9 / 8, 8, x1.05
     - 59
     - 279.4
     - 34.9
     - 188.1, 184.4
     - 254.0, 252.5
     - 122.8 / 140.6
     - 33.8, 30.1
   * - 9 / 8, 8, x1.10
     - 59
     - 292.0
     - 37.1
     - 191.5, 189.3
     - 262.3, 262.2
     - 127.7 / 146.2
     - 34.3, 30.0
   * - 9 / 8, 4, x1.00
     - 54
     - 273.0
     - 21.4
     - 209.5, 181.8
     - 263.0, 248.6
     - 108.6 / 122.3
     - 33.8, 27.2
   * - 7 / 8, 4, x1.00
     - 50
     - 268.6
     - 24.7
     - 215.1, 192.0
     - 261.8, 250.6
     - 85.7 / 96.9
     - 26.1, 27.8
   * - 7 / 6, 4, x1.00
     - 48
     - 264.1
     - 29.2
     - 209.9, 193.6
     - 255.4, 247.3
     - 87.9 / 99.9
     - 25.9, 21.4
   * - 7 / 8, 4, x1.05
     - 50
     - 281.3
     - 26.4
     - 220.8, 197.5
     - 272.6, 261.2
     - 89.3 / 101.0
     - 26.6, 27.8

The 15 / 8, 8 case is the study's 32.2 µm upper pair of section 3 in tall
fingers. It closes the levels with margin, but its 56 fF input makes it the
slowest. The 5/4 case does not close the levels at ss, because VDD − V_OH
rises above 40 mV there. With both lower sides alike the off level of Z is
set by the B_N device, which leaks into Z while the B device runs in triode
with little voltage across it (ignis-cml design review, H4). B_N conducts
only while Z sits low, so four fingers carry the tail there, and the leakage
and VDD − V_OH fall by about 11 mV.

No case opens 250 mV at 1.28 GHz at ss, the best being 220.8 mV. At the
weakest legal drive a stacked and2 at one unit is therefore no gate for the
1.28 GHz clock. In a serialiser at half rate the logic ahead of the last
multiplexer carries 1.28 Gb/s, whose fastest pattern is a 0.64 GHz square
wave.

The and2 takes 7 upper fingers (15.05 µm), 8 fingers on B (17.2 µm), 4 on B_N
(8.6 µm) and loads of 1.05 times the x1 load. It opens 272.6 mV (A) and
261.2 mV (B) at 0.64 GHz at ss, keeps 13.6 mV under the V_OH limit there, and
is 50 slices wide. Its delay from A into a like input is 0.47 of the 15 / 8, 8
case's at tt. With loads of 1.00 it opens only 250.6 mV from B at 0.64 GHz at
ss. Its max_capacitance is taken at 0.64 GHz (ignis-cml specification,
section 6.1).

6 Set point of the second cut
=============================

The second cut moves the replica set point of cml_bias_x1 from 0.28·VDD to
0.40·VDD, so that every x1 gate swings 0.40·VDD. This section compares set
points of 0.37, 0.40 and 0.43·VDD on extracted layouts of cml_buf_x1 and
cml_bias_x1 at tt, ss and ff. The command below prints every figure of the
section and writes it to build/study/set_point/results.md.

.. list-table::
   :header-rows: 1

   * - Command
     - Cells
     - Runs
     - Time on three ngspice processes
   * - ``sh benches/study/run_set_point.sh``
     - 18 buffer and bias pairs, extracted
     - 288
     - 61 min (10770 s of ngspice)

6.1 Conditions
--------------

Each variant is made from the committed stick sources of cml_buf_x1 and
cml_bias_x1 by text substitution. It is compacted, refused if ignis_cml.check
reports a problem, and extracted with parasitic resistance and capacitance by
``signoff extract`` through a generated configuration that includes
signoff/cml.limits.toml. Every variant matches its generated schematic in the
extraction's LVS. Every buffer runs through its own extracted bias variant,
whose replica carries the buffer's tail, pair width and load.

The tail current stays one unit of about 112 µA at tt, so the load scales with
the set point. The x1 load and the replica load take the length at which an
rppd of 0.5 µm, with R(l) = 140.6 Ω + 507.6 Ω/µm · l at tt, carries that unit
at s·VDD. RTOP and RBOT_A stay at 10.00 µm, and RBOT_B is set so that
RTOP/(RTOP + RBOT_A + RBOT_B) = s with the heads included. RNB_A shares its
columns with RBOT_B and takes its length, and RNB_B and RNB_C share the rest
of the 20.90 µm reference resistor. The sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Set point (VDD)
     - Low input (mV below VDD)
     - Load and replica load (µm)
     - RTOP = RBOT_A (µm)
     - RBOT_B = RNB_A (µm)
     - RNB_B = RNB_C (µm)
     - Divider ratio at tt
   * - 0.37
     - 323.8
     - 7.42
     - 10.00
     - 6.94
     - 6.98
     - 0.3701
   * - 0.40
     - 350.0
     - 8.04
     - 10.00
     - 4.86
     - 8.02
     - 0.4000
   * - 0.43
     - 376.2
     - 8.66
     - 10.00
     - 3.06
     - 8.92
     - 0.4302

Inputs are driven from ideal sources at the weakest legal levels, VDD − 40 mV
high and VDD − 350 mV·s/0.40 low. The corners are tt (mos_tt, res_typ,
cap_typ, 1.20 V, 25 °C), ss (mos_ss, res_wcs, cap_wcs, 1.08 V, 125 °C) and ff
(mos_ff, res_bcs, cap_bcs, 1.32 V, −40 °C).

The pair of each set point is the fewest 0.70 µm fingers a side, from three to
six, whose worst single-ended swing at ss is at least 85 % of the replica
swing. That pair is marked as chosen in the table. The longer tails of
2.8/1.0 µm (four fingers) and 5.6/1.0 µm (eight fingers) are drawn with the
chosen pair, in the buffer and in the replica together. Every other case has
the committed tail of 2.8/0.5 µm in four fingers. Note that the rule takes
three fingers at 0.40·VDD (88.2 % at ss), not the four of the committed cell,
and four at 0.37·VDD, where three fingers steer 84.9 %.

The figures are taken as follows.

Levels and supply
   An operating point of two buffers, one in each state, each on its own
   supply. The swing is the lowest V_OH less the highest V_OL over Z and Z_N,
   and the supply current is the larger of the two. The replica swing is VDD
   less the replica's load node.

Chain rate
   Five buffers in a chain with a sixth as the load and 5 fF on every net, as
   in benches/chain.sp, the first input a square wave at the weakest levels
   with 30 ps edges. The rates are 0.75 GHz to 4.0 GHz in steps of 0.25 GHz,
   with 1.28 GHz and 2.56 GHz added, for ten periods each. Stages 1 and 5 are
   judged by the chain post script (ignis_cml/characterise/chain.py), as the
   smallest level change between the centres of neighbouring bits over all
   but the first two periods, with one crossing a bit. The chain rate is the
   highest rate of the list that opens at least 250 mV. A rate of 4.0 GHz is
   the top of the list, so the chain may run faster.

Input capacitance of A
   The larger charge drawn from the A source over one rising or one falling
   half period of the 0.75 GHz chain run, divided by the input swing. Stage 1
   drives stage 2 and 5 fF.

Headroom
   Vds − Vdsat of every extracted finger of the tail and of the pair's on
   device (A high), from the PSP operating-point quantities vds and vdss, the
   latter being the model's drain-source saturation voltage. The least finger
   is given, and a negative figure means triode.

Mismatch
   200 samples of the chosen pair with each tail, at ss and ff. The kit draws
   mismatch per instance in ngspice. Its mismatch sections (mos_ss_mismatch and
   mos_ff_mismatch of cornerMOSlv.lib, res_wcs_mismatch and res_bcs_mismatch of
   cornerRES.lib, both of which read resistors_mod_mismatch.lib) give every
   sg13_lv_nmos and sg13_lv_pmos an agauss() draw of its threshold shift
   (delvto) and mobility factor (factuo), scaled with 1/sqrt(W·L), and of its
   width and length. Every rppd takes a gauss() draw of its sheet resistance,
   width and length. The draws follow the seed of ``.option seed``. Every
   MOSFET and rppd of both cells is varied, each extracted finger and each
   resistor on its own draw. Capacitances keep their corner values, as the
   cells hold no kit capacitor. A sample is one bias cell with two buffers on
   its VBN, one in each state, and twenty independent samples share a deck. Ten
   decks with fixed seeds make the 200 samples of a case and corner. VDD − V_OH
   is the worse of Z (A high) and Z_N (A low) in each sample, given as mean +
   3σ. The tail spread is that of the buffer's tail current over the replica's,
   each the sum of the drain currents of its tail fingers, given as mean offset
   and 3σ.

Note that the kit draws the sheet resistance, width and length of each rppd
at 1 + N(0, 1) standard deviations rather than N(0, 1), so the resistors sit
above their nominal value on average (0.4 % over 200 resistors at tt). The
shift is common to every resistor and leaves the divider ratio unchanged.

6.2 Figures
-----------

The table below gives the figures of every case and corner. Mismatch figures
are given for the chosen pair at ss and ff only.

.. list-table::
   :header-rows: 1

   * - Set point (VDD)
     - Pair fingers
     - Tail (µm)
     - Slices, buffer / bias
     - Corner
     - Supply (µA)
     - Replica swing (mV)
     - Swing (mV)
     - Steered (%)
     - VDD − V_OH (mV)
     - VDD − V_OL (mV)
     - Chain rate, stage 5 / stage 1 (GHz)
     - Stage 5 at 1.28 / 2.56 GHz (mV)
     - Tail Vds − Vdsat (mV)
     - On-pair Vds − Vdsat (mV)
     - Input C of A (fF)
     - VDD − V_OH, mean + 3σ (mV)
     - Tail against replica, mean / 3σ (%)
   * - 0.37
     - 3
     - 2.8/0.5
     - 24 / 125
     - tt
     - 112.7
     - 448.0
     - 390.3
     - 87.1
     - 25.8
     - 416.0
     - 3.25 / 4.00
     - 427 / 335
     - 57
     - 146
     - 5.84
     - –
     - –
   * - 0.37
     - 3
     - 2.8/0.5
     - 24 / 125
     - ss
     - 88.2
     - 397.2
     - 337.2
     - 84.9
     - 24.3
     - 361.5
     - 2.25 / 2.75
     - 351 / 216
     - −108
     - 179
     - 5.39
     - –
     - –
   * - 0.37
     - 3
     - 2.8/0.5
     - 24 / 125
     - ff
     - 140.0
     - 498.3
     - 429.4
     - 86.2
     - 31.7
     - 461.1
     - 4.00 / 4.00
     - 485 / 408
     - 195
     - 96
     - 6.25
     - –
     - –
   * - 0.37
     - 4 (chosen)
     - 2.8/0.5
     - 25 / 125
     - tt
     - 112.6
     - 448.1
     - 406.8
     - 90.8
     - 17.5
     - 424.2
     - 3.25 / 4.00
     - 425 / 328
     - 90
     - 127
     - 7.34
     - –
     - –
   * - 0.37
     - 4 (chosen)
     - 2.8/0.5
     - 25 / 125
     - ss
     - 88.6
     - 397.7
     - 352.9
     - 88.7
     - 17.2
     - 370.1
     - 2.25 / 2.75
     - 357 / 225
     - −71
     - 157
     - 6.76
     - 26.4
     - −1.92 / 5.29
   * - 0.37
     - 4 (chosen)
     - 2.8/0.5
     - 25 / 125
     - ff
     - 139.8
     - 498.4
     - 448.7
     - 90.0
     - 21.9
     - 470.5
     - 4.00 / 4.00
     - 482 / 395
     - 228
     - 78
     - 7.88
     - 35.3
     - −0.32 / 8.14
   * - 0.37
     - 4 (chosen)
     - 2.8/1.0
     - 26 / 127
     - tt
     - 111.4
     - 443.7
     - 402.9
     - 90.8
     - 16.9
     - 419.8
     - 3.25 / 4.00
     - 421 / 328
     - −4
     - 131
     - 7.30
     - –
     - –
   * - 0.37
     - 4 (chosen)
     - 2.8/1.0
     - 26 / 127
     - ss
     - 85.2
     - 388.9
     - 341.9
     - 87.9
     - 15.4
     - 357.3
     - 2.00 / 2.56
     - 347 / 211
     - −210
     - 168
     - 6.67
     - 23.2
     - −3.58 / 3.85
   * - 0.37
     - 4 (chosen)
     - 2.8/1.0
     - 26 / 127
     - ff
     - 139.0
     - 494.8
     - 446.6
     - 90.3
     - 21.5
     - 468.1
     - 4.00 / 4.00
     - 479 / 397
     - 150
     - 80
     - 7.86
     - 34.1
     - −0.48 / 4.82
   * - 0.37
     - 4 (chosen)
     - 5.6/1.0
     - 38 / 139
     - tt
     - 113.4
     - 450.2
     - 409.0
     - 90.8
     - 17.8
     - 426.8
     - 3.25 / 4.00
     - 430 / 340
     - 97
     - 125
     - 7.34
     - –
     - –
   * - 0.37
     - 4 (chosen)
     - 5.6/1.0
     - 38 / 139
     - ss
     - 89.2
     - 400.1
     - 355.0
     - 88.7
     - 17.5
     - 372.5
     - 2.25 / 2.75
     - 366 / 234
     - −69
     - 155
     - 6.76
     - 27.2
     - −1.99 / 3.09
   * - 0.37
     - 4 (chosen)
     - 5.6/1.0
     - 38 / 139
     - ff
     - 140.8
     - 501.2
     - 451.1
     - 90.0
     - 22.3
     - 473.3
     - 4.00 / 4.00
     - 487 / 409
     - 241
     - 75
     - 7.89
     - 34.9
     - −0.28 / 4.68
   * - 0.37
     - 5
     - 2.8/0.5
     - 26 / 125
     - tt
     - 112.7
     - 448.2
     - 416.8
     - 93.0
     - 12.5
     - 429.3
     - 3.00 / 3.50
     - 413 / 299
     - 112
     - 114
     - 9.10
     - –
     - –
   * - 0.37
     - 5
     - 2.8/0.5
     - 26 / 125
     - ss
     - 88.8
     - 397.9
     - 362.5
     - 91.1
     - 13.0
     - 375.5
     - 2.00 / 2.50
     - 348 / 202
     - −46
     - 142
     - 8.38
     - –
     - –
   * - 0.37
     - 5
     - 2.8/0.5
     - 26 / 125
     - ff
     - 139.8
     - 498.4
     - 461.3
     - 92.6
     - 15.5
     - 476.7
     - 3.75 / 4.00
     - 471 / 365
     - 251
     - 65
     - 9.80
     - –
     - –
   * - 0.37
     - 6
     - 2.8/0.5
     - 27 / 125
     - tt
     - 112.7
     - 448.2
     - 423.2
     - 94.4
     - 9.4
     - 432.5
     - 2.75 / 3.25
     - 407 / 287
     - 130
     - 105
     - 10.55
     - –
     - –
   * - 0.37
     - 6
     - 2.8/0.5
     - 27 / 125
     - ss
     - 89.0
     - 398.1
     - 368.8
     - 92.6
     - 10.3
     - 379.0
     - 2.00 / 2.25
     - 344 / 196
     - −27
     - 131
     - 9.71
     - –
     - –
   * - 0.37
     - 6
     - 2.8/0.5
     - 27 / 125
     - ff
     - 139.7
     - 498.4
     - 469.9
     - 94.3
     - 11.2
     - 480.9
     - 3.50 / 4.00
     - 466 / 351
     - 269
     - 56
     - 11.39
     - –
     - –
   * - 0.40
     - 3 (chosen)
     - 2.8/0.5
     - 25 / 126
     - tt
     - 112.5
     - 483.7
     - 438.1
     - 90.6
     - 19.3
     - 457.4
     - 3.50 / 4.00
     - 458 / 355
     - 52
     - 107
     - 5.89
     - –
     - –
   * - 0.40
     - 3 (chosen)
     - 2.8/0.5
     - 25 / 126
     - ss
     - 88.0
     - 429.7
     - 379.0
     - 88.2
     - 18.5
     - 397.5
     - 2.25 / 3.25
     - 383 / 237
     - −114
     - 145
     - 5.43
     - 29.0
     - −2.43 / 5.15
   * - 0.40
     - 3 (chosen)
     - 2.8/0.5
     - 25 / 126
     - ff
     - 139.7
     - 537.0
     - 481.9
     - 89.7
     - 24.7
     - 506.5
     - 4.00 / 4.00
     - 519 / 428
     - 189
     - 52
     - 6.30
     - 40.0
     - −0.66 / 7.40
   * - 0.40
     - 3 (chosen)
     - 2.8/1.0
     - 25 / 130
     - tt
     - 111.0
     - 479.3
     - 433.3
     - 90.4
     - 18.5
     - 451.8
     - 3.50 / 4.00
     - 454 / 354
     - −44
     - 112
     - 5.85
     - –
     - –
   * - 0.40
     - 3 (chosen)
     - 2.8/1.0
     - 25 / 130
     - ss
     - 84.6
     - 419.4
     - 367.1
     - 87.5
     - 16.4
     - 383.5
     - 2.25 / 3.25
     - 372 / 223
     - −268
     - 157
     - 5.35
     - 25.5
     - −3.93 / 4.80
   * - 0.40
     - 3 (chosen)
     - 2.8/1.0
     - 25 / 130
     - ff
     - 138.9
     - 533.6
     - 479.8
     - 89.9
     - 24.2
     - 504.0
     - 4.00 / 4.00
     - 516 / 430
     - 110
     - 55
     - 6.29
     - 37.5
     - −0.47 / 4.29
   * - 0.40
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 141
     - tt
     - 113.2
     - 485.7
     - 440.4
     - 90.7
     - 19.7
     - 460.0
     - 3.50 / 4.00
     - 464 / 370
     - 59
     - 105
     - 5.89
     - –
     - –
   * - 0.40
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 141
     - ss
     - 88.4
     - 432.1
     - 380.6
     - 88.1
     - 18.7
     - 399.3
     - 2.50 / 3.25
     - 393 / 246
     - −112
     - 144
     - 5.42
     - 29.3
     - −2.78 / 3.51
   * - 0.40
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 141
     - ff
     - 140.3
     - 539.0
     - 483.6
     - 89.7
     - 25.0
     - 508.5
     - 4.00 / 4.00
     - 524 / 441
     - 202
     - 51
     - 6.31
     - 39.5
     - −0.49 / 4.28
   * - 0.40
     - 4
     - 2.8/0.5
     - 26 / 127
     - tt
     - 112.5
     - 483.8
     - 452.9
     - 93.6
     - 12.0
     - 464.9
     - 3.25 / 4.00
     - 454 / 344
     - 85
     - 88
     - 7.37
     - –
     - –
   * - 0.40
     - 4
     - 2.8/0.5
     - 26 / 127
     - ss
     - 88.5
     - 430.2
     - 393.6
     - 91.5
     - 12.3
     - 405.8
     - 2.25 / 3.25
     - 384 / 241
     - −76
     - 124
     - 6.79
     - –
     - –
   * - 0.40
     - 4
     - 2.8/0.5
     - 26 / 127
     - ff
     - 139.6
     - 537.1
     - 500.0
     - 93.1
     - 15.4
     - 515.3
     - 4.00 / 4.00
     - 515 / 413
     - 222
     - 35
     - 7.93
     - –
     - –
   * - 0.40
     - 5
     - 2.8/0.5
     - 27 / 128
     - tt
     - 112.6
     - 483.8
     - 460.9
     - 95.3
     - 8.1
     - 468.9
     - 3.00 / 3.75
     - 438 / 311
     - 108
     - 77
     - 9.12
     - –
     - –
   * - 0.40
     - 5
     - 2.8/0.5
     - 27 / 128
     - ss
     - 88.8
     - 430.4
     - 401.9
     - 93.4
     - 8.9
     - 410.8
     - 2.25 / 2.75
     - 371 / 214
     - −51
     - 109
     - 8.40
     - –
     - –
   * - 0.40
     - 5
     - 2.8/0.5
     - 27 / 128
     - ff
     - 139.5
     - 537.1
     - 510.7
     - 95.1
     - 10.0
     - 520.6
     - 3.75 / 4.00
     - 500 / 379
     - 246
     - 23
     - 9.84
     - –
     - –
   * - 0.40
     - 6
     - 2.8/0.5
     - 29 / 129
     - tt
     - 112.6
     - 483.9
     - 465.5
     - 96.2
     - 5.8
     - 471.2
     - 3.00 / 3.50
     - 431 / 296
     - 126
     - 68
     - 10.55
     - –
     - –
   * - 0.40
     - 6
     - 2.8/0.5
     - 29 / 129
     - ss
     - 89.0
     - 430.5
     - 407.0
     - 94.5
     - 6.9
     - 413.8
     - 2.00 / 2.56
     - 365 / 206
     - −32
     - 98
     - 9.72
     - –
     - –
   * - 0.40
     - 6
     - 2.8/0.5
     - 29 / 129
     - ff
     - 139.5
     - 537.1
     - 517.1
     - 96.3
     - 6.7
     - 523.8
     - 3.50 / 4.00
     - 494 / 362
     - 264
     - 15
     - 11.41
     - –
     - –
   * - 0.43
     - 3 (chosen)
     - 2.8/0.5
     - 27 / 129
     - tt
     - 112.4
     - 519.5
     - 484.5
     - 93.3
     - 13.7
     - 498.1
     - 3.50 / 4.00
     - 487 / 372
     - 46
     - 68
     - 5.92
     - –
     - –
   * - 0.43
     - 3 (chosen)
     - 2.8/0.5
     - 27 / 129
     - ss
     - 87.9
     - 462.4
     - 419.5
     - 90.7
     - 13.4
     - 432.9
     - 2.56 / 3.75
     - 411 / 254
     - −120
     - 112
     - 5.45
     - 22.1
     - −3.16 / 4.92
   * - 0.43
     - 3 (chosen)
     - 2.8/0.5
     - 27 / 129
     - ff
     - 139.5
     - 575.9
     - 533.0
     - 92.6
     - 18.3
     - 551.3
     - 4.00 / 4.00
     - 552 / 447
     - 182
     - 9
     - 6.35
     - 31.5
     - −0.35 / 7.31
   * - 0.43
     - 3 (chosen)
     - 2.8/1.0
     - 27 / 133
     - tt
     - 110.9
     - 515.2
     - 479.0
     - 93.0
     - 13.0
     - 492.0
     - 3.50 / 4.00
     - 483 / 372
     - −49
     - 73
     - 5.88
     - –
     - –
   * - 0.43
     - 3 (chosen)
     - 2.8/1.0
     - 27 / 133
     - ss
     - 84.6
     - 452.0
     - 406.0
     - 89.8
     - 11.8
     - 417.8
     - 2.25 / 3.50
     - 401 / 239
     - −276
     - 125
     - 5.37
     - 18.7
     - −4.60 / 4.66
   * - 0.43
     - 3 (chosen)
     - 2.8/1.0
     - 27 / 133
     - ff
     - 138.8
     - 572.6
     - 530.9
     - 92.7
     - 18.0
     - 548.9
     - 4.00 / 4.00
     - 549 / 449
     - 104
     - 12
     - 6.33
     - 29.7
     - −0.50 / 4.34
   * - 0.43
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 144
     - tt
     - 113.1
     - 521.4
     - 486.9
     - 93.4
     - 14.0
     - 500.9
     - 3.75 / 4.00
     - 494 / 388
     - 54
     - 66
     - 5.92
     - –
     - –
   * - 0.43
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 144
     - ss
     - 88.2
     - 464.7
     - 421.0
     - 90.6
     - 13.6
     - 434.6
     - 2.56 / 3.75
     - 422 / 264
     - −117
     - 111
     - 5.45
     - 21.6
     - −2.96 / 3.73
   * - 0.43
     - 3 (chosen)
     - 5.6/1.0
     - 36 / 144
     - ff
     - 140.1
     - 577.7
     - 534.7
     - 92.6
     - 18.6
     - 553.2
     - 4.00 / 4.00
     - 557 / 461
     - 196
     - 8
     - 6.35
     - 30.5
     - −0.55 / 4.09
   * - 0.43
     - 4
     - 2.8/0.5
     - 28 / 130
     - tt
     - 112.5
     - 519.6
     - 496.6
     - 95.6
     - 7.8
     - 504.3
     - 3.50 / 4.00
     - 481 / 357
     - 80
     - 51
     - 7.39
     - –
     - –
   * - 0.43
     - 4
     - 2.8/0.5
     - 28 / 130
     - ss
     - 88.4
     - 462.9
     - 432.4
     - 93.4
     - 8.5
     - 440.8
     - 2.56 / 3.50
     - 409 / 254
     - −81
     - 91
     - 6.80
     - –
     - –
   * - 0.43
     - 4
     - 2.8/0.5
     - 28 / 130
     - ff
     - 139.4
     - 575.9
     - 548.9
     - 95.3
     - 10.2
     - 559.1
     - 4.00 / 4.00
     - 546 / 428
     - 216
     - −7
     - 7.96
     - –
     - –
   * - 0.43
     - 5
     - 2.8/0.5
     - 29 / 131
     - tt
     - 112.6
     - 519.6
     - 502.4
     - 96.7
     - 5.0
     - 507.4
     - 3.00 / 4.00
     - 462 / 321
     - 104
     - 40
     - 9.12
     - –
     - –
   * - 0.43
     - 5
     - 2.8/0.5
     - 29 / 131
     - ss
     - 88.8
     - 463.1
     - 439.3
     - 94.9
     - 6.0
     - 445.3
     - 2.25 / 3.00
     - 391 / 223
     - −55
     - 76
     - 8.40
     - –
     - –
   * - 0.43
     - 5
     - 2.8/0.5
     - 29 / 131
     - ff
     - 139.4
     - 575.9
     - 557.0
     - 96.7
     - 6.2
     - 563.1
     - 3.75 / 4.00
     - 528 / 390
     - 240
     - −18
     - 9.85
     - –
     - –
   * - 0.43
     - 6
     - 2.8/0.5
     - 30 / 132
     - tt
     - 112.6
     - 519.7
     - 505.5
     - 97.3
     - 3.5
     - 509.0
     - 3.00 / 3.75
     - 453 / 304
     - 122
     - 32
     - 10.54
     - –
     - –
   * - 0.43
     - 6
     - 2.8/0.5
     - 30 / 132
     - ss
     - 89.1
     - 463.2
     - 443.4
     - 95.7
     - 4.6
     - 447.9
     - 2.25 / 2.75
     - 384 / 212
     - −36
     - 66
     - 9.71
     - –
     - –
   * - 0.43
     - 6
     - 2.8/0.5
     - 30 / 132
     - ff
     - 139.4
     - 575.9
     - 561.3
     - 97.5
     - 4.0
     - 565.3
     - 3.75 / 4.00
     - 519 / 371
     - 258
     - −25
     - 11.40
     - –
     - –

The replica holds 0.373, 0.403 and 0.433 of VDD at tt for the three set
points, 3 mV to 4 mV above the divider ratio. It sits about 0.004 of VDD
higher at ff and 0.005 of VDD lower at ss.

6.3 Choice of set point
-----------------------

For speed and for V_OH the figures favour 0.43·VDD. It is the only set point
whose chain reaches 2.56 GHz at ss (254 mV at stage 5, against 237 mV at
0.40·VDD and 225 mV at 0.37·VDD, whose chains stop at 2.25 GHz). It also keeps
the most margin under mismatch at ff, where VDD − V_OH reaches 31.5 mV at mean
+ 3σ, against 35.3 mV at 0.37·VDD and 40.0 mV at 0.40·VDD, the latter at the
40 mV limit. The deeper low input of 376 mV below VDD holds the off device
further off.

Its cost is the pair headroom at ff. The on device of the three-finger pair
keeps only 9 mV from triode there, against 52 mV at 0.40·VDD and 78 mV at
0.37·VDD, and a fourth finger puts it 7 mV into triode. The chain at ff still
reaches the top of the list, so the triode costs no rate at that corner.

The tail headroom at ss and the tail spread do not separate the set points.
The tail is in triode at ss at every set point, by 71 mV at 0.37·VDD (four
fingers) and by 114 mV and 120 mV at 0.40 and 0.43·VDD (three fingers). The
tail node follows the high input less the pair's gate voltage, so a wider
pair relieves it more than the set point does. The 3σ spread of a 2.8/0.5 µm
tail against its replica is 4.9 % to 5.3 % at ss and 7.3 % to 8.1 % at ff,
well over the 3 % allowance at every set point. The 5.6/1.0 µm tail brings it
to 3.1 % to 3.7 % at ss and 4.1 % to 4.7 % at ff, still over the allowance,
for 9 to 13 more buffer slices and 14 to 15 more bias slices. It keeps the
headroom of the committed tail, whereas the 2.8/1.0 µm tail goes 210 mV to
276 mV into triode at ss. At ss the committed tail also runs 1.9 % to 3.2 %
below its replica on average, against 0.3 % to 0.7 % at ff. The buffer's on
gate sits 40 mV below the replica's gate on VDD, and a tail in triode passes
the difference on to its current.

The committed four-finger pair at 0.40·VDD was not sampled for mismatch here.
Its nominal VDD − V_OH at ff is 15.4 mV against 24.7 mV for three fingers, and
its pair headroom at ff is 35 mV. The ff review bench
(``sh benches/review/run_ff_review.sh``) gives it 26.0 mV of VDD − V_OH at
the mean plus three sigma at ff, where the three-finger pair reaches the
40 mV limit (ignis-cml design review, V3).

The library keeps 0.40·VDD with four-finger pairs. It meets the chain floor at
ss with 133 mV to spare and reaches 2.25 GHz, the rate that the second cut was
expected to reach, and its pair keeps 35 mV over saturation at ff, where
0.43·VDD keeps 9 mV with three fingers and none with four. The ignis-cml
architecture, section 2.8, asks for the set point to be chosen with the ff
headroom in view, and the later stacked cells, whose upper pairs already run
into triode at ff at 0.40·VDD (section 8), would lose more at 0.43·VDD. The
stretch rate of 2.56 GHz at ss, which 0.43·VDD reaches by 4 mV, gates
nothing.

7 The and2 at the second cut
============================

At 0.40·VDD the and2 keeps the tall strip and the folded loads of section 5
and is sized again, with a tail of 2.8 µm by 0.5 µm in four fingers and halves
of 3.88 µm (one x1 load) or 4.09 µm (1.05 of it). The command
``PYTHONPATH=. .venv/main/bin/python benches/study/and2_tall.py --cut second
--work build/study/and2_second --workers 4`` builds and extracts every case,
runs it through the extracted cml_bias_x1 and cml_buf_x1 of the second cut at
tt and ss with the inputs at VDD − 350 mV and VDD − 40 mV, and judges the
levels against the limits of the ignis-cml specification, section 1. It made
140 ngspice runs in 5.7 min on four workers. Every case closes its levels at
both corners. The figures are listed below at ss, with the delay of the slower
edge at tt and ss. The delay from B is that of Z_N, which must first pull MID
down.

.. list-table::
   :header-rows: 1

   * - Upper / lower (B, B_N) fingers, load
     - Slices
     - Supply (µA)
     - Swing (mV)
     - VDD − V_OH (mV)
     - VDD − V_OL (mV)
     - Opening of A, B at 1.28 GHz (mV)
     - Opening of A, B at 0.64 GHz (mV)
     - Delay of A and B into a like input, tt / ss (ps)
     - Input C of A, B (fF)
   * - 3 / 6, 6, x1.00
     - 46
     - 96.8
     - 413.0
     - 22.0
     - 417.6
     - 308.6, 315.5
     - 391.7, 390.5
     - 55.9 and 141.8 / 63.7 and 164.4
     - 11.6, 23.7
   * - 3 / 4, 4, x1.00
     - 42
     - 95.8
     - 409.4
     - 21.4
     - 414.0
     - 327.0, 325.6
     - 396.4, 392.2
     - 53.4 and 105.2 / 60.9 and 122.7
     - 11.6, 15.5
   * - 5 / 6, 6, x1.00
     - 50
     - 96.8
     - 429.7
     - 12.8
     - 432.5
     - 298.1, 300.2
     - 395.5, 392.5
     - 87.0 and 156.6 / 97.7 and 181.4
     - 19.2, 22.5
   * - 5 / 4, 4, x1.00
     - 46
     - 95.8
     - 424.7
     - 13.4
     - 427.5
     - 315.3, 306.6
     - 401.1, 393.4
     - 84.8 and 122.1 / 95.3 and 142.3
     - 19.1, 14.8
   * - 3 / 8, 8, x1.00
     - 50
     - 97.4
     - 413.8
     - 23.4
     - 418.5
     - 288.7, 301.6
     - 382.7, 385.1
     - 58.4 and 179.0 / 66.7 and 206.9
     - 11.6, 31.9
   * - 5 / 8, 8, x1.00
     - 55
     - 97.4
     - 431.8
     - 13.0
     - 434.6
     - 279.8, 290.6
     - 385.9, 388.2
     - 89.3 and 191.4 / 100.2 and 220.9
     - 19.3, 30.3
   * - 3 / 6, 4, x1.00
     - 44
     - 95.8
     - 418.2
     - 16.6
     - 422.7
     - 333.3, 318.4
     - 404.2, 396.2
     - 52.3 and 122.7 / 59.4 and 141.7
     - 11.7, 22.7
   * - 3 / 6, 6, x1.05
     - 47
     - 96.7
     - 432.5
     - 23.9
     - 437.7
     - 315.3, 325.7
     - 406.6, 407.4
     - 58.3 and 145.5 / 66.5 and 168.7
     - 11.8, 23.6
   * - 5 / 6, 6, x1.05
     - 51
     - 96.7
     - 450.4
     - 14.0
     - 453.6
     - 304.0, 308.5
     - 409.6, 408.5
     - 90.9 and 160.7 / 102.1 and 186.0
     - 19.6, 22.5
   * - 3 / 4, 4, x1.05
     - 43
     - 95.6
     - 428.9
     - 23.2
     - 434.0
     - 335.6, 336.2
     - 412.7, 409.5
     - 55.8 and 108.0 / 63.5 and 125.9
     - 11.8, 15.5

The and2 takes 3 upper fingers (6.45 µm), 4 fingers on B and on B_N (8.6 µm)
and loads of one x1 load, at 42 slices. It is the narrowest case and the
fastest from B, and it opens 327.0 mV from A and 325.6 mV from B at 1.28 GHz
at ss, so it may carry the clock (ignis-cml specification, section 6.1). B_N
takes the width of B, because at 0.40·VDD the off level keeps 18.6 mV under
the V_OH limit at ss without the narrower B_N of the first cut. The 3 / 6, 4
case, with the narrower B_N, keeps VDD − V_OH 4.8 mV lower but is 17.5 ps
slower from B at tt. Wider upper pairs raise the swing and lower
VDD − V_OH, and cost speed through their input capacitance.

8 Latch, mux and xor2 at the second cut
=======================================

The second cut raises the replica's set point from 0.28·VDD to 0.40·VDD. The
replica half-gate holds its load node at 0.60·VDD, so an x1 gate swings
480 mV at tt, 432 mV at ss and 528 mV at ff. Every cell of this section steers
one x1 unit through a tail of four fingers (2.8 µm by 0.5 µm, gate on VBN)
into two x1 loads (rppd of 0.5 µm by 8.04 µm). Pair widths are given in
fingers of 0.70 µm, as lower and upper levels (16/6/6 is a clock pair of
11.2 µm and data and hold pairs of 4.2 µm).

8.1 Conditions
--------------

The bias is an ideal amplifier that drives VBN until the load node of an x1
replica half-gate sits at 0.60·VDD. The half-gate has the cells' tail, one
pair device of 2.8 µm with its gate at VDD and one x1 load, and the loop is
started from VBN = 0.6 V. Devices carry the junction areas and perimeters of
section 1 for each 0.70 µm finger, taken from the first extraction of
cml_buf_x1. Each output carries 2 fF of wiring, and every net between cells
carries a further 5 fF. An output under test drives one input of an x1 buffer
and 5 fF. The buffer is the new unit's buffer before layout (pairs and tail of
four fingers, loads of 8.04 µm), built like the cells under test. Inputs come
from ideal sources at VDD − 40 mV and VDD − 350 mV with 30 ps edges, and
transients use Gear integration with steps of at most 5 ps.

The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Replica swing
   * - tt
     - mos_tt, res_typ, cap_typ
     - 1.20 V
     - 25 °C
     - 480 mV
   * - ss
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 125 °C
     - 432 mV
   * - ff
     - mos_ff, res_bcs, cap_bcs
     - 1.32 V
     - −40 °C
     - 528 mV

Static levels are taken at the weakest legal drive over every input vector.
The levels are closed when VDD − V_OH is at most 40 mV, VDD − V_OL is at least
350 mV and the swing lies between 350 mV and 643 mV. The widest swing and the
headroom are taken over the weakest drive and the full drive (inputs at VDD
and 0.60·VDD). A holding latch has a balanced operating point, so the latch
states are read from a transient at 4.5 ns, after the latch has taken a state
while open, closed and seen D turn against it. The mux and xor2 levels are
operating points.

Headroom is Vds − Vdsat of the on device of each group (tail, lower pair,
upper pairs), with Vdsat the model's own saturation voltage. It is the least
figure over the vectors in which that branch carries at least half the tail
current, and a negative figure means the device runs in triode. Input
capacitance is the charge drawn from the source over one edge (the larger of
the rising and falling edge, each over 2 ns) divided by the input swing of
310 mV, with the cell's output into one x1 input and 5 fF.

Openings are judged by the characteriser's code
(ignis_cml/characterise/cells.py) over 16 periods after the first two, and for
the mux over one PRBS7 pattern after two select periods. A rate passes when the
opening is at least 250 mV and the output crosses once a bit, give or take one,
and the mux must also read every PRBS7 bit right at the bit centre after its
delay. The divider is clocked at 1.0 GHz to 3.5 GHz in steps of 0.25 GHz, with
1.28 GHz and 2.56 GHz added. The mux runs PRBS7 at 2.0, 2.56, 3.0, 3.5, 4.0,
4.5 and 5.12 Gb/s, with the select a clock at half the bit rate and each data
input a PRBS7 half. A highest rate at the top of its list means that the cell
passes every rate of the list. Widths are estimates of one slice a finger and
two a load head, and at least the 20 slices of an x1 load body.

The command ``sh benches/study/run_second_stack.sh`` prints every figure of
this section. It made 474 ngspice runs in 1131 s on three ngspice processes.

8.2 Latch
---------

The latch puts the clock pair on the lower level, and the data pair and the
cross-coupled hold pair on the upper level. Two latches form a divide-by-two
with Q_N fed back to D, and Q drives one x1 input and 5 fF. The table below
gives the levels of one latch, open and holding, and the divider's figures.

.. list-table::
   :header-rows: 1

   * - Clock / data / hold
     - Corner
     - Slices
     - Supply (µA)
     - VDD − V_OH (mV)
     - VDD − V_OL (mV)
     - Swing, least / widest (mV)
     - Room of tail, clock, data, hold (mV)
     - C of D, G (fF)
     - Opening at 1.28 / 2.56 GHz (mV)
     - Highest clock (GHz)
   * - 16/6/8
     - tt
     - 68
     - 115.4
     - 5.3
     - 471.9
     - 466.8 / 484
     - 97, −213, 25, 13
     - 7.8, 19.0
     - 436.3 / 339.9
     - 3.50
   * - 16/6/8
     - ss
     - 68
     - 94.1
     - 8.7
     - 419.5
     - 413.2 / 438
     - −68, −215, 47, 32
     - 7.0, 17.4
     - 384.1 / 279.3
     - 2.75
   * - 16/6/8
     - ff
     - 68
     - 141.3
     - 5.5
     - 520.3
     - 514.8 / 532
     - 238, −225, −24, −35
     - 8.7, 20.6
     - 486.4 / 392.2
     - 3.50
   * - 12/6/8
     - tt
     - 60
     - 115.0
     - 5.9
     - 470.3
     - 465.3 / 482
     - 88, −209, 26, 14
     - 7.8, 14.3
     - 434.9 / 339.2
     - 3.50
   * - 12/6/8
     - ss
     - 60
     - 93.4
     - 9.0
     - 415.6
     - 409.5 / 435
     - −77, −210, 49, 34
     - 7.0, 13.1
     - 380.4 / 275.9
     - 2.75
   * - 12/6/8
     - ff
     - 60
     - 140.9
     - 6.3
     - 519.1
     - 513.7 / 530
     - 229, −222, −23, −34
     - 8.7, 15.6
     - 485.2 / 392.0
     - 3.50
   * - 20/6/8
     - tt
     - 76
     - 115.6
     - 5.2
     - 472.9
     - 467.7 / 485
     - 103, −215, 24, 12
     - 7.8, 23.6
     - 437.2 / 340.2
     - 3.50
   * - 20/6/8
     - ss
     - 76
     - 94.5
     - 8.8
     - 421.8
     - 415.4 / 440
     - −63, −218, 45, 30
     - 7.0, 21.6
     - 386.2 / 281.2
     - 2.75
   * - 20/6/8
     - ff
     - 76
     - 141.6
     - 5.6
     - 521.1
     - 515.6 / 533
     - 244, −227, −25, −36
     - 8.7, 25.6
     - 487.3 / 392.1
     - 3.50
   * - 16/4/8
     - tt
     - 64
     - 115.4
     - 9.3
     - 462.8
     - 453.5 / 484
     - 70, −241, 45, 13
     - 5.4, 20.5
     - 455.4 / 367.7
     - 3.50
   * - 16/4/8
     - ss
     - 64
     - 94.1
     - 9.5
     - 404.3
     - 394.8 / 438
     - −93, −240, 76, 32
     - 4.8, 18.6
     - 399.8 / 300.5
     - 3.00
   * - 16/4/8
     - ff
     - 64
     - 141.3
     - 11.1
     - 510.8
     - 499.7 / 532
     - 210, −256, −7, −35
     - 6.0, 22.4
     - 506.8 / 423.0
     - 3.50
   * - 16/8/8
     - tt
     - 72
     - 115.4
     - 5.5
     - 476.6
     - 471.9 / 484
     - 114, −195, 12, 13
     - 10.1, 18.0
     - 424.7 / 320.7
     - 3.25
   * - 16/8/8
     - ss
     - 72
     - 94.1
     - 8.9
     - 427.7
     - 419.9 / 441
     - −52, −200, 29, 32
     - 9.1, 16.5
     - 373.6 / 262.8
     - 2.56
   * - 16/8/8
     - ff
     - 72
     - 141.3
     - 5.5
     - 525.3
     - 520.0 / 532
     - 256, −205, −35, −35
     - 11.3, 19.4
     - 474.3 / 371.4
     - 3.50
   * - 16/6/6
     - tt
     - 64
     - 114.6
     - 9.5
     - 470.3
     - 460.9 / 481
     - 97, −213, 25, 26
     - 7.8, 18.5
     - 432.3 / 344.5
     - 3.50
   * - 16/6/6
     - ss
     - 64
     - 92.7
     - 14.0
     - 417.1
     - 403.1 / 434
     - −68, −216, 47, 51
     - 7.0, 16.9
     - 378.6 / 284.8
     - 2.75
   * - 16/6/6
     - ff
     - 64
     - 140.6
     - 10.9
     - 517.3
     - 506.4 / 529
     - 238, −225, −24, −24
     - 8.7, 20.1
     - 481.7 / 396.5
     - 3.50
   * - 16/6/12
     - tt
     - 76
     - 116.2
     - 5.1
     - 471.9
     - 466.8 / 487
     - 97, −213, 25, −4
     - 7.8, 19.5
     - 430.3 / 320.2
     - 3.00
   * - 16/6/12
     - ss
     - 76
     - 95.5
     - 6.3
     - 419.5
     - 413.2 / 446
     - −68, −215, 47, 9
     - 7.0, 17.8
     - 379.4 / 251.5
     - 2.56
   * - 16/6/12
     - ff
     - 76
     - 142.2
     - 5.5
     - 520.4
     - 514.8 / 535
     - 238, −225, −24, −49
     - 8.7, 21.0
     - 481.6 / 374.1
     - 3.50
   * - 12/4/6
     - tt
     - 52
     - 114.2
     - 9.5
     - 461.2
     - 451.9 / 479
     - 62, −238, 46, 27
     - 5.4, 15.1
     - 448.0 / 370.9
     - 3.50
   * - 12/4/6
     - ss
     - 52
     - 92.0
     - 13.3
     - 400.3
     - 390.9 / 427
     - −101, −236, 79, 54
     - 4.8, 13.7
     - 388.3 / 302.3
     - 3.00
   * - 12/4/6
     - ff
     - 52
     - 140.2
     - 11.4
     - 509.5
     - 498.3 / 528
     - 202, −253, −6, −23
     - 6.0, 16.5
     - 498.9 / 425.8
     - 3.50

Every case closes the levels at every corner, with VDD − V_OH at most 14.0 mV
and a swing of at least 390.9 mV at ss. Every divider opens at least 373.6 mV
at a 1.28 GHz clock and 251.5 mV at 2.56 GHz at ss. The narrow data pairs
(16/4/8 and 12/4/6) are the fastest and divide up to 3.0 GHz at ss, and data
pairs of 8 or a hold pair of 12 fingers are the slowest (2.56 GHz at ss).

The clock pair's on device runs in triode in every case at every corner
(−195 mV to −256 mV), because its gate sits at the upper pair's level and its
drain at the upper pair's common source. The tail is saturated at tt and ff
but runs in triode at ss in every case, from −52 mV (16/8/8) to −101 mV
(12/4/6). Wider pairs on either level raise the tail node, so the tail gains
room at ss as the upper devices lose it at ff. The data and hold devices are
in triode at ff in every case, from −6 mV (data of 4) to −49 mV (hold of 12),
and the hold pair of 12 fingers is in triode at tt as well (−4 mV).

8.3 mux2
--------

The mux puts the select pair on the lower level and the D1 and D0 pairs on
the upper level, and Z drives one x1 input and 5 fF. The table below gives
the levels over the eight input vectors, with VDD − V_OH given apart for D0
and D1 selected, and the PRBS7 figures.

.. list-table::
   :header-rows: 1

   * - Select / data
     - Corner
     - Slices
     - Supply (µA)
     - VDD − V_OH, D0 and D1 selected (mV)
     - VDD − V_OL (mV)
     - Swing, least / widest (mV)
     - Room of tail, select, data (mV)
     - C of D, S (fF)
     - Opening and errors at 2.56 Gb/s (mV)
     - Opening and errors at 5.12 Gb/s (mV)
     - Highest rate (Gb/s)
   * - 16/8
     - tt
     - 72
     - 115.3
     - 12.4, 12.4
     - 467.6
     - 455.2 / 484
     - 114, −195, 12
     - 10.0, 18.0
     - 400.9, 0
     - 283.6, 0
     - 5.12
   * - 16/8
     - ss
     - 72
     - 94.1
     - 16.7, 16.7
     - 415.9
     - 399.2 / 441
     - −52, −199, 29
     - 9.0, 16.6
     - 339.1, 0
     - 239.1 (fails), 0
     - 4.50
   * - 16/8
     - ff
     - 72
     - 141.2
     - 13.0, 13.0
     - 515.5
     - 502.5 / 532
     - 256, −205, −35
     - 11.2, 19.7
     - 456.8, 0
     - 334.4, 0
     - 5.12
   * - 12/8
     - tt
     - 64
     - 114.9
     - 12.8, 12.8
     - 465.5
     - 452.8 / 483
     - 104, −191, 14
     - 10.0, 13.7
     - 402.4, 0
     - 286.9, 0
     - 5.12
   * - 12/8
     - ss
     - 64
     - 93.4
     - 16.5, 16.5
     - 412.1
     - 395.6 / 438
     - −63, −193, 32
     - 8.9, 12.6
     - 339.5, 0
     - 236.7 (fails), 0
     - 4.50
   * - 12/8
     - ff
     - 64
     - 140.9
     - 13.8, 13.8
     - 513.3
     - 499.5 / 531
     - 246, −201, −34
     - 11.2, 15.0
     - 457.5, 0
     - 338.2, 0
     - 5.12
   * - 20/8
     - tt
     - 80
     - 115.5
     - 12.5, 12.5
     - 468.6
     - 456.1 / 485
     - 121, −198, 11
     - 10.0, 22.4
     - 397.8, 0
     - 283.3, 0
     - 5.12
   * - 20/8
     - ss
     - 80
     - 94.5
     - 17.2, 17.2
     - 417.8
     - 400.5 / 443
     - −46, −202, 27
     - 9.0, 20.5
     - 336.4, 0
     - 242.3 (fails), 0
     - 4.50
   * - 20/8
     - ff
     - 80
     - 141.5
     - 12.9, 12.9
     - 516.6
     - 503.8 / 533
     - 263, −207, −36
     - 11.2, 24.5
     - 454.3, 0
     - 329.2, 0
     - 5.12
   * - 16/6
     - tt
     - 64
     - 114.5
     - 19.8, 19.8
     - 457.4
     - 437.6 / 481
     - 96, −213, 25
     - 7.7, 18.4
     - 397.5, 0
     - 289.8, 0
     - 5.12
   * - 16/6
     - ss
     - 64
     - 92.8
     - 23.7, 23.7
     - 402.4
     - 378.7 / 434
     - −69, −215, 47
     - 6.8, 16.9
     - 333.1, 0
     - 238.9 (fails), 0
     - 4.50
   * - 16/6
     - ff
     - 64
     - 140.5
     - 22.6, 22.6
     - 503.5
     - 480.9 / 529
     - 238, −225, −24
     - 8.6, 20.2
     - 449.6, 0
     - 340.9, 0
     - 5.12
   * - 16/12
     - tt
     - 88
     - 116.1
     - 6.9, 6.9
     - 476.4
     - 469.5 / 488
     - 135, −172, −4
     - 14.6, 17.6
     - 389.8, 0
     - 265.7, 0
     - 5.12
   * - 16/12
     - ss
     - 88
     - 95.4
     - 10.8, 10.8
     - 428.6
     - 417.9 / 447
     - −33, −177, 7
     - 13.1, 16.2
     - 331.8, 0
     - 224.7 (fails), 0
     - 4.00
   * - 16/12
     - ff
     - 88
     - 142.1
     - 6.3, 6.3
     - 525.2
     - 519.0 / 535
     - 278, −180, −49
     - 16.3, 19.2
     - 447.7, 0
     - 310.0, 0
     - 5.12
   * - 12/6
     - tt
     - 56
     - 114.2
     - 19.6, 19.6
     - 455.9
     - 436.2 / 480
     - 87, −209, 26
     - 7.7, 14.0
     - 399.5, 0
     - 294.7, 0
     - 5.12
   * - 12/6
     - ss
     - 56
     - 92.1
     - 22.8, 22.8
     - 399.3
     - 376.5 / 431
     - −77, −210, 49
     - 6.8, 12.8
     - 334.3, 0
     - 239.4 (fails), 0
     - 4.50
   * - 12/6
     - ff
     - 56
     - 140.1
     - 22.8, 22.8
     - 501.9
     - 479.0 / 528
     - 228, −222, −23
     - 8.6, 15.3
     - 450.5, 0
     - 345.2, 0
     - 5.12

Every case closes the levels at every corner, and the two selected inputs
give the same V_OH. The narrow data pairs leave the least margin, with
VDD − V_OH up to 23.7 mV and a swing down to 376.5 mV at ss (16/6 and 12/6).
Every case opens at least 331.8 mV at 2.56 Gb/s at ss with no bit errors. No
case opens 250 mV at 5.12 Gb/s at ss (224.7 mV to 242.3 mV, with every bit
read right), and the highest passing rate at ss is 4.5 Gb/s (4.0 Gb/s for
16/12). At tt and ff every case passes 5.12 Gb/s.

The select device runs in triode in every case (−172 mV to −225 mV). The
tail runs in triode at ss in every case, from −33 mV (16/12) to −77 mV
(12/6), and the data devices run in triode at ff, from −23 mV (12/6) to
−49 mV (16/12). The 16/12 data devices are in triode at tt as well (−4 mV).

8.4 xor2
--------

The xor2 puts the lower pair on B and two upper pairs on A, crossed to the
outputs. Z drives one x1 input and 5 fF, with A toggled while B is high and B
toggled while A is high. The table below gives the levels over the four input
vectors and the openings.

.. list-table::
   :header-rows: 1

   * - Lower / upper
     - Corner
     - Slices
     - Supply (µA)
     - VDD − V_OH (mV)
     - VDD − V_OL (mV)
     - Swing, least / widest (mV)
     - Room of tail, lower, upper (mV)
     - C of A, B (fF)
     - Opening of A, B at 1.28 GHz (mV)
     - Opening of A, B at 0.64 GHz (mV)
   * - 16/8
     - tt
     - 72
     - 115.3
     - 12.4
     - 467.6
     - 455.2 / 484
     - 115, −195, 12
     - 11.7, 18.0
     - 414.0, 401.2
     - 451.5, 448.6
   * - 16/8
     - ss
     - 72
     - 94.1
     - 16.7
     - 415.9
     - 399.2 / 439
     - −51, −199, 30
     - 11.0, 16.6
     - 353.5, 339.6
     - 394.0, 390.4
   * - 16/8
     - ff
     - 72
     - 141.2
     - 13.0
     - 515.5
     - 502.5 / 532
     - 257, −205, −35
     - 12.6, 19.8
     - 467.2, 457.0
     - 500.0, 498.2
   * - 12/8
     - tt
     - 64
     - 114.9
     - 12.8
     - 465.5
     - 452.8 / 483
     - 104, −191, 14
     - 11.7, 13.7
     - 412.0, 402.6
     - 449.3, 447.3
   * - 12/8
     - ss
     - 64
     - 93.4
     - 16.5
     - 412.1
     - 395.6 / 435
     - −62, −193, 33
     - 11.0, 12.6
     - 350.4, 339.9
     - 390.7, 388.0
   * - 12/8
     - ff
     - 64
     - 140.9
     - 13.8
     - 513.3
     - 499.5 / 531
     - 247, −201, −34
     - 12.6, 15.0
     - 464.9, 457.7
     - 497.3, 496.1
   * - 20/8
     - tt
     - 80
     - 115.5
     - 12.5
     - 468.6
     - 456.1 / 485
     - 122, −198, 11
     - 11.7, 22.4
     - 414.6, 398.2
     - 452.1, 448.4
   * - 20/8
     - ss
     - 80
     - 94.5
     - 17.2
     - 417.8
     - 400.5 / 440
     - −45, −202, 28
     - 11.0, 20.5
     - 354.7, 337.0
     - 395.2, 390.6
   * - 20/8
     - ff
     - 80
     - 141.5
     - 12.9
     - 516.6
     - 503.8 / 533
     - 264, −207, −36
     - 12.6, 24.5
     - 468.0, 454.5
     - 501.0, 498.5
   * - 16/6
     - tt
     - 64
     - 114.5
     - 19.8
     - 457.4
     - 437.6 / 481
     - 98, −213, 25
     - 9.1, 18.4
     - 406.9, 397.7
     - 435.6, 434.3
   * - 16/6
     - ss
     - 64
     - 92.8
     - 23.7
     - 402.4
     - 378.7 / 431
     - −67, −215, 48
     - 8.5, 16.9
     - 343.9, 333.4
     - 375.6, 373.8
   * - 16/6
     - ff
     - 64
     - 140.5
     - 22.6
     - 503.5
     - 480.9 / 529
     - 239, −225, −24
     - 9.7, 20.2
     - 456.0, 449.7
     - 479.8, 479.3
   * - 16/12
     - tt
     - 88
     - 116.1
     - 6.9
     - 476.4
     - 469.5 / 488
     - 136, −172, −4
     - 17.0, 17.6
     - 407.1, 390.7
     - 461.5, 455.4
   * - 16/12
     - ss
     - 88
     - 95.4
     - 10.8
     - 428.6
     - 417.9 / 446
     - −32, −177, 8
     - 16.0, 16.2
     - 350.5, 333.0
     - 407.3, 400.3
   * - 16/12
     - ff
     - 88
     - 142.1
     - 6.3
     - 525.2
     - 519.0 / 535
     - 279, −180, −49
     - 18.2, 19.2
     - 463.0, 448.3
     - 512.8, 508.1
   * - 12/6
     - tt
     - 56
     - 114.2
     - 19.6
     - 455.9
     - 436.2 / 479
     - 88, −209, 26
     - 9.1, 14.0
     - 405.8, 399.6
     - 434.4, 433.6
   * - 12/6
     - ss
     - 56
     - 92.1
     - 22.8
     - 399.3
     - 376.5 / 428
     - −76, −210, 51
     - 8.5, 12.8
     - 342.0, 334.5
     - 373.6, 372.4
   * - 12/6
     - ff
     - 56
     - 140.1
     - 22.8
     - 501.9
     - 479.0 / 528
     - 230, −222, −23
     - 9.7, 15.3
     - 454.6, 450.6
     - 478.1, 477.8

The xor2 has the mux's devices in another wiring. Its levels at the weakest
drive are those of the mux case of the same widths, and its headroom and
widest swing lie within 3 mV of the mux's. Every case closes the levels at
every corner. Every case opens at least 333.0 mV at 1.28 GHz and 372.4 mV at
0.64 GHz at ss, from either input.

8.5 Starting widths
-------------------

Every case of the three cells closes the levels at every corner and meets the
speed rows at ss (a 1.28 GHz divider clock and 2.56 Gb/s through the mux), so
the widths are chosen on headroom, width and input capacitance. No pair width
saturates the tail at ss at the weakest drive. The widths move its room by
about 20 mV either way, and a wider upper pair that gains tail room at ss puts
the upper devices deeper into triode at ff and loads the driving cell more.

The table below gives the starting widths and their figures.

.. list-table::
   :header-rows: 1

   * - Cell, widths (fingers of 0.70 µm), slices
     - Corner
     - Supply (µA)
     - VDD − V_OH (mV)
     - Swing, least (mV)
     - Room of tail, lower, upper (mV)
     - Input C (fF)
     - Speed figure
   * - cml_dlat_x1, clock 16, data 6, hold 6, tail 4, 64
     - tt
     - 114.6
     - 9.5
     - 460.9
     - 97, −213, 25 (hold 26)
     - D 7.8, G 18.5
     - divider opens 432.3 mV at 1.28 GHz, 344.5 mV at 2.56 GHz
   * - 
     - ss
     - 92.7
     - 14.0
     - 403.1
     - −68, −216, 47 (hold 51)
     - D 7.0, G 16.9
     - divider opens 378.6 mV at 1.28 GHz, 284.8 mV at 2.56 GHz
   * - 
     - ff
     - 140.6
     - 10.9
     - 506.4
     - 238, −225, −24 (hold −24)
     - D 8.7, G 20.1
     - divider opens 481.7 mV at 1.28 GHz, 396.5 mV at 2.56 GHz
   * - cml_mux2_x1, select 16, data 8, tail 4, 72
     - tt
     - 115.3
     - 12.4
     - 455.2
     - 114, −195, 12
     - D 10.0, S 18.0
     - PRBS7 opens 400.9 mV at 2.56 Gb/s, 283.6 mV at 5.12 Gb/s
   * - 
     - ss
     - 94.1
     - 16.7
     - 399.2
     - −52, −199, 29
     - D 9.0, S 16.6
     - PRBS7 opens 339.1 mV at 2.56 Gb/s, 239.1 mV at 5.12 Gb/s (fails)
   * - 
     - ff
     - 141.2
     - 13.0
     - 502.5
     - 256, −205, −35
     - D 11.2, S 19.7
     - PRBS7 opens 456.8 mV at 2.56 Gb/s, 334.4 mV at 5.12 Gb/s
   * - cml_xor2_x1, lower 16, upper 8, tail 4, 72
     - tt
     - 115.3
     - 12.4
     - 455.2
     - 115, −195, 12
     - A 11.7, B 18.0
     - Z opens 414.0 mV (A), 401.2 mV (B) at 1.28 GHz
   * - 
     - ss
     - 94.1
     - 16.7
     - 399.2
     - −51, −199, 30
     - A 11.0, B 16.6
     - Z opens 353.5 mV (A), 339.6 mV (B) at 1.28 GHz
   * - 
     - ff
     - 141.2
     - 13.0
     - 502.5
     - 257, −205, −35
     - A 12.6, B 19.8
     - Z opens 467.2 mV (A), 457.0 mV (B) at 1.28 GHz

The latch takes a hold pair of 6 fingers in place of the starting 8. It keeps
the tail room of the starting case at ss (−68 mV), raises the hold device's
room by 19 mV at ss and 11 mV at ff, opens 5.5 mV more at 2.56 GHz at ss and
is 4 slices narrower. VDD − V_OH rises to 14.0 mV at ss, 26 mV inside the
limit. Data pairs of 4 fingers would bring the data device 17 mV nearer to
saturation at ff, but cost 25 mV to 33 mV of tail room at ss.

The mux keeps its starting widths. Narrower select or data pairs (12/8, 16/6,
12/6) give up 11 mV to 25 mV of tail room at ss, and the 6-finger data pairs
leave 16.3 mV to 17.2 mV of V_OH margin and 26.5 mV to 28.7 mV of swing margin
at ss, against 23.3 mV and 49.2 mV for 16/8. Wider pairs (20/8, 16/12) gain 6
mV to 19 mV of tail room at ss for 8 to 16 slices more, and the 16/12 data
devices fall to −49 mV at ff. The mux misses 5.12 Gb/s at ss, as every case of
the study does. The xor2 takes the same widths for the same reasons, and it
opens 394.0 mV (A) and 390.4 mV (B) at 0.64 GHz at ss.

In every chosen cell the tail runs in triode at ss (−51 mV to −68 mV), the
lower pair's on device runs in triode at every corner, and the upper devices
run in triode at ff (−24 mV to −35 mV). These figures are the least over the
weakest and the full drive. No pair width of the study saturates the tail at
ss, which would need a change to the tail device or to the lower pair's input
level.

9 Before and after the second cut
=================================

The table below sets the cells of the first cut (0.28·VDD, the committed
views before the change) beside those of the second cut (0.40·VDD), both
after extraction and through the extracted bias cell, and beside the kit's
cells where the datasheet carries them. The first cut's figures are those of
the ignis-cml specification and datasheet as they stood before the change.
The second cut's come from ``make characterise``, ``make datasheet`` and
``signoff sim signoff/cml.toml chain``, ``levels`` and ``bias`` on this
build, and the and2's openings at 1.28 GHz from section 7. The kit's delays
are those of sg13g2_buf_1 and sg13g2_and2_1 from the kit's Liberty at the
same corner, and the kit's chain figure is that of the ignis-cml
architecture, section 2.7. The mismatch rows give the worse corner, over 200
samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut, tt
     - First cut, ss
     - Second cut, tt
     - Second cut, ss
     - Kit, tt
     - Kit, ss
   * - Chain of cml_buf_x1, highest rate opening 250 mV at stage 5 (GHz)
     - 2.25
     - 1.28
     - 3.0
     - 2.25
     - 4.0 (90 % of VDD)
     - 2.5 (90 % of VDD)
   * - Chain, opening of stage 1 at 1.28 GHz (mV)
     - 280.7
     - 235.9
     - 417.7
     - 356.3
     - −
     - −
   * - cml_buf_x1, toggle rate of one stage from the weakest drive (GHz)
     - 2.07
     - 1.01
     - 4.15
     - 3.11
     - −
     - −
   * - cml_buf_x1, delay at a fan-out of one (ps)
     - 50.2
     - 56.6
     - 44.1
     - 52.3
     - 56.4
     - 88.6
   * - cml_buf_x1, delay at 12 fF and 60 ps (ps)
     - 46.2
     - 51.2
     - 51.8
     - 56.9
     - 99.7
     - 146.4
   * - cml_and2_x1, delay from A at a fan-out of one (ps)
     - 125.0
     - 136.1
     - 84.9
     - 93.6
     - 73.6
     - 118.7
   * - cml_and2_x1, delay from B at a fan-out of one (ps)
     - 181.5
     - 205.0
     - 143.9
     - 167.9
     - 78.1
     - 125.8
   * - cml_and2_x1, toggle rate of one stage from A and from B (GHz)
     - 1.50, 1.31
     - 0.93, 0.76
     - 2.76, 2.60
     - 2.09, 1.96
     - −
     - −
   * - cml_and2_x1, opening from A and from B at 1.28 GHz into one x1 input
       and 5 fF (mV)
     - −
     - 220.8, 197.5
     - 389.8, 393.5
     - 327.0, 325.6
     - −
     - −
   * - Input capacitance of A of cml_buf_x1 (fF)
     - 11.61
     - 10.54
     - 7.33
     - 6.77
     - 2.26
     - −
   * - Input capacitance of A and B of cml_and2_x1 (fF)
     - 29.41, 29.37
     - 26.61, 27.87
     - 12.66, 16.21
     - 11.59, 15.41
     - −
     - −
   * - Width of cml_buf_x1, cml_and2_x1, cml_bias_x1 (slices)
     - 22, 50, 118
     - −
     - 26, 42, 127
     - −
     - 4, 5 (buf_1, and2_1)
     - −
   * - Supply current of cml_buf_x1 and cml_and2_x1 (µA)
     - 113.1, 114.7
     - 88.1, 91.7
     - 112.6, 116.6
     - 88.5, 95.8
     - −
     - −
   * - Supply current of cml_bias_x1 (µA)
     - 276.9
     - 215.2
     - 263.7
     - 205.4
     - −
     - −
   * - x1 tail, mean less three sigma (µA; limit 85, then 87)
     - −
     - 81.8
     - −
     - 83.0
     - −
     - −
   * - cml_buf_x1 swing, mean less three sigma (mV; limit 250, then 350)
     - −
     - 235.0
     - −
     - 366.4
     - −
     - −
   * - cml_buf_x1 VDD − V_OH, mean plus three sigma (mV; limit 40)
     - no row
     - no row
     - 21.5
     - −
     - −
     - −
   * - cml_and2_x1 least swing, mean less three sigma (mV)
     - −
     - 258.9
     - −
     - 381.3
     - −
     - −
   * - cml_and2_x1 VDD − V_OH, mean plus three sigma (mV; limit 40)
     - −
     - 33.3
     - −
     - 28.6
     - −
     - −

The chain reaches 2.25 GHz at ss after extraction, the figure that the
set-point study led to expect, and the buffer now has a shorter delay than
sg13g2_buf_1 at a fan-out of one at both corners. The and2 is faster than
sg13g2_and2_1 from A at ss, and slower from B at both corners and from A at
tt, because B reaches Z_N only through MID. Both cells grew a little in
current, and the buffer in width, where its four-finger tail and longer loads
take room. The tail's spread under mismatch is almost unchanged, so the tail
rows stay open (ignis-cml design review, V1 and W1).
