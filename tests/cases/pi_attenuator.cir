6 dB pi attenuator, S-parameters and noise
* ------------------------------------------------------------------------------
* pi_attenuator.cir - matched 6 dB pad for the measurement tests
* ------------------------------------------------------------------------------

.subckt pad a b
rshunt_a a 0 150.4760
rseries  a b 37.35188
rshunt_b b 0 150.4760
.ends pad

* Every resistor sits at the 290 K reference, so the noise figure equals the loss.
.temp 16.85

* Ports for the sp analysis
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
xsp    port1 port2 pad

* Source and load for the noise analysis
vsource source 0 dc 0 ac 1
rsource source input 50
xnoise  input output pad
rload   output 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

sp lin 5 1g 5g
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata attenuator_sp.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

noise v(output) vsource lin 5 1g 5g
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum
.endc
.end
