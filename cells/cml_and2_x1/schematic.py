#-------------------------------------------------------------------------------
# schematic.py        cml_and2_x1 netlist in Hdl21
#-------------------------------------------------------------------------------

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
from ihp_hdl21.primitives import LV_NMOS, RPPD

from ignis_cml.schematic import PTAP1, main

#=== Sizes =====================================================================
# Fingers of 2.15 um: A and A_N 6.45 um in three, B and B_N 8.6 um in four.
# Each load is folded into two halves of 3.88 um, the resistance of one x1
# load with its four heads counted.

TAIL_SIZE = IhpMosParams(w=2.8 * µ, l=0.5 * µ, ng=4)
LOWER_SIZE = IhpMosParams(w=8.6 * µ, l=0.13 * µ, ng=4)
LOWER_N_SIZE = LOWER_SIZE
UPPER_SIZE = IhpMosParams(w=6.45 * µ, l=0.13 * µ, ng=3)
HALF_SIZE = IhpResParams(w=0.5 * µ, l=3.88 * µ)

#=== Cell ======================================================================


@h.module
class cml_and2_x1:
    A, A_N, B, B_N = h.Inputs(4)
    Z, Z_N = h.Outputs(2)
    VBN = h.Input()
    VDD, VSS = h.Inouts(2)

    TAIL, MID, FZ, FZN = h.Signals(4)

    MT = LV_NMOS(TAIL_SIZE)(d=TAIL, g=VBN, s=VSS, b=VSS)

    MB = LV_NMOS(LOWER_SIZE)(d=MID, g=B, s=TAIL, b=VSS)
    MBN = LV_NMOS(LOWER_N_SIZE)(d=Z, g=B_N, s=TAIL, b=VSS)

    MA = LV_NMOS(UPPER_SIZE)(d=Z_N, g=A, s=MID, b=VSS)
    MAN = LV_NMOS(UPPER_SIZE)(d=Z, g=A_N, s=MID, b=VSS)

    RZA = RPPD(HALF_SIZE)(p=VDD, n=FZ, b=VSS)
    RZB = RPPD(HALF_SIZE)(p=FZ, n=Z, b=VSS)
    RZNA = RPPD(HALF_SIZE)(p=VDD, n=FZN, b=VSS)
    RZNB = RPPD(HALF_SIZE)(p=FZN, n=Z_N, b=VSS)

    TAP = PTAP1()(tie=VSS, sub=VSS)


if __name__ == "__main__":
    sys.exit(main(cml_and2_x1, "cml_and2_x1"))
