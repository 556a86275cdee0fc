# ----------------------------------------------------------------------------
# units.py: unit device sizes until the sizing code exists
# ----------------------------------------------------------------------------

# Each unit is one finger inside a single bin of the kit models
# (W from 7 um and L from 8 um to 20.2 um).
UNITS = {
    #  array          model        W (um)  L (um)
    "vref_mirror": ("pfet_01v8",   10.0,   10.0),
    "vref_core":   ("nfet_01v8",   10.0,   10.0),
}
