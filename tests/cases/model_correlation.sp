* ------------------------------------------------------------------------------
* model_correlation.sp - two-port with correlated noise currents
* ------------------------------------------------------------------------------
* A resistor feeds a capacitor and a transconductor, so the noise currents at
* the two ports are correlated with a complex coefficient. The generator
* tests/cases/model_correlation.py runs this deck.

.temp 27
vport1     p1 0     dc 0 ac 1 portnum 1 z0 50
r1         p1 n     100
c1         n 0      1p
g1         p2 0     n 0 0.02
r3         n p2     500
vport2     p2 0     dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 3 1e9 2e9 1
wrdata model_correlation_raw.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc

.end
