#-------------------------------------------------------------------------------
# schematic.py        cml_buf_x1 netlist in Hdl21
#-------------------------------------------------------------------------------

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
from ihp_hdl21.primitives import LV_NMOS, RPPD

from ignis_cml.schematic import PTAP1, main

# ihp-hdl21 passes w and l through unscaled, while the kit's subcircuits take
# metres. Sizes are therefore given with the micro prefix ("2.8u").
TAIL_SIZE = IhpMosParams(w=2.8 * µ, l=0.5 * µ, ng=4)
PAIR_SIZE = IhpMosParams(w=2.8 * µ, l=0.13 * µ, ng=4)
LOAD_SIZE = IhpResParams(w=0.5 * µ, l=8.04 * µ)

#=== Cell ======================================================================


@h.module
class cml_buf_x1:
    A, A_N = h.Inputs(2)
    Z, Z_N = h.Outputs(2)
    VBN = h.Input()
    VDD, VSS = h.Inouts(2)

    TAIL = h.Signal()

    MT = LV_NMOS(TAIL_SIZE)(d=TAIL, g=VBN, s=VSS, b=VSS)
    MA = LV_NMOS(PAIR_SIZE)(d=Z_N, g=A, s=TAIL, b=VSS)
    MAN = LV_NMOS(PAIR_SIZE)(d=Z, g=A_N, s=TAIL, b=VSS)

    RZN = RPPD(LOAD_SIZE)(p=VDD, n=Z_N, b=VSS)
    RZ = RPPD(LOAD_SIZE)(p=VDD, n=Z, b=VSS)

    TAP = PTAP1()(tie=VSS, sub=VSS)


if __name__ == "__main__":
    sys.exit(main(cml_buf_x1, "cml_buf_x1"))
