=========================
ignis-cml sizing study
=========================

The study sizes the unit tail current, the pairs and the tail device of
cml_buf_x1, and the topology of the stacked cells (and2, mux2 and a
divide-by-two of two latches), against the level limits and the link-rate
rows of the ignis-cml specification (sections 1 and 4.3). Its decks are
pre-layout and are run at tt and ss by the two commands below, which print
every figure of this document.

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
