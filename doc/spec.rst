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
corner, after extraction.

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
     - Metal1 on tracks 3 to 7
     -
   * - Widest finger
     - 0.77 µm
     - gate pad (Cnt.e, Cnt.a, Cnt.d above the Activ) below the gate poly limit

The band starts at 0.48 µm, where the architecture's first figure was 0.40 µm,
because the kit's deck flags pSD.j for a gate 0.22 µm from the tie implant.
Gate contacts sit on a poly pad above the Activ, and the pad must stay below
the gate poly limit, which sets the widest finger of the template. A cell's own
wiring can bind first. In cml_buf_x1 the Z wire on track 4 has room for
fingers up to 0.71 µm and none at 0.72 µm. Both limits are tested at and just
past their values by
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
   * - sg13g2_buf_1 (kit, for comparison)
     -
     -
     -
     - 4 slices (1.92 µm)
     - 7.26 µm²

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

4.3 Speed
---------

The read-out link must run at several Gb/s, but the specification states no
link bit rate. No toggle-rate limit for cml_dff_x1 can be derived until it does.
