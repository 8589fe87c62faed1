* ------------------------------------------------------------------------------
* board.spice - off-chip input coil of the application
* ------------------------------------------------------------------------------

.include coil.spice

* Lg resonates the input with the pad, ESD, Cdc and M1
.subckt input_coil a b
xlg        a b coil l=5.0n q=25
.ends input_coil
