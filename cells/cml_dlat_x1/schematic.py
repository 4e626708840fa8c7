#-------------------------------------------------------------------------------
# schematic.py        cml_dlat_x1 netlist in Hdl21
#-------------------------------------------------------------------------------

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
from ihp_hdl21.primitives import LV_NMOS, RPPD

from ignis_cml.schematic import PTAP1, main

#=== Sizes =====================================================================
# Q follows D while G is high and holds while G is low. The clock pair is the
# lower level; the data pair and the cross-coupled hold pair share the upper
# level. Fingers of 2.24 um: the clock pair 11.2 um in five (the sizing
# study's 16 fingers of 0.70 um), data and hold pairs 4.48 um in two (its 6
# fingers are 4.2 um). Each load is folded into two halves of 3.88 um, the
# resistance of one x1 load with its four heads counted.

TAIL_SIZE = IhpMosParams(w=2.8 * µ, l=0.5 * µ, ng=4)
CLOCK_SIZE = IhpMosParams(w=11.2 * µ, l=0.13 * µ, ng=5)
DATA_SIZE = IhpMosParams(w=4.48 * µ, l=0.13 * µ, ng=2)
HOLD_SIZE = IhpMosParams(w=4.48 * µ, l=0.13 * µ, ng=2)
HALF_SIZE = IhpResParams(w=0.5 * µ, l=3.88 * µ)

#=== Cell ======================================================================


@h.module
class cml_dlat_x1:
    D, D_N, G, G_N = h.Inputs(4)
    Q, Q_N = h.Outputs(2)
    VBN = h.Input()
    VDD, VSS = h.Inouts(2)

    TAIL, SD, SH, FQ, FQN = h.Signals(5)

    MT = LV_NMOS(TAIL_SIZE)(d=TAIL, g=VBN, s=VSS, b=VSS)

    # G high steers the tail into the data pair, G_N high into the hold pair
    MG = LV_NMOS(CLOCK_SIZE)(d=SD, g=G, s=TAIL, b=VSS)
    MGN = LV_NMOS(CLOCK_SIZE)(d=SH, g=G_N, s=TAIL, b=VSS)

    MD = LV_NMOS(DATA_SIZE)(d=Q_N, g=D, s=SD, b=VSS)
    MDN = LV_NMOS(DATA_SIZE)(d=Q, g=D_N, s=SD, b=VSS)

    MH = LV_NMOS(HOLD_SIZE)(d=Q_N, g=Q, s=SH, b=VSS)
    MHN = LV_NMOS(HOLD_SIZE)(d=Q, g=Q_N, s=SH, b=VSS)

    RQA = RPPD(HALF_SIZE)(p=VDD, n=FQ, b=VSS)
    RQB = RPPD(HALF_SIZE)(p=FQ, n=Q, b=VSS)
    RQNA = RPPD(HALF_SIZE)(p=VDD, n=FQN, b=VSS)
    RQNB = RPPD(HALF_SIZE)(p=FQN, n=Q_N, b=VSS)

    TAP = PTAP1()(tie=VSS, sub=VSS)


if __name__ == "__main__":
    sys.exit(main(cml_dlat_x1, "cml_dlat_x1"))
