Unequal two-port, input on port 1
* ------------------------------------------------------------------------------
* pad_forward.cir - unequal two-port with its input on port 1
* ------------------------------------------------------------------------------

.subckt pad a b
rshunt_a a 0 100
rseries  a b 40
rshunt_b b 0 300
cshunt_b b 0 1p

* A forward transconductance makes S21 differ from S12, so that a swap of the
* two shows.
gforward b 0 a 0 5m
.ends pad

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
xpad   port1 port2 pad

.control
set wr_singlescale
set wr_vecnames
sp lin 9 1g 5g
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata pad_forward.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
