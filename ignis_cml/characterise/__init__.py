#-------------------------------------------------------------------------------
# __init__.py         ngspice characterisation of the CML cells
#-------------------------------------------------------------------------------

class CharacteriseError(Exception):
    pass
