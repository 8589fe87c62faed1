* ------------------------------------------------------------------------------
* board.spice - off-chip input coil of the application
* ------------------------------------------------------------------------------

* Lg resonates the input with the pad, ESD, Cdc and M1
.subckt input_coil a b
xlg        a b coil l=3.9n q=25
.ends input_coil
