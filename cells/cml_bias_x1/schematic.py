#-------------------------------------------------------------------------------
# schematic.py        cml_bias_x1 netlist in Hdl21
#-------------------------------------------------------------------------------

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, RPPD

from ignis_cml.schematic import NTAP1, PTAP1, main

#=== Sizes =====================================================================
# The replica matches one x1 half-gate, its load drawn whole like an x1 load.
# The divider sets the replica's load node to 0.60 VDD: 10.0 um over 10.0 um
# and 4.86 um of rppd in series gives 0.400 of VDD at every corner, heads
# included, and the lower leg is drawn in the two pieces that it simulates.

TAIL_SIZE = IhpMosParams(w=2.8 * µ, l=0.5 * µ, ng=4)
PAIR_SIZE = IhpMosParams(w=2.8 * µ, l=0.13 * µ, ng=4)
LOAD_SIZE = IhpResParams(w=0.5 * µ, l=8.04 * µ)

UPPER_SIZE = IhpResParams(w=0.5 * µ, l=10.0 * µ)
LOWER_NEAR_SIZE = IhpResParams(w=0.5 * µ, l=10.0 * µ)
LOWER_FAR_SIZE = IhpResParams(w=0.5 * µ, l=4.86 * µ)

REFERENCE_SIZE = IhpResParams(w=0.5 * µ, l=20.90 * µ)
DIODE_SIZE = IhpMosParams(w=2.8 * µ, l=1.0 * µ, ng=4)
SOURCE_SIZE = IhpMosParams(w=0.7 * µ, l=4.0 * µ, ng=1)

INPUT_SIZE = IhpMosParams(w=4.2 * µ, l=2.0 * µ, ng=2)

MIRROR_SIZE = IhpMosParams(w=4.0 * µ, l=1.0 * µ, ng=4)
OUTPUT_SIZE = MIRROR_SIZE

HOLD_SIZE = IhpMosParams(w=2.8 * µ, l=5.0 * µ, ng=4)

#=== Cell ======================================================================


@h.module
class cml_bias_x1:
    VBN = h.Output()
    VDD, VSS = h.Inouts(2)

    REP, RT, REF, RBY, NB, TL, D1 = h.Signals(7)

    # replica half-gate
    RREP = RPPD(LOAD_SIZE)(p=VDD, n=REP, b=VSS)
    MRP = LV_NMOS(PAIR_SIZE)(d=REP, g=VDD, s=RT, b=VSS)
    MRT = LV_NMOS(TAIL_SIZE)(d=RT, g=VBN, s=VSS, b=VSS)

    # set point
    RTOP = RPPD(UPPER_SIZE)(p=VDD, n=REF, b=VSS)
    RBOT_A = RPPD(LOWER_NEAR_SIZE)(p=REF, n=RBY, b=VSS)
    RBOT_B = RPPD(LOWER_FAR_SIZE)(p=RBY, n=VSS, b=VSS)

    # OTA tail current
    RNB = RPPD(REFERENCE_SIZE)(p=VDD, n=NB, b=VSS)
    MNB = LV_NMOS(DIODE_SIZE)(d=NB, g=NB, s=VSS, b=VSS)
    MNT = LV_NMOS(SOURCE_SIZE)(d=TL, g=NB, s=VSS, b=VSS)

    # OTA
    M1 = LV_NMOS(INPUT_SIZE)(d=D1, g=REP, s=TL, b=VSS)
    M2 = LV_NMOS(INPUT_SIZE)(d=VBN, g=REF, s=TL, b=VSS)
    M3 = LV_PMOS(MIRROR_SIZE)(d=D1, g=D1, s=VDD, b=VDD)
    M4 = LV_PMOS(OUTPUT_SIZE)(d=VBN, g=D1, s=VDD, b=VDD)

    # hold capacitor on VBN
    MC = LV_NMOS(HOLD_SIZE)(d=VSS, g=VBN, s=VSS, b=VSS)

    PTAP = PTAP1()(tie=VSS, sub=VSS)
    NTAP = NTAP1()(tie=VDD, well=VDD)


if __name__ == "__main__":
    sys.exit(main(cml_bias_x1, "cml_bias_x1"))
